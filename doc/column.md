# Column periphery

Each bit of hub16x8 has a column cell above the array: the D register, the write data latch and write driver on WBL, the RBL precharge, keeper and sense inverter, and the Q register. One column head, left of the column cells, makes their gated clocks from the CLK, WE and RE ports. The circuit follows the Access timing and Periphery sections of the architecture.

## Ports

These are the ports of hub16x8 as built so far. EN and READY come with the wake logic.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock; may stop low for any time |
| WE | input | Write enable, sampled at the rising CLK edge |
| RE | input | Read enable, sampled at the rising CLK edge |
| RST | input | Pointer reset, high with CLK low; stands in for the wake logic |
| D[7:0] | input | Write data, sampled at the rising CLK edge |
| Q[7:0] | output | Read data, from the edge after the read's edge until the edge after the next read |
| VDD | supply | 3.3 V |
| VSS | ground | |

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
| Q register | Q-prefixed pointer flip-flop without reset | Samples SO at the rising edge of CKQ into Q |

The two registers are the pointer flip-flop of the pointer notes without its reset devices, with smaller devices of their own in the sizes file. Each keeps its local clock inverter. With a CKB shared by all column cells, CKB fell more than 1 ns after CK rose at ss, and the Y2 keeper it gates held the first write's 1 at 0.9 V. The write data latch holds WBL while CLK is low, for as long as the clock stops, because its feedback is static. It is built of transfer gates, so none of its nodes hangs between two off transistors. The first latch was a clocked inverter, and the node between its two series nmos, with a few attofarads on it, stopped runs at tt and ff on a time step too small. The D register's clock comes through the column head's clock gate, so the hold delay keeps D at the register stable until that edge has passed.

### Column head

The column head gates CLK three times, each time with a latch that is transparent while CLK is low and a NAND of CLK and the latched enable, as the pointer heads gate the pointer clocks. A gate whose enable is low keeps its clock low through the whole cycle.

| Part | Enable | Output | Function |
|---|---|---|---|
| Write gate | WE | CKW | Clocks the D registers and the write window on an edge that samples WE high |
| Write window | | CW, CWB | CW = AND(CKW, CKW after four inverters), so WBL changes only after the word line has fallen (design review, finding 1); the latch closes with CKW, before the write pulse |
| Read gate | RE | CKR | Clocks the precharge window in the read's own cycle (design review, finding 15) |
| Precharge window | | PCHB | PCHB = NAND(CKR, CKR after two inverters), so the precharge starts after the Q register has sampled |
| Read register | | ENR | RE registered at the rising edge, a pointer flip-flop without reset; high through the read's cycle |
| Output gate | ENR | CKQ | Clocks the Q registers at the edge after a read |

One CLKB inverter serves the three latches. The read register powers up at either level, so the first edge after reset may clock the Q registers once; Q means nothing before the first read. Each window gate has its own delay chain, beside the gate. A delayed edge that ran along the head picked up its wire and was three times slower in the extracted tile than in the schematic.

The output gate's latch must close before ENR changes after the read's edge, or CKQ would pulse in the read's own cycle. Its pmos side closes with CLK itself, and its nmos side with CLKB, one small inverter later, while ENR moves only after the read register's clock-to-output delay.

## Layout

A column cell is a periphery strip of the pointer notes turned upright. It is 5.67 um wide, three columns of gain cells, because the registers need the 12 tracks of a strip that high. So each group of three columns holds three column cells stacked above the array, one per tier, and hub16x8 has three groups. The third group holds bits 6 and 7 and reaches one column past the array. Groups alternate their orientation, so that neighbouring groups meet on a shared VSS or VDD rail.

| Item | Place |
|---|---|
| Bit lines | Up on Metal2 from the array, across on Metal1, then up on Metal3 to their cell's lower end |
| D and Q | From their cell's upper end up on Metal3 to the pins at the top of the tile |
| Clock lanes | Metal1 lines across the head and every cell of a tier: CKW, CKQ, CW, CWB and PCHB |
| Supply lanes | Metal1 lines through every rail of their net, out to the straps of the write side's second driver column |
| CLK | Metal3 from the CLK bus under the pointer heads up to the column head |
| WE and RE | Metal2 from the port lines of the pointer heads, under the CLK bus, then Metal3 up to the column head |

Each tier keeps two tracks of its own at both cell ends, one for WBL and D and one for RBL and Q, so no two Metal3 lines of a group meet. On these neighbouring tracks D couples 49 fF into Q of the same bit, and a rising D lifts Q to 4.66 V in the tt pattern run (design review, case 7 found while building). Tiles with the Metal3 lines a track apart were built and held back, because their pattern runs stopped on a time step too small. Vias on neighbouring tracks are staggered, because Magic merges two vias 220 nm apart into one contact and shorted D to Q in the first build. The bit-line jogs take levels so that no landing meets a bit line still rising beside it. For the smallest gain cell of the test cases (bit lines 510 nm apart) no such order exists, and compile stops with an error; that case is a listed miss of the compile tests.

## Runs

### Write bench

The figures on this page come from the `signoff run signoff/hub16x8.toml` of `.ci/run` on a clean clone of commit 3760320. Its write bench, benches/write.sp, writes 0x55 and 0xAA alternately into words 1 to 15 and 0, so each bit goes 1 then 0 and 0 then 1 between neighbouring words, and the corner words 15 and 0 take both levels. Each storage node is sampled as its word line falls through 10 % of VDD.

| Corner | write.stored_one_v | write.stored_zero_v | write.hold_margin_ns |
|---|---|---|---|
| tt, 27 C, 3.30 V | 2.203 | -0.307 | 1.70 |
| ss, 85 C, 2.97 V | 1.913 | -0.263 | 2.59 |
| ff, -40 C, 3.63 V | 2.497 | -0.293 | 1.19 |

The limits are a stored 1 of at least 1.5 V and a stored 0 from -0.5 V to 0.3 V. The hold margin is the time from the word line's 10 % point to the first WBL change. Three nominal fall times of the write word line are 0.63 ns (pointer notes), and the least margin, at ff, is 1.19 ns.

A written 0 ends below 0 V: as the word line falls, the write transistor's channel charge and overlap pull the storage node down.

The stored 1 is checked against a hand calculation, the word-line level minus the write transistor's threshold at its own source bias. A DC sweep of the 0.3/1.0 um write transistor with gate and drain at 3.3 V passes the kit's threshold current (100 nA at W/L = 1/0.45, per square) at a source level of 2.28 V at tt. The write bench's 2.20 V at tt lies 0.08 V below it, the charge lost as the word line falls. tests/test_stored_level.py repeats the comparison on one gain cell with the tile's word-line edges, and checks that a sample on the rising edge would read about 0 V.

### Pattern bench

The pattern bench, benches/pattern.sp, runs the 32 accesses of the specification: an isolated write of word 1, a burst of writes to words 2 to 15 and 0, an isolated read of word 1, and a burst of reads of words 2 to 15 and 0. WE, RE and D change 1 ns after each rising edge. The bench judges the Q ports alone, each loaded with 10 fF, and prints the supply energy of the 35 cycles of the pattern divided by the 16 words.

| Run | pattern.bit_errors | pattern.energy_pj |
|---|---|---|
| tt, 27 C, 3.30 V | 0 | 69.70 |
| ss, 85 C, 2.97 V | 0 | 54.82 |
| ff, -40 C, 3.63 V | 0 | 87.90 |
| tt, 40 mismatch samples | 0 in every sample | 69.62 to 69.81 |
| 100 MHz (stretch), tt, ss, ff | 0, 0, 0 | 68.94, 52.97, 86.90 |

So the pattern and pattern_mismatch rows are met, and so is the 100 MHz stretch row. The energy row (at most 40 pJ at tt) and its 20 pJ stretch bound are missed.

### Energy

The energy row asks for 40 pJ per word at tt, and the tile takes 69.7 pJ. That is 1.12 nJ over the 35 cycles, or 31.9 pJ a cycle. A study run with no access at all, `signoff sim signoff/hub16x8.toml idle --corner tt`, takes 15.1 pJ a cycle, 6.3 pJ on the rising edge and 8.4 pJ on the falling one. It was made on this tile before the solver options settled on KLU alone. So about half of the pattern's energy is the clock alone, and each access adds about 18 pJ.

The column registers and the column head's clocks switch at every edge, whether a word moves or not, and the hand-set sizes of the pointer flip-flops and clock buffers are larger than their loads need. Gating the column registers' clocks with the registered WE and RE, and sizes from the sizer, are the next steps. The energy row and its 20 pJ stretch row stay open in signoff/pending.
