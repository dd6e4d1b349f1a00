# Column periphery

Each bit of hub16x8 has a column cell above the array: the D register, the write data latch and write driver on WBL, the RBL precharge, keeper and sense inverter, and the Q register. One column head, left of the column cells, makes their gated clocks from the CLK, WE and RE ports. The circuit follows the Access timing and Periphery sections of the architecture.

## Ports

These are the ports of hub16x8. The power notes describe EN, READY and the always-on part that clamps CLK, WE, RE and Q.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock; may stop low for any time |
| WE | input | Write enable, sampled at the rising CLK edge; changes 1 ns after a rising edge (Input timing) |
| RE | input | Read enable, sampled at the rising CLK edge; changes 1 ns after a rising edge (Input timing) |
| EN | input | High powers the periphery and starts the wake sequence |
| D[7:0] | input | Write data, sampled at the rising CLK edge; changes 1 ns after a rising edge (Input timing) |
| Q[7:0] | output | Read data, from the edge after the read's edge until the edge after the next read; low while EN is low |
| READY | output | High once the periphery is powered and both pointers hold word 0 |
| VDD | supply | 3.3 V, always on |
| VSS | ground | |

### Input timing

The tile is proved only with WE, RE and D changing 1 ns after a rising CLK edge and then steady until the same point of the next cycle, as the benches drive them. Each bench's sources ramp from 1.0 to 1.2 ns after the CLK source crosses half VDD. If your hub launches them from flip-flops on the same CLK edge with a shorter clock-to-output delay, delay them to that point.

A change sooner after the edge loses the access without a sign: a write leaves its word unwritten while the write pointer still moves. The pointer heads' enable registers and the column head's read register sample on CLKI, which comes through the always-on clamp and reaches half VDD about 0.8 ns after CLK at ss. At ss, 2.97 V and 85 C the tile has no margin at 1 ns, and a change 0.95 ns after the edge already fails, so leave more where you can. D passes the hold delay before its register, about 3 ns at tt and 4.6 ns at ss, and needs about 5 ns of setup at ss. A D that changes late in the cycle can be written a cycle late. No Liberty view carries these times yet.

These figures come from the runs reported in issue 27, on the extracted hub16x8 at 50 MHz with the input change moved, made outside `signoff run`. No bench moves the change yet (pending row unbuilt:case:write_data_capture). The design review keeps the case as case 11 found while building.

## Operation

A write enabled at a rising edge captures D at that edge. In the low phase that follows, the word line of the newly selected word is high, and WBL holds the captured data. A read enabled at a rising edge raises the selected read word line in the low phase. A stored 1 turns on the storage transistor and discharges RBL, and the sense inverter gives SO high. The Q register samples SO at the next rising edge, so Q shows the word from the edge after the read. The Q register is clocked only at the edge after a read, so through idle and write cycles Q keeps the last word read, until the edge after the next read.

Every column clock is gated. An edge with no access moves no column register, write data latch or bit line, a write cycle moves nothing of the read side, and a read cycle nothing of the write side.

| Phase | Column cell |
|---|---|
| Rising CLK | The D registers sample in a write cycle, the Q registers at the edge after a read; WWL and RWL of the last access fall |
| CLK high, after the precharge delay | In a read cycle, the precharge pulls every RBL to VDD |
| CLK high, after the write delay | In a write cycle, the write data latch is transparent and WBL takes the captured data |
| CLK low | The latch holds WBL; the selected word line is high; SO follows RBL |

## Circuit

### Column cell

| Part | Devices | Function |
|---|---|---|
| Hold delay | IN1, IP1, IN2, IP2 | Two inverters of L = 2 um delay D into the D register |
| D register | D-prefixed pointer flip-flop without reset | Samples D at the rising edge of CKW into DR |
| Write data latch | TN, TP, BN, BP, FN, FP | Transfer gate from DR into LB while CW is high, inverter to LBX, and a weak transfer gate from WBL back into LB while CW is low |
| Write driver | WN, WP | Drives WBL from LBX |
| Precharge | PC | Pulls RBL to VDD while PCHB is low |
| Keeper | KP | Weak pmos, 0.3/2.0 um, holds a high RBL while SO is low |
| Sense inverter | SN, SP | SO from RBL, with a strong pmos so that it trips above half VDD |
| Q register | Q-prefixed pointer flip-flop, cleared by RSTQ and RSTQB from the wake reset | Samples SO at the rising edge of CKQ into Q, which goes on to the always-on part's output clamp as QI |

The two registers are the pointer flip-flop of the pointer notes without its reset devices, with smaller devices of their own in the sizes file. Each keeps its local clock inverter. With a CKB shared by all column cells, CKB fell more than 1 ns after CK rose at ss, and the Y2 keeper it gates held the first write's 1 at 0.9 V. The write data latch holds WBL while CLK is low, for as long as the clock stops, because its feedback is static. It is built of transfer gates, so none of its nodes hangs between two off transistors. The first latch was a clocked inverter, and the node between its two series nmos, with a few attofarads on it, stopped runs at tt and ff on a time step too small. The D register's clock comes through the column head's clock gate, so the hold delay keeps D at the register stable until that edge has passed.

### Column head

The column head gates CLK three times, each time with a latch that is transparent while CLK is low and a NAND of CLK and the latched enable, as the pointer heads gate the pointer clocks. A gate whose enable is low keeps its clock low through the whole cycle.

| Part | Enable | Output | Function |
|---|---|---|---|
| Write gate | WE | CKW | Clocks the D registers and the write window on an edge that samples WE high |
| Write window | | CW, CWB | CW = AND(CKW, CKW after four inverters), so WBL changes only after the word line has fallen (design review, finding 1); the latch closes with CKW, before the write pulse |
| Read gate | RE | CKR | Clocks the precharge window in the read's own cycle (design review, finding 15) |
| Precharge window | | PCHB | PCHB = NAND(CKR, CKR after two inverters), so the precharge starts after the Q register has sampled |
| Read register | | ENR | RE registered at the rising edge, a pointer flip-flop cleared by the wake reset; high through the read's cycle |
| Output gate | ENR | CKQ | Clocks the Q registers at the edge after a read |

One CLKB inverter serves the three latches. The wake reset clears the read register and the Q registers, so no edge after a wake clocks the Q registers before the first read and Q is 0 until then (design review, finding 24); the head buffers RST into RSTQ and RSTQB for the column cells. Each window gate has its own delay chain, beside the gate. A delayed edge that ran along the head picked up its wire and was three times slower in the extracted tile than in the schematic.

The output gate's latch must close before ENR changes after the read's edge, or CKQ would pulse in the read's own cycle. Its pmos side closes with CLK itself, and its nmos side with CLKB, one small inverter later, while ENR moves only after the read register's clock-to-output delay.

## Layout

The column cells lie in a band under the pointer heads, two to a tier, and face the channel under the array, where the bit lines come down (floorplan notes). A column cell is a periphery strip of the pointer notes, 99.18 um long and 5.67 um high, with 12 tracks. The left cell of each tier is mirrored, so both cells have their bit-line end at the channel and send D and Q out at the band's outer ends. Tiers alternate their orientation and share rails. The column head is a strip of its own, 6.30 um high for the tracks of its five clock lanes, with a gap of two NWell margins to the first tier.

| Item | Place |
|---|---|
| Bit lines | Out of the array's lower edge on Metal2, down the channel on Metal3, then along their tier on Metal2 to the cell's end |
| D and Q | On the two tracks beside the rails at the cell's outer end, labelled there |
| Clock lanes | Metal1 lines down from the head through every tier, CKW, CKQ, CW, CWB and PCHB on each side |
| Supply lanes | Metal1 lines through every rail of their net, VSS up to the head's top rail, VDD on to the VDD bus |
| CLK, WE and RE | Metal1 lines on from the pointer heads' port lines down into the column head |

In the tower floorplan before, D and Q of each bit rose to the top of the tile on neighbouring Metal3 tracks, and D coupled 49 fF into Q (design review, case 7 found while building). In the band, the Q track runs only from the Q register's output to the cell's end, about a micron, and no Metal3 line carries D or Q.

### Extracted capacitance

Each figure is the total wiring capacitance of the net, to the supplies and to other nets, in the netlist that `signoff run` extracted, read by `python3 -m argsizer.netcap NETLIST --nets ...` and `--dq`. The tower of commit 78d97c1 is the tile before the lean-tile changes, its figures from a `signoff run --only drawn` on that commit; the lean tower is commit 69aff33, from its `signoff run`; the band is this floorplan, from `signoff run --only drawn`.

| Net | Tower, 78d97c1, fF | Lean tower, 69aff33, fF | Band, fF |
|---|---|---|---|
| WBL0 to WBL7 | 17.9 to 72.7 | 17.9 to 74.3 | 14.1 to 20.0 |
| RBL0 to RBL7 | 38.4 to 111.7 | 39.8 to 114.9 | 26.8 to 33.7 |
| CLKPW, CLKPR | 285.8, 287.3 | 282.9, 282.9 | 282.9, 282.9 |
| WINW, WINR | 122.3, 81.7 | 88.3, 80.8 | 88.3, 80.8 |
| CK (tower) or CKW | 319.2 | 242.9 | 174.6 |
| CKQ | | 179.4 | 172.6 |
| CW, CWB | 137.1, 156.7 | 201.1, 194.6 | 120.0, 118.1 |
| PCHB | 97.4 | 102.7 | 96.1 |
| Largest D-to-Q coupling | 48.7 (D[3], Q[3]) | 49.9 (D[3], Q[3]) | 0.07 (D[0], Q[0]) |

The pointer clocks and windows belong to the row band, which the floorplan keeps. WINW lost 34 fF of wiring in the lean tile, whose write-driver cells are about 14.6 um long where the twenty-finger ones were far longer. CKW and CKQ each still cross the whole band to reach both sides' cells, so the floorplan took less off them than off the bit lines.

## Runs

The figures on this page come from the `signoff run signoff/hub16x8.toml` of the band floorplan, on the tile of these notes, and, for comparison, from the `signoff run` of `.ci/run` on a clean clone of commit 3760320, the tower with ungated column clocks.

### Write bench

The write bench, benches/write.sp, writes 0x55 and 0xAA alternately into words 1 to 15 and 0, so each bit goes 1 then 0 and 0 then 1 between neighbouring words, and the corner words 15 and 0 take both levels. Each storage node is sampled as its word line falls through 10 % of VDD.

| Corner | write.stored_one_v, tower, band | write.stored_zero_v, tower, band | write.hold_margin_ns, tower, band |
|---|---|---|---|
| tt, 27 C, 3.30 V | 2.203, 2.199 | -0.307, -0.269 | 1.70, 1.38 |
| ss, 85 C, 2.97 V | 1.913, 1.913 | -0.263, -0.328 | 2.59, 2.09 |
| ff, -40 C, 3.63 V | 2.497, 2.494 | -0.293, -0.256 | 1.19, 0.87 |

The limits are a stored 1 of at least 1.5 V and a stored 0 from -0.5 V to 0.3 V. The hold margin is the time from the word line's 10 % point to the first WBL change. Three nominal fall times of the write word line are 0.63 ns (pointer notes), and the least margin, at ff, is 0.87 ns. The margin is shorter than the tower's, because the stronger write window buffers open the write data latch sooner.

A written 0 ends below 0 V: as the word line falls, the write transistor's channel charge and overlap pull the storage node down. How far depends on the fall. In `signoff sim` runs of the write bench at tt on the lean tower, with the write driver's NAND pulling the final stage's input up through a 2.0 um pmos, the word line fell (90 % to 10 %) in 126 to 189 ps and the stored 0 reached -0.460 V; a 1.0 um pmos slows the fall to 178 to 212 ps and leaves -0.236 V, so the hand sizes take 1.0 um.

The stored 1 is checked against a hand calculation, the word-line level minus the write transistor's threshold at its own source bias. A DC sweep of the 0.3/1.0 um write transistor with gate and drain at 3.3 V passes the kit's threshold current (100 nA at W/L = 1/0.45, per square) at a source level of 2.28 V at tt. The write bench's 2.20 V at tt lies 0.08 V below it, the charge lost as the word line falls. tests/test_stored_level.py repeats the comparison on one gain cell with the tile's word-line edges, and checks that a sample on the rising edge would read about 0 V.

### Pattern bench

The pattern bench, benches/pattern.sp, runs the 32 accesses of the specification: an isolated write of word 1, a burst of writes to words 2 to 15 and 0, an isolated read of word 1, and a burst of reads of words 2 to 15 and 0. WE, RE and D change 1 ns after each rising edge. The bench judges the Q ports alone, each loaded with 10 fF, and prints the supply energy of the 35 cycles of the pattern divided by the 16 words.

| Run | pattern.bit_errors, tower, band | pattern.energy_pj, tower, band |
|---|---|---|
| tt, 27 C, 3.30 V | 0, 0 | 69.70, 47.96 |
| ss, 85 C, 2.97 V | 0, 0 | 54.82, 37.74 |
| ff, -40 C, 3.63 V | 0, 0 | 87.90, 60.33 |
| tt, 40 mismatch samples | 0 in every sample, both | 69.62 to 69.81, 47.87 to 48.05 |
| 100 MHz (stretch), tt, ss, ff | 0, 0, 0 in both | 68.94, 52.97, 86.90; 47.68, 37.62, 60.15 |

So the pattern and pattern_mismatch rows are met, and so is the 100 MHz stretch row, at the bench's input timing (Input timing). The energy row (at most 40 pJ at tt) and its 20 pJ stretch bound are missed.

### Energy

The energy row asks for 40 pJ per word at tt, and the band takes 48.0 pJ, against 69.7 pJ in the tower with ungated clocks. The idle study, `signoff sim signoff/hub16x8.toml idle --corner tt`, gives 0.95 pJ for an idle cycle, 24.8 pJ for an isolated write and 29.8 pJ for an isolated read, where the tower took 14.6, 32.3 and 38.3 pJ. The budget notes split each kind of cycle by part. The pointer clocks, the access's column clocks and the read bit lines are the largest parts left, and the sizes that set them are still hand-set, so the energy row and its 20 pJ stretch row stay open in signoff/pending.
