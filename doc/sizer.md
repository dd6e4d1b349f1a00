# Sizer

`argsizer size` gives the tool its name. It reads a specification file and writes a sizes file: the size of every device of every cell, and at each corner the loads, delays, edges and energy behind the sizes. `argsizer compile` builds the tile from that file, and copies it into the build folder as sizes.json. `make all` runs both for hub16x8 and for hub8x8, the second tile of the proof:

```
build/venv/bin/argsizer size --spec specs/hub16x8.toml --out build/sizes/hub16x8.json
build/venv/bin/argsizer compile --words 16 --bits 8 --sizes build/sizes/hub16x8.json --out build/hub16x8
build/venv/bin/argsizer size --spec specs/hub8x8.toml --out build/sizes/hub8x8.json
build/venv/bin/argsizer compile --words 8 --bits 8 --sizes build/sizes/hub8x8.json --out build/hub8x8
```

The hand-set sizes of the first tiles stay as a test case, tests/cases/hand_sizes.json.

## Inputs

| Input | File | Contents |
|---|---|---|
| Specification | specs/hub16x8.toml | Words, bits, supply, the 10 ns sizing clock, the 100 us hold at 85 C, the corners |
| Device constants | argsizer/data/device_constants.json | Per corner: in-chain and step-driven delay resistance, gate capacitance over the swing and while off, drain capacitance, saturation current and its table by length, linear-region resistance, threshold, off current by length, pass level, NAND2 factors, and the wire coefficients of the kit's extraction rules (characterisation notes) |
| Supply current | argsizer/data/supply_current.json | The header current of the worst edge and of the write edge at ss, from a sizer bench run on the extracted hub16x8 (Power switch) |
| Fixed sizes | argsizer/data/fixed_sizes.json | Devices that no equation sizes: flip-flop cores, keepers, latches, reset buffers, the column head, the column registers, and the always-on band's logic and clamps, as set by hand and held by the write and pattern benches |
| Geometry | the tile drawn in memory | Wire capacitance of each net from its drawn shapes (argsizer/loads.py), the gate and drain of every device on it, and the decoupling fingers that the band's room leaves |

## Passes

The sizer starts from a first guess, draws the tile in memory, measures every load it needs and sizes each cell. It repeats until no device moves, at most six times, and says how many passes it took. Where a device alternates between two sizes, because each size draws a geometry that asks for the other, the wider of the two is kept. hub16x8 takes four passes and hub8x8 five, the last with no device moved.

The header is sized last in each pass, since it takes the room that the always-on band's other devices leave. Where the band holds fewer fingers than the header wants, the header takes as many as fit and the sizer says so. Where the band's other devices have grown since the last pass, the drawing drops header fingers until the tile draws, and the next pass sizes the header again.

Each chain picks its worst net once, on the first geometry: the word line, pointer output and bit lines with the most wiring.

## Delay model

Each stage is an inverter or a NAND2. Its 50 % delay is ln 2 R C of its own RC, with the step-driven resistance and its load plus its own drains, plus a weight times the 10-90 % edge at its input. The weight is fixed by the characterisation chain, where every stage sees the edge of the stage before, so that a stage of that chain gives the chain's own delay. Its output edge is ln 9 R C. A NAND2 scales both by the factor measured on a NAND2 of the same drive in the same chain, for its edge and its switching input. The first stage sees the 160 ps edge of the CLK port as the benches drive it.

The first sizer used one in-chain resistance per edge and a NAND2 of two nmos in series at twice the resistance. Two things were wrong with that. A wide stage driven by a sharp edge, such as the pointer clock buffer, is nearer its step-driven delay than its in-chain one. A NAND2 of the same drive falls in 0.72 to 0.84 of an inverter's time and rises in 1.10 to 1.27 of it (characterisation, NAND2 factors), not in the same time. Both are now in the constants. No factor was fitted to a tile.

Every chain from CLK starts at the CLK port and passes the always-on band's clamp first: the NAND2 clock_nand, with CLK on its top input and the buffered EN on the other, and the inverter clock_buf, which drives CLKI. CLKI is the internal clock of both pointer heads and the column head, 45 gate inputs and 232 fF of wiring on hub16x8. Its wiring and gates are measured from the drawn tile as the other loads are, and each chain counts the gates on CLKI other than its own next stage as a fixed load on clock_buf. The word-line chains, the pointer clock chain, the write data path and the precharge start all take both stages.

A device drawn longer than the shortest length, such as the 2 um devices of the release delay, has the step resistance of the shortest one times the ratio of the two saturation currents from the table by length. The nmos current does not scale as 1/L (characterisation notes), so no length is scaled that way.

## Equations

| Cell | Devices sized | Law | Rule |
|---|---|---|---|
| CLK clamp | clock_nand, clock_buf | Logical effort from one NAND input of 1 um drive, the CLK port's load, to CLKI's wiring and gates | Two stages as drawn, at the widest two fingers the always-on band holds; the count logical effort would choose is reported |
| Gain cell | Mw length | Droop = off current at 85 C x Mw width x hold / storage capacitance (Ms gate and Mw drain) | Shortest characterised length whose droop stays within 0.1 V at every corner |
| Pointer clock | clock_n, clock_p | Logical effort from the clock gate's NAND (1 um drive) to the 16 clock pins and the CLKP wire | Two stages as drawn, at the widest a head holds; the count logical effort would choose is reported |
| Pointer flip-flop | m9, m10 | Output inverter sized for the pointer output: the next flip-flop, the word-line NAND and the wire | Largest stage effort of 4, 5, 6 and 8 whose CLK-to-CLKP delay plus clock-to-output stays within half the high phase |
| Word-line drivers and windows | nand, taper, final (read), window, window_nand | Logical effort from the CLK port through the clamp, the clock inverter, the window NAND and inverter, the window net with its 16 NAND inputs and wire, the driver's NAND and the final stage | Stage count by logical effort, only of the non-inverting parity (effort.py); stage effort the largest of 4, 5, 6 and 8, and never under logical effort's, that keeps both edges of both word lines past 90 % or under 10 % within 30 % of the phase. The heads share one size, the wider of the two sides |
| Final write stage | final_n, final_p | Two devices of 3.0 um per polarity | Fixed, so that a twentieth stays drawable (design review, findings 5 and 18); the write chain is tapered back from it |
| Write driver | write_n, write_p | Settling law: saturation current to the knee, then the linear-region tail, on the WBL's ground load plus twice its coupling to the RBLs | Least width that comes within 5 % of the rail within a fifth of the write pulse |
| Precharge | precharge_p | The same law on RBL, less the nmos keeper's current, to a rail lowered by the header's drop; plus the delay that PCHB's ramp adds, and the read cell's charge while its word line is still on (Precharge) | Least width that reaches 95 % of VDD within half the high phase |
| Read sense | sense_p | Trip level of the sense inverter by an alpha-power law, alpha 1.5 | Trips at 0.6 VDD at tt |
| Header | header_p | VDDP's drop through one RC: the header's linear-region resistance into VDDP's capacitance, driven by the worst edge's header current (Power switch) | Least width whose drop stays within 1.5 % of VDD through the tail of that edge's precharge at ss, in fingers of up to 5.85 um, as many as the band holds |
| Gate driver | gate_drive_n | Turn-on: the driver's saturation current at its length pulls the header's gate down, then the header's current by the alpha-power law charges VDDP | The shortest characterised length, at 0.30 um, whose inrush stays within 8 mA at every corner |

Widths are on a 50 nm step. A stage is one device per polarity, or two fingers where one finger would not fit across its cell: a pmos finger may be 1.24 um shorter than the cell is high. Gates drawn as a pair in one strip (the NANDs, the flip-flop's output inverter) take one finger.

The always-on band is 7.1 um high, so its fingers, the header's among them, may be 5.85 um wide.

## Precharge

The law alone gave 0.76 to 0.80 of the simulated precharge on both tiles in the proof before the power switch, the one row simulated slower than predicted. PCHB comes from the column head with an edge of its own, and the read word line could still be on when it falls. Three terms now join the law, each at its cause.

| Term | Law | hub16x8 at tt, ss, ff (ps) |
|---|---|---|
| Settling to 95 % of VDD | Saturation current less the nmos keeper's to the knee, then the linear-region tail, to a rail of VDDP = VDD less the header's drop at the end of the precharge; the pmos drive is scaled by the alpha-power law for the lower rail | 1354, 2040, 933 |
| PCHB's ramp | T / 2 - T (VDD - Vt) / ((alpha + 1) VDD) times the pmos current over the net current, with T the full swing of PCHB's predicted fall (its 10-90 % edge over 0.8). The pmos reaches its full current only once PCHB has fallen, and the law counts from PCHB's 50 % point | 238, 345, 177 |
| The end of the read | The read cell's current times the time that the read word line stays above the cell's threshold after PCHB's 50 % point, over the net current | 0, 0, 0 |

PCHB's fall is predicted by the chain from the CLK port: the clamp, the column head's read gate and its clock buffer, the four delay inverters and the precharge NAND, switched on its delayed input. Its 10-90 % edge is 874, 1230 and 648 ps on hub16x8, since the NAND's 2 um stack drives the PCHB net alone. PCHB is predicted to fall 401 to 890 ps after the read word line's 50 % point on hub16x8 and 453 to 984 ps on hub8x8, so the read overlap term is zero on both tiles. The read cell's current is that of the read delay (Read sense).

The nmos keeper's current comes from the saturation current at its 2 um length in the table, 1.17 to 1.76 times the 1/L figure that the first sizer took.

## Power switch

The periphery runs on VDDP behind the header. The sizer sizes the header for the current of the worst edge, the gate driver for the inrush of a wake, and predicts the drop of VDDP, at the worst edge and in a write cycle alone, and the time from EN to READY.

### Supply current

The header's current comes from a sizer bench run at ss on the extracted tile. The bench writes supply.txt into its run folder: the VDD current, VDDP, CLK, PCHB and RBL3 at every time point. `argsizer.supply` reads that folder and writes the committed file:

```
signoff run signoff/hub16x8.toml --only drawn
signoff sim signoff/hub16x8.toml sizer --corner ss
python3 -m argsizer.supply build/signoff/hub16x8.sim.sizer/spec/sizer/ss --out argsizer/data/supply_current.json
```

The header's current is taken from VDDP's drop across it, (VDD - VDDP) over its linear-region resistance: the pmos constant at ss over the total width of the header fingers that it finds in the run's netlist. The VDD port's current also carries the always-on band's own, which never passes the header, such as the clamp's charge of CLKI at each rising edge and the output clamps' drive of the Q ports. In the committed run the VDD current is up to 1.2 mA above the header's inside edge 3's precharge tail, where VDDP shows no matching drop.

Each CLK edge opens a window up to the next edge. The worst edge is the one whose window draws the most charge through the header, of those with a precharge, since the header is sized for the precharge tail. That is the third rising edge, where every RBL is precharged from low while every WBL falls and the pointers shift. The falling edges, where the word lines rise, draw higher peaks but hold no precharge. Their drop slows the word lines, which the chain ratios below include.

The write edge is the edge of the greatest header peak among those that neither read nor precharge, so it stands for a write cycle alone. That is the first falling edge, at 80 ns, where WWL1 rises for the write of word 1. The sizer predicts droop_write_mv, VDDP's drop in a write cycle alone, from its profile.

The committed file was written from the sizer bench run at ss in build/signoff/hub16x8.sim.sizer, on the extracted hub16x8 with this page's sizes and its 52 header fingers (304.2 um). That run was made before commit e1171e6 reordered the READY latch's stack and moved CLK beside the band's rail. Its netlist holds the same 2,056 devices of the same sizes as this tile's.

| Edge | Through the header (pC) | VDD (pC) | Header peak (mA), after (ns) | Precharge tail (ns after the edge) |
|---|---|---|---|---|
| 1, rise, write | 4.07 | 4.87 | 2.44, 1.57 | |
| 1, fall, the write edge | 3.49 | 3.54 | 3.48, 1.25 | |
| 2, rise, write and read | 7.10 | 7.49 | 3.72, 1.31 | 3.50 to 4.49 |
| 2, fall | 6.54 | 6.55 | 5.55, 1.28 | |
| 3, rise, write, read and precharge from low, the worst edge | 9.62 | 10.56 | 4.76, 1.23 | 3.65 to 5.20 |
| 3, fall | 6.64 | 6.39 | 6.09, 1.28 | |

The tail runs from RBL3 passing the law's knee, VDD less the pmos saturation current times its linear-region resistance (1.93 V at ss), to RBL3 at 95 % of VDD. Through edge 3's tail the header carries 1.25 mA on average and 2.14 mA at most.

### Header

VDDP's drop follows the header's current through one RC: C dV/dt = I - V / R, with R the header's linear-region resistance at its width and C VDDP's capacitance. The header is the least width whose drop stays within 1.5 % of VDD through the tail of the worst edge's precharge at ss (design review, finding 23). At other corners the same profile is scaled: its charge by the corner's VDD, its times by the pmos in-chain delay resistance.

VDDP's capacitance is its own wiring, the decoupling, and half of the capacitance of every net that the periphery on VDDP drives or loads (isolated wiring, gates and drains), since at rest about half of those nodes are high and VDDP holds them. The always-on band's own nets and the storage nodes are left out.

| | hub16x8 | hub8x8 |
|---|---|---|
| VDDP capacitance at ss (pF) | 4.28: 0.67 of VDDP's wiring, 3.61 of held nodes | 2.96: 0.50 of wiring, 2.46 of held nodes |
| Header wanted at ss (um, fingers) | 335.2, 58 | 332.5, 57 |
| Header drawn (um, fingers of 5.85 um) | 304.2, 52 | 310.05, 53 |
| Fits the band | no | no |
| Decoupling fingers, pF | 0, 0 | 0, 0 |
| Drop at the worst edge's peak, ss (mV) | 99.7 | 100.5 |
| Drop through the precharge tail, greatest, ss (mV) | 49.2, 1.66 % of VDD | 47.8, 1.61 % |
| Drop at the end of the precharge, ss (mV) | 7.1 | 6.4 |
| Drop of a write cycle alone, ss (mV) | 72.6 | 73.0 |

The figures are the "power" entry and the ss predictions of build/hub16x8/sizes.json and build/hub8x8/sizes.json. The header does not fit. The band holds 52 fingers on hub16x8 and 53 on hub8x8 in the room that its other pieces leave between its lanes, in strips of at most 21 fingers with a well tap each to keep within the latch-up rule's 20 um (LU.a). No room is left for decoupling. The drop through the tail stays above 1.5 %, but the drop at the end of the precharge is 7.1 mV, 0.24 % of VDD, and that is the part of the tail that sets the time to 95 %: the precharge law counts it, and the precharge row holds (Proof on the extracted tile).

### Gate driver and wake

EN's buffer turns the gate driver on, and the weak nmos gate_drive_n pulls the header's gate HG down. Until HG is one pmos threshold below VDD the header is off and HG carries the header's gate capacitance while off; then it carries the whole gate capacitance, and the header conducts by the alpha-power law, at most its linear-region current, into VDDP's capacitance. The wake is the sum of four parts:

| Part | Law |
|---|---|
| EN buffer | Two inverters of the band into ENB and ENO, with their wiring and gates, after EN's 160 ps edge |
| Gate's fall and VDDP's rise | The turn-on above, integrated on a 1 ps step, from ENO's 50 % point until VDDP reaches the sense NAND's trip (alpha-power law on its stacked nmos against its pmos) |
| Release | The sense NAND, the release inverter, the two 2 um delay inverters and the reset NAND, into their wiring and gates, to RST at 50 % |
| READY | The reset inverter, the set NAND3 (taken as a NAND2 switched on its bottom input, with a third nmos in its stack), the two latch NANDs and the READY buffer into READY and the benches' 10 fF |

The inrush is the turn-on's greatest header current. The gate driver is the shortest characterised length at 0.30 um whose inrush stays within 8 mA at every corner; ff draws the most. 8 mA is under the 12.0 mA that the worst edge's peak comes to at ff, scaled from ss, so a wake asks no more of the supply than an access. A longer driver trades wake time for inrush. hub16x8 takes 0.30 / 2.5 um, whose inrush at ff is 7.72 mA, and hub8x8, with 0.69 of hub16x8's VDDP capacitance, 0.30 / 1.6 um, with 7.85 mA.

| Wake, hub16x8 | tt | ss | ff |
|---|---|---|---|
| EN buffer (ns) | 0.81 | 1.14 | 0.58 |
| Gate's fall and VDDP's rise to the trip (ns) | 12.20 | 19.18 | 7.43 |
| Sense trip (V) | 2.23 | 1.96 | 2.52 |
| Release (ns) | 5.19 | 7.74 | 3.45 |
| READY (ns) | 2.14 | 3.16 | 1.47 |
| EN to READY (ns) | 20.33 | 31.22 | 12.93 |
| Inrush (mA) | 4.54 | 2.75 | 7.72 |

hub8x8 wakes in 16.14, 24.47 and 10.48 ns with an inrush of 4.675, 2.855 and 7.846 mA. Both come from the "power" predictions of each sizes file.

## Sizes

From build/hub16x8/sizes.json and build/hub8x8/sizes.json, which `argsizer size --spec specs/hub16x8.toml` and `--spec specs/hub8x8.toml` wrote for the tiles of this page; the hand-set size is beside them.

| Cell | Device | hub16x8 W x L (um) | hub8x8 W x L (um) | Hand-set W x L (um) |
|---|---|---|---|---|
| gaincell | mw | 0.30 x 0.60 | 0.30 x 0.60 | 0.30 x 1.00 |
| tspc | m9 | 3.80 x 0.40 | 3.80 x 0.40 | 1.50 x 0.40 |
| tspc | m10 | 2.45 x 0.45 | 2.50 x 0.45 | 0.60 x 0.45 |
| wwl_driver | nand_n, nand_p | 2.85, 3.20 | 3.40, 3.80 | 2.00, 1.00 |
| wwl_driver | final_n, final_p | 2 x 3.00, 2 x 3.00 | 2 x 3.00, 2 x 3.00 | 2 x 3.00, 2 x 3.00 |
| rwl_driver | nand_n, nand_p | 1.50, 1.70 | 1.95, 2.20 | 1.00, 1.00 |
| rwl_driver | final_n, final_p | 1.35, 3.00 | 1.55, 3.45 | 1.50, 3.00 |
| pointer_head | clock_inv_n, clock_inv_p | 1.00, 2.25 | 1.00, 2.25 | 1.00, 2.00 |
| pointer_head | window_nand_n, window_nand_p | 4.60, 4.60 | 4.60, 4.60 | 2.00, 2.00 |
| pointer_head | window_n, window_p | 2 x 4.60, 2 x 4.60 | 2 x 4.60, 2 x 4.60 | 4.00, 2 x 4.00 |
| pointer_head | gate_n, gate_p | 2.00, 2.25 | 2.00, 2.25 | 2.00, 2.00 |
| pointer_head | clock_n, clock_p | 2 x 4.05, 2 x 4.60 | 2 x 2.95, 2 x 4.60 | 4.00, 2 x 4.00 |
| column | precharge_p | 0.90 | 0.75 | 2.00 |
| column | write_n, write_p | 0.35, 0.95 | 0.30, 0.75 | 1.00, 2.00 |
| column | sense_p | 1.70 | 1.70 | 1.50 |
| always_on | clock_nand_n, clock_nand_p | 2.00, 2.25 | 2.00, 2.25 | 2.00, 2.00 |
| always_on | clock_buf_n, clock_buf_p | 2 x 3.75, 2 x 5.85 | 2 x 3.70, 2 x 5.85 | 4.00, 2 x 4.00 |
| always_on | header_p | 52 x 5.85 x 0.40 | 53 x 5.85 x 0.40 | 43 x 5.85 x 0.40 |
| always_on | gate_drive_n | 0.30 x 2.50 | 0.30 x 1.60 | 0.30 x 1.00 |

The clamp's path effort from its 1 um NAND input to CLKI's 337 fF is 51, for which logical effort would draw four stages; the band draws two, at a stage effort of 7.1, with the buffer's pmos at the two fingers the band holds. With the clamp in front, both word lines miss their budget at ss, past 90 % or under 10 % within 30 % of the 10 ns clock's phase (What is not proved). The word-line chains are therefore sized at logical effort's stage effort, 3.6 for the write chain and 2.9 for the read chain, and the window stages come out at the widest a head holds. The flip-flop's output stays at a stage effort of 8 and the pointer clock buffer at 7.7, where logical effort would draw four stages and the head draws two.

hub8x8's window and pointer clock nets carry half the gates and wire, and its bit lines are shorter, so its pointer clock buffer and its precharge and write drivers come out narrower. Its word-line drivers come out wider, at the lower stage effort of its shorter chains, and its gate driver shorter, for its smaller VDDP capacitance.

## Predictions

hub16x8, from build/hub16x8/sizes.json. `argsizer size --spec specs/hub16x8.toml` prints the same table, all but the drop of a write cycle alone, which the sizes file holds as droop_write_mv:

| Prediction | tt | ss | ff |
|---|---|---|---|
| WWL rise after CLK falls, ps | 1330.5 | 1900.6 | 949.6 |
| WWL fall after CLK rises, ps | 1291.1 | 1825.2 | 930.8 |
| WWL 10-90 % rise, fall, ps | 95.6, 40.7 | 139.7, 54.1 | 66, 31.7 |
| RWL rise after CLK falls, ps | 1229.2 | 1749.9 | 880.3 |
| RWL fall after CLK rises, ps | 1249.1 | 1767 | 900.6 |
| RWL 10-90 % rise, fall, ps | 226, 213.8 | 320.3, 275.8 | 160.8, 172 |
| CLK to CLKPW, ps | 1129.8 | 1617.1 | 800.2 |
| Pointer clock-to-output, rise, fall, ps | 571.9, 457.5 | 812.4, 651.9 | 409.8, 329.6 |
| RBL precharge to 95 %, opposite, still, same, ps | 1591.61, 1335.86, 1080.11 | 2385, 2001.47, 1617.93 | 1109.88, 932.94, 756 |
| WBL fall to 5 %, opposite, ps | 721.62 | 979.16 | 542.39 |
| WBL rise to 95 %, opposite, ps | 638.11 | 975.17 | 423.83 |
| Read delay, ps | 241.471 | 379.396 | 163.623 |
| Sense trip, V | 1.987 | 1.746 | 2.246 |
| Droop of a stored 1 over the hold at 85 C, V | 0.0146 | 0.0044 | 0.0537 |
| Write hold margin, ps | 2245.9 | 3184.7 | 1620.6 |
| WWL fall 10-90 %, clean, twentieth, ps | 40.7, 593.1 | 54.1, 773.4 | 31.7, 471.9 |
| Write hold margin with a twentieth, ps | 1902.2 | 2752.1 | 1336.2 |
| Stored 1 with a twentieth, V | 2.371 | 2.038 | 2.711 |
| Energy of the sized parts per word written and read, pJ | 31.76 | 25.266 | 39.2 |
| VDDP capacitance, decoupling, pF | 4.371, 0 | 4.282, 0 | 4.47, 0 |
| VDDP drop at the worst edge's peak, through the precharge tail, at its end, mV | 102.5, 50.2, 7.1 | 99.7, 49.2, 7.1 | 103.9, 50.5, 7.1 |
| VDDP drop of a write cycle alone, mV | 74.6 | 72.6 | 75.5 |
| Inrush of a wake, mA | 4.538 | 2.748 | 7.719 |
| Wake, EN to READY, ns | 20.328 | 31.216 | 12.929 |

The write hold is the time from the write word line under 10 % to WBL at 50 %, both from the rising CLK edge. The write data path is counted without the write data latch's transfer gate, which puts the data early, the safe side. With a twentieth of the final write stage left, the word line falls about 14 times slower, not 20, because the stage's own drains leave with it (design review, finding 11), and the prediction still has it under 10 % before WBL moves, so the stored 1 is predicted to keep its level. The stored 1 is predicted as the pass level of an nmos with gate and drain at VDD.

The energy is that of the sized parts only, for one word written and one read: CLKI and the clamp's own node, charged twice, both word-line chains without the clamp and their clock inverter, both pointer clocks, the two pointer outputs that move, WBL with a quarter of its swings for random data, and RBL precharged after half its bits read 1. The clock gates, the column head, the registers and the leakage are not in it. The pattern bench measures the whole tile.

## On the tile

Both tiles of this page's sizes pass drc, lvs and pex in the `signoff run signoff/hub16x8.toml` and `signoff run signoff/hub8x8.toml` of this tree (build/signoff/hub16x8 and build/signoff/hub8x8). The first ended SIGNOFF OPEN with only pending items open, the retention and energy rows and the wl_driver_twentieth fault, and the second SIGNOFF PASS.

| Figure | hub16x8 | hub8x8 |
|---|---|---|
| Devices in the extracted netlist | 2,056 | 1,433 |
| Area (um2) | 19,538 | 15,105 |
| Bits read wrong, tt, ss, ff | 0 | 0 |
| Energy per word written and read, tt (pJ) | 62.81 | 56.58 |

| hub16x8, write bench | tt | ss | ff |
|---|---|---|---|
| Stored 1 (V) | 2.2489 | 1.9506 | 2.5596 |
| Stored 0 (V) | -0.2982 | -0.1703 | -0.2538 |
| Write hold margin (ns) | 1.6938 | 2.6025 | 1.0875 |
| vddp_droop_mv, VDDP's greatest drop over the writes | 76.96 | 73.42 | 79.69 |

Two predictions can be held against the write bench. The stored 1 is predicted at 2.371, 2.038 and 2.711 V, 1.04 to 1.06 times the bench's level, which sits below the pass level by the word line's fall through the write transistor's gate. The write hold margin is predicted at 2.25, 3.18 and 1.62 ns, 1.22 to 1.49 times the bench's: the prediction runs to WBL at 50 %, the bench to its first move. The droop is held against the prediction in Wake and droop against ngspice.

## Before the power switch

The sized tile's figures below are those of the `signoff run signoff/hub16x8.toml` in the `.ci/run` of commit 9332597, and the hand-set tile's those of the `.ci/run` of commit f7c2f8f (budget notes). drc, lvs and pex passed, and every row that the hand-set tile met was met.

| Figure | Sized | Hand-set |
|---|---|---|
| Stored 1, tt, ss, ff (V) | 2.248, 1.948, 2.556 | 2.199, 1.913, 2.494 |
| Stored 0, tt, ss, ff (V) | -0.297, -0.199, -0.297 | -0.269, -0.328, -0.256 |
| Write hold margin, tt, ss, ff (ns) | 1.688, 2.515, 1.065 | 1.38, 2.09, 0.87 |
| Bits read wrong: three corners, 40 samples, 100 MHz | 0 | 0 |
| Energy per word written and read, tt (pJ) | 49.36 | 48.28 |
| Area (um2) | 18,010 | 19,383 |
| Devices | 1,876 | 1,872 |

The shorter write transistor gives the higher stored 1 and the smaller cell. The energy is 1.1 pJ higher: the sizer sizes for delay within its budgets and takes nothing from the wires of the pointer and column clocks, which carry most of it (energy row, signoff/pending).

hub8x8 was built by `make all` from specs/hub8x8.toml and run through `signoff run signoff/hub8x8.toml -j 3` on the tree of the commit that added it (budget notes). drc, lvs and pex passed, and the pattern row was met. Its limits hold the pattern row and the five sizer rows only, so its energy is printed and judges nothing.

| Figure | hub8x8, sized |
|---|---|
| Bits read wrong, tt, ss, ff | 0 |
| Energy per word written and read, tt, ss, ff (pJ) | 41.24, 32.33, 51.65 |
| Area (um2) | 13,647 |
| Devices | 1,250 |
| Largest D-to-Q coupling (fF) | 0.068, D[0] to Q[0] |

The area is 13,647 um2 against 14,334 hand-set (floorplan notes). The coupling is `python3 -m argsizer.netcap` on the run's extracted netlist.

## Proof on the extracted tile

The sizer bench (benches/sizer.sp) measures each proved quantity on the extracted tile at each corner: both word-line edges from the CLK port for word 1, the pointer clock at CLKPW, the precharge of RBL3 from PCHB falling to 95 % of VDD, and WBL3 from its driver's gate to within 5 % of 0 V, in the same high phase, with the neighbouring bit lines moving the other way (design review, finding 13). The tile wakes through EN at 10 ns and the first edge comes three cycles later. Its post script (benches/sizer_post.py) divides the sizes file's prediction at that corner by each measurement and prints the five row figures, the worse of the two edges for each word line, as a factor either way. The figures below are those of the sizer runs of `signoff run signoff/hub16x8.toml` and `signoff run signoff/hub8x8.toml` of this tree, the second with hub8x8's copy of the deck, build/hub8x8/sizer.sp, which differs from benches/sizer.sp in its Xdut line and a header line only. The predictions are those of each tile's sizes file.

| hub16x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 1330.5 | 1040.29 | 1.279 |
| WWL rise after CLK falls | ss | 1900.6 | 1470.56 | 1.292 |
| WWL rise after CLK falls | ff | 949.6 | 754.402 | 1.259 |
| WWL fall after CLK rises | tt | 1291.1 | 1022.04 | 1.263 |
| WWL fall after CLK rises | ss | 1825.2 | 1432.94 | 1.274 |
| WWL fall after CLK rises | ff | 930.8 | 743.676 | 1.252 |
| RWL rise after CLK falls | tt | 1229.2 | 987.8 | 1.244 |
| RWL rise after CLK falls | ss | 1749.9 | 1396.57 | 1.253 |
| RWL rise after CLK falls | ff | 880.3 | 714.833 | 1.231 |
| RWL fall after CLK rises | tt | 1249.1 | 1042.43 | 1.198 |
| RWL fall after CLK rises | ss | 1767 | 1464.32 | 1.207 |
| RWL fall after CLK rises | ff | 900.6 | 757.908 | 1.188 |
| CLK to CLKPW | tt | 1129.8 | 942.601 | 1.199 |
| CLK to CLKPW | ss | 1617.1 | 1336.27 | 1.210 |
| CLK to CLKPW | ff | 800.2 | 671.349 | 1.192 |
| RBL precharge to 95 % | tt | 1591.61 | 1952.88 | 0.815 |
| RBL precharge to 95 % | ss | 2385 | 2892.77 | 0.824 |
| RBL precharge to 95 % | ff | 1109.88 | 1323.75 | 0.838 |
| WBL to within 5 % of 0 V | tt | 721.62 | 626.501 | 1.152 |
| WBL to within 5 % of 0 V | ss | 979.16 | 880.406 | 1.112 |
| WBL to within 5 % of 0 V | ff | 542.39 | 452.765 | 1.198 |

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.2790 | 1.2924 | 1.2587 |
| sizer.rwl_delay_ratio | 1.2444 | 1.2530 | 1.2315 |
| sizer.clock_delay_ratio | 1.1986 | 1.2102 | 1.1919 |
| sizer.precharge_ratio | 0.8150 | 0.8245 | 0.8384 |
| sizer.write_settle_ratio | 1.1518 | 1.1122 | 1.1980 |

| hub8x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 1180.8 | 944.098 | 1.251 |
| WWL rise after CLK falls | ss | 1678.5 | 1327.89 | 1.264 |
| WWL rise after CLK falls | ff | 847.4 | 686.685 | 1.234 |
| WWL fall after CLK rises | tt | 1194.6 | 956.383 | 1.249 |
| WWL fall after CLK rises | ss | 1696 | 1346.03 | 1.260 |
| WWL fall after CLK rises | ff | 856.8 | 691.5 | 1.239 |
| RWL rise after CLK falls | tt | 1128.2 | 914.15 | 1.234 |
| RWL rise after CLK falls | ss | 1599.3 | 1286.28 | 1.243 |
| RWL rise after CLK falls | ff | 811.7 | 665.741 | 1.219 |
| RWL fall after CLK rises | tt | 1178.9 | 986.384 | 1.195 |
| RWL fall after CLK rises | ss | 1672.1 | 1386.01 | 1.206 |
| RWL fall after CLK rises | ff | 847.2 | 714.931 | 1.185 |
| CLK to CLKPW | tt | 944.3 | 780.593 | 1.210 |
| CLK to CLKPW | ss | 1352.1 | 1104.67 | 1.224 |
| CLK to CLKPW | ff | 669.2 | 557.703 | 1.200 |
| RBL precharge to 95 % | tt | 1601.33 | 1906.95 | 0.840 |
| RBL precharge to 95 % | ss | 2381.91 | 2826.56 | 0.843 |
| RBL precharge to 95 % | ff | 1133.33 | 1292.58 | 0.877 |
| WBL to within 5 % of 0 V | tt | 640.96 | 574.828 | 1.115 |
| WBL to within 5 % of 0 V | ss | 868.77 | 812.087 | 1.070 |
| WBL to within 5 % of 0 V | ff | 482.25 | 412.391 | 1.169 |

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.2507 | 1.2640 | 1.2390 |
| sizer.rwl_delay_ratio | 1.2342 | 1.2434 | 1.2192 |
| sizer.clock_delay_ratio | 1.2097 | 1.2240 | 1.1999 |
| sizer.precharge_ratio | 0.8397 | 0.8427 | 0.8768 |
| sizer.write_settle_ratio | 1.1150 | 1.0698 | 1.1694 |

Every ratio of both tiles lies inside 0.67 to 1.5. The chains from CLK are 1.19 to 1.29 times what ngspice shows: the clamp's two stages into CLKI's 337 fF are predicted the way every stage is, and the leaf cells' own wires add 100 to 140 ps to each word-line prediction, as before the power switch. The precharge ratio moved from 0.758 to between 0.81 and 0.88 with the law's new terms (Precharge). What is left may be the neighbouring WBL's fall. The law counts its coupled charge as if it came while the pmos is saturated, while the sizer itself predicts WBL3 at 50 % 3.56 ns after the edge at tt, against the precharge's end at 3.43 ns, so the neighbour falls in the tail, where the pmos carries little current. That has not been checked on a waveform, nor put in the law.

## Wake and droop against ngspice

The wake and the drop of a write cycle are held against four benches on the extracted hub16x8 of this page's sizes: the wake and write benches of `signoff run signoff/hub16x8.toml`, and two study decks at ss, in build/signoff/hub16x8.sim.wake_check and build/signoff/hub16x8.sim.droop_check:

```
signoff sim signoff/hub16x8.toml wake_check --corner ss
signoff sim signoff/hub16x8.toml droop_check --corner ss
```

benches/wake_check.sp powers the tile with EN low and raises EN, with CLK, WE and RE low, and prints ready_ns from EN to READY at half VDD, the times on the way and the greatest VDD current. benches/droop_check.sp wakes the tile and writes six words with every bit flipping, as the write bench writes, with RE low, and prints vddp_droop_mv, VDD less VDDP's lowest level from the first edge on. Both carry the breakpoints on EN that every deck raising EN now has. The predictions are those of build/hub16x8/sizes.json.

| hub16x8, extracted | Predicted | ngspice | Ratio |
|---|---|---|---|
| EN to READY at ss, wake bench (ns) | 31.22 | 24.96 | 1.251 |
| EN to READY at ss, wake_check (ns) | 31.22 | 25.46 | 1.226 |
| EN to READY at tt, ff, wake bench (ns) | 20.33, 12.93 | 17.27, 11.33 | 1.177, 1.141 |
| EN to RST at ss, wake_check (ns) | 28.06 | 22.47 | 1.249 |
| Inrush at tt, ss, ff, wake bench (mA) | 4.54, 2.75, 7.72 | 2.58, 1.38, 4.03 | 1.76, 1.99, 1.92 |
| Inrush at ss, wake_check (mA) | 2.75 | 1.41 | 1.94 |
| Drop of a write cycle at ss, write bench (mV) | 72.6 | 73.42 | 0.989 |
| Drop of a write cycle at ss, droop_check (mV) | 72.6 | 73.91 | 0.982 |
| Drop of a write cycle at tt, ff, write bench (mV) | 74.6, 75.5 | 76.96, 79.69 | 0.969, 0.947 |

The wake bench's ready_ns is the later of its two wakes, here the cold one, and its inrush the peak VDD current of the cold wake. The predicted drop of a write cycle is droop_write_mv, from the write edge of the supply file. droop_check found VDDP lowest 1.24 ns after a falling edge, where the word line rises, as in the write edge of the supply run, whose header peak comes 1.25 ns after the edge. In that supply run VDDP stood 106.2 mV below VDD at edge 3's peak, 47.7 mV at most through its precharge tail and 77.6 mV at the write edge's peak, against 99.7, 49.2 and 72.6 mV that the sizer predicts from the same run.

tests/test_power_spice.py keeps both comparisons on the schematic at ss, where it writes its own supply current file from a schematic sizer run and gives the sizer no wiring. It holds the predicted wake against wake_check's ready_ns and the predicted drop of a write cycle against droop_check's vddp_droop_mv, each within 0.67 to 1.5, which catches a prediction off by a factor of 2. In the run for this page (2 passed in 228 s) the schematic's worst edge was the rise at 110 ns with a header peak of 4.70 mA, the wake came to 18.48 ns predicted against 18.31 ns (1.009) and the drop of a write cycle to 58.6 mV against 64.8 mV (0.904).

## Planted fault

wl_driver_twentieth (tests/faults/wl_driver_twentieth.patch) leaves one device of a twentieth of the final write stage per polarity, 0.30 um, in netlist and layout. The patched copy is compiled from the clean tile's sizes, so that only that stage changes. The faults check of `signoff run signoff/hub16x8.toml` ran the write bench on the patched copy (build/signoff/hub16x8/faults/wl_driver_twentieth), and no item of stored_one went from pass to fail:

| At ss | Clean | Patched | Sizer, clean and patched |
|---|---|---|---|
| Lowest stored 1 (V) | 1.9506 | 1.9523 | 2.038, 2.038 |
| Write hold margin (ns) | 2.6025 | 2.1542 | 3.18, 2.75 |

The patched word line's fall was measured on an earlier build only, the tile before the power switch (commit 05477e2), where the write and sizer benches were run at ss with `signoff sim` on a clean and a patched build. There WWL1 fell (10-90 %) in 299 ps patched against 101 ps clean, three times slower, not twenty, as design review finding 11 found on a stand-in, and the sizer overpredicted the patched fall 2.6 times, as it loads the word line with the full gate capacitance of the write transistors (What is not proved). On this tile the sizer predicts 773 ps patched and 54 ps clean, and the sizer bench at ss shows 90 ps clean. The patched word line is still under 10 % long before WBL moves, so the stored 1 keeps its level and the row does not fail, as the sizer predicts. The fault entry stays, and its miss is listed in signoff/pending. The load, the pulse and the hold margin were not changed to catch it.

## Chains in the tests

The tests hold the word-line chains against ngspice without an extraction: tests/test_sizer_spice.py runs the sizer bench deck (benches/sizer.sp) on the sized tile's schematic at tt. The sizer's wire loads of CLKI, of the two window nets and of word lines WWL1 and RWL1 are added as capacitors, and the leaf cells' own wires, the clamp's inner node among them, are left out of the prediction too, since the harness can only load tile nets. It holds both edges of both word-line chains within 0.67 to 1.5. Its figures below were recorded on the build of commit dcc4801, with 42 header fingers and a gate driver of 0.30 / 3.0 um, and the test was not run again on this tile:

| Word line 1 at tt, build of commit dcc4801 | Predicted, ps | ngspice, ps | Ratio |
|---|---|---|---|
| WWL rise after CLK falls | 1174.5 | 1093.7 | 1.074 |
| WWL fall after CLK rises | 1117.2 | 1055.2 | 1.059 |
| RWL rise after CLK falls | 1067.0 | 1012.7 | 1.054 |
| RWL fall after CLK rises | 1065.8 | 1063.4 | 1.002 |

The leaf cells' own wires on the window and clock-gate nodes are 5 to 12 fF each, and add 100 to 140 ps to each chain in the prediction.

## What is not proved

Two of the sizer's own rules are not met on this tile, and the sizer reports both (header.fits and word_lines.within_budget are false in each sizes file). The header does not fit: the band holds 52 of the 58 fingers that hub16x8 wants and 53 of the 57 that hub8x8 wants, so VDDP is predicted to drop 1.66 and 1.61 % of VDD through the precharge tail at ss against 1.5 %. The word lines miss the sizer's own budget of 30 % of the phase at ss with the clamp in front: on hub16x8 the write word line's rise passes 90 % 1.97 ns after CLK falls, and on hub8x8 the read word line's fall is under 10 % 1.79 ns after CLK rises, against 1.5 ns. The clamp takes 0.67 to 0.69 ns of each of these chains, and the chains are sized at logical effort's stage effort (Sizes).

The read delay, the sense trip and the flip-flop's clock-to-output are estimates that no run compares yet. So are the drop at the worst edge at tt and ff, which scales the ss current with the corner's supply and pmos speed, and the parts of the wake other than its total and EN to RST. The drop of a write cycle is held against the write bench at all three corners (Wake and droop against ngspice), but no row judges it. The 10-90 % edges are not proved either, and they are the weakest prediction: an edge is taken as ln 9 times the stage's step-driven RC, which overpredicts a hard-driven edge, whose swing passes mostly in saturation. The predicted 10-90 % edges of the read word line are 1.5 to 1.7 times what the sizer bench of this tile shows: the cell transistors' gates load the word line less than the full gate capacitance of the characterisation, which is measured with source and drain at the source rail.

The power switch's laws rest on three simplifications. VDDP is taken to hold half of the periphery's node capacitance, the share of nodes high at rest, not counted node by node. The turn-on leaves out the header's gate-to-drain charge as VDDP rises, which slows the gate's fall; with the alpha-power law at low overdrive it overpredicts the inrush by 1.76 to 1.99 and the wake by 1.14 to 1.25 on the extracted hub16x8 (wake bench). And the supply current file holds one tile's run, hub16x8's, so hub8x8 is sized and predicted with hub16x8's edges, which draw more than its own.
