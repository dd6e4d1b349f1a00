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
| Supply current | argsizer/data/supply_current.json | The worst edge's header current at ss, from a sizer bench run on the extracted hub16x8 (Power switch) |
| Fixed sizes | argsizer/data/fixed_sizes.json | Devices that no equation sizes: flip-flop cores, keepers, latches, reset buffers, the column head, the column registers, and the always-on band's logic and clamps, as set by hand and held by the write and pattern benches |
| Geometry | the tile drawn in memory | Wire capacitance of each net from its drawn shapes (argsizer/loads.py), the gate and drain of every device on it, and the decoupling fingers that the band's room leaves |

## Passes

The sizer starts from a first guess, draws the tile in memory, measures every load it needs and sizes each cell. It repeats until no device moves, at most six times, and says how many passes it took. Where a device alternates between two sizes, because each size draws a geometry that asks for the other, the wider of the two is kept. hub16x8 and hub8x8 each take four passes, the last with no device moved.

The header is sized last in each pass, since it takes the room that the always-on band's other devices leave. Where the band holds fewer fingers than the header wants, the header takes as many as fit and the sizer says so. Where the band's other devices have grown since the last pass, the drawing drops header fingers until the tile draws, and the next pass sizes the header again.

Each chain picks its worst net once, on the first geometry: the word line, pointer output and bit lines with the most wiring.

## Delay model

Each stage is an inverter or a NAND2. Its 50 % delay is ln 2 R C of its own RC, with the step-driven resistance and its load plus its own drains, plus a weight times the 10-90 % edge at its input. The weight is fixed by the characterisation chain, where every stage sees the edge of the stage before, so that a stage of that chain gives the chain's own delay. Its output edge is ln 9 R C. A NAND2 scales both by the factor measured on a NAND2 of the same drive in the same chain, for its edge and its switching input. The first stage sees the 160 ps edge of the CLK port as the benches drive it.

The first sizer used one in-chain resistance per edge and a NAND2 of two nmos in series at twice the resistance. Two things were wrong with that. A wide stage driven by a sharp edge, such as the pointer clock buffer, is nearer its step-driven delay than its in-chain one. A NAND2 of the same drive falls in 0.72 to 0.84 of an inverter's time and rises in 1.10 to 1.27 of it (characterisation, NAND2 factors), not in the same time. Both are now in the constants. No factor was fitted to a tile.

Every chain from CLK starts at the CLK port and passes the always-on band's clamp first: the NAND2 clock_nand, with CLK on its top input and the buffered EN on the other, and the inverter clock_buf, which drives CLKI. CLKI is the internal clock of both pointer heads and the column head, 45 gate inputs and 213 fF of wiring on hub16x8. Its wiring and gates are measured from the drawn tile as the other loads are, and each chain counts the gates on CLKI other than its own next stage as a fixed load on clock_buf. The word-line chains, the pointer clock chain, the write data path and the precharge start all take both stages.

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
| Settling to 95 % of VDD | Saturation current less the nmos keeper's to the knee, then the linear-region tail, to a rail of VDDP = VDD less the header's drop at the end of the precharge; the pmos drive is scaled by the alpha-power law for the lower rail | 1360, 2051, 937 |
| PCHB's ramp | T / 2 - T (VDD - Vt) / ((alpha + 1) VDD) times the pmos current over the net current, with T the full swing of PCHB's predicted fall (its 10-90 % edge over 0.8). The pmos reaches its full current only once PCHB has fallen, and the law counts from PCHB's 50 % point | 238, 345, 177 |
| The end of the read | The read cell's current times the time that the read word line stays above the cell's threshold after PCHB's 50 % point, over the net current | 0, 0, 0 |

PCHB's fall is predicted by the chain from the CLK port: the clamp, the column head's read gate and its clock buffer, the four delay inverters and the precharge NAND, switched on its delayed input. Its 10-90 % edge is 874, 1230 and 648 ps on hub16x8, since the NAND's 2 um stack drives the PCHB net alone. PCHB is predicted to fall 400 to 890 ps after the read word line's 50 % point, so the read overlap term is zero on both tiles. The read cell's current is that of the read delay (Read sense).

The nmos keeper's current comes from the saturation current at its 2 um length in the table, 1.17 to 1.76 times the 1/L figure that the first sizer took.

## Power switch

The periphery runs on VDDP behind the header. The sizer sizes the header for the current of the worst edge, the gate driver for the inrush of a wake, and predicts the drop of VDDP and the time from EN to READY.

### Supply current

The header's current comes from a sizer bench run at ss on the extracted tile. The bench writes supply.txt into its run folder: the VDD current, VDDP, CLK, PCHB and RBL3 at every time point. `argsizer.supply` reads that folder and writes the committed file:

```
signoff run signoff/hub16x8.toml --only drawn
signoff sim signoff/hub16x8.toml sizer --corner ss
python3 -m argsizer.supply build/signoff/hub16x8.sim.sizer/spec/sizer/ss --out argsizer/data/supply_current.json
```

The header's current is taken from VDDP's drop across it, (VDD - VDDP) over its linear-region resistance: the pmos constant at ss over the total width of the header fingers that it finds in the run's netlist. The VDD port's current also carries the always-on band's own, which never passes the header, such as the clamp's charge of CLKI at each rising edge and the output clamps' drive of the Q ports. In the committed run the VDD current is up to 1.1 mA above the header's inside edge 3's precharge tail, where VDDP shows no matching drop.

Each CLK edge opens a window up to the next edge. The worst edge is the one whose window draws the most charge through the header, of those with a precharge, since the header is sized for the precharge tail. That is the third rising edge, where every RBL is precharged from low while every WBL falls and the pointers shift. The falling edges, where the word lines rise, draw higher peaks but hold no precharge; their drop slows the word lines, which the chain ratios below include. The committed file comes from the sizer run on the extracted hub16x8 of this page's sizes (42 header fingers):

| Edge | Through the header (pC) | VDD (pC) | Header peak (mA), after (ns) | Precharge tail (ns after the edge) |
|---|---|---|---|---|
| 1, rise, write | 3.87 | 4.80 | 2.30, 1.54 | |
| 1, fall | 3.38 | 3.49 | 3.29, 1.22 | |
| 2, rise, write and read | 7.02 | 7.41 | 3.57, 1.32 | 3.50 to 4.50 |
| 2, fall | 6.57 | 6.53 | 5.40, 1.28 | |
| 3, rise, write, read and precharge from low | 9.62 | 10.53 | 4.61, 1.23 | 3.65 to 5.21 |
| 3, fall | 6.61 | 6.36 | 5.86, 1.24 | |

The tail runs from RBL3 passing the law's knee, VDD less the pmos saturation current times its linear-region resistance (1.93 V at ss), to RBL3 at 95 % of VDD. Through edge 3's tail the header carries 1.26 mA on average and 2.14 mA at most.

### Header

VDDP's drop follows the header's current through one RC: C dV/dt = I - V / R, with R the header's linear-region resistance at its width and C VDDP's capacitance. The header is the least width whose drop stays within 1.5 % of VDD through the tail of the worst edge's precharge at ss (design review, finding 23). At other corners the same profile is scaled: its charge by the corner's VDD, its times by the pmos in-chain delay resistance.

VDDP's capacitance is its own wiring, the decoupling, and half of the capacitance of every net that the periphery on VDDP drives or loads (isolated wiring, gates and drains), since at rest about half of those nodes are high and VDDP holds them. The always-on band's own nets and the storage nodes are left out.

| | hub16x8 | hub8x8 |
|---|---|---|
| VDDP capacitance at ss (pF) | 4.25: 0.62 of VDDP's wiring, 3.63 of held nodes | 2.92 |
| Header wanted at ss (um, fingers of 5.85 um) | 334.6, 58 | 332.1, 57 |
| Header drawn (um, fingers) | 245.7, 42 | 251.6, 43 |
| Fits the band | no | no |
| Decoupling fingers, pF | 0, 0 | 0, 0 |
| Drop at the worst edge's peak, ss (mV) | 117.4 | 118.8 |
| Drop through the precharge tail, greatest, ss (mV) | 61.1, 2.06 % of VDD | 59.2, 1.99 % |
| Drop at the end of the precharge, ss (mV) | 9.8 | 8.6 |

The header does not fit. The band holds 42 fingers on hub16x8 beside the clamps, the wake logic and the gate driver's 3 um gate, and a header strip takes a well tap every 21 fingers to keep within the latch-up rule's 20 um (LU.a). No room is left for decoupling. The drop through the tail stays above 1.5 %, but the drop at the end of the precharge is under 10 mV, 0.33 % of VDD, and that is the part of the tail that sets the time to 95 %: the precharge law counts it, and the precharge row holds (Proof on the extracted tile).

### Gate driver and wake

EN's buffer turns the gate driver on, and the weak nmos gate_drive_n pulls the header's gate HG down. Until HG is one pmos threshold below VDD the header is off and HG carries the header's gate capacitance while off; then it carries the whole gate capacitance, and the header conducts by the alpha-power law, at most its linear-region current, into VDDP's capacitance. The wake is the sum of four parts:

| Part | Law |
|---|---|
| EN buffer | Two inverters of the band into ENB and ENO, with their wiring and gates, after EN's 160 ps edge |
| Gate's fall and VDDP's rise | The turn-on above, integrated on a 1 ps step, from ENO's 50 % point until VDDP reaches the sense NAND's trip (alpha-power law on its stacked nmos against its pmos) |
| Release | The sense NAND, the release inverter, the two 2 um delay inverters and the reset NAND, into their wiring and gates, to RST at 50 % |
| READY | The reset inverter, the set NAND3 (taken as a NAND2 switched on its bottom input, with a third nmos in its stack), the two latch NANDs and the READY buffer into READY and the benches' 10 fF |

The inrush is the turn-on's greatest header current. The gate driver is the shortest characterised length at 0.30 um whose inrush stays within 8 mA at every corner; ff draws the most. 8 mA is under the 11.6 mA that the worst edge's peak comes to at ff, scaled from ss, so a wake asks no more of the supply than an access. A longer driver trades wake time for inrush, on hub16x8:

| gate_drive_n (um) | Inrush at ff (mA) | Wake at ss (ns) |
|---|---|---|
| 0.30 / 1.0 | 13.1 | 19.4 |
| 0.30 / 2.0 | 9.5 | 24.4 |
| 0.30 / 2.5 | 8.4 | 26.9 |
| 0.30 / 3.0 | 7.6 | 29.2 |
| 0.30 / 4.0 | 6.5 | 33.9 |

hub16x8 takes 0.30 / 3.0 um and hub8x8, with two thirds of its VDDP capacitance, 0.30 / 2.0 um.

| Wake, hub16x8 | tt | ss | ff |
|---|---|---|---|
| EN buffer (ns) | 0.77 | 1.09 | 0.55 |
| Gate's fall and VDDP's rise to the trip (ns) | 11.06 | 17.24 | 6.80 |
| Sense trip (V) | 2.23 | 1.96 | 2.52 |
| Release (ns) | 5.31 | 7.93 | 3.53 |
| READY (ns) | 2.02 | 2.99 | 1.39 |
| EN to READY (ns) | 19.17 | 29.25 | 12.28 |
| Inrush (mA) | 4.48 | 2.71 | 7.62 |

hub8x8 wakes in 15.57, 23.54 and 10.12 ns with an inrush of 4.52, 2.75 and 7.62 mA.

## Sizes

Printed by `argsizer size --spec specs/hub16x8.toml` and `--spec specs/hub8x8.toml` on this page's sources; the hand-set size is beside them.

| Cell | Device | hub16x8 W x L (um) | hub8x8 W x L (um) | Hand-set W x L (um) |
|---|---|---|---|---|
| gaincell | mw | 0.30 x 0.60 | 0.30 x 0.60 | 0.30 x 1.00 |
| tspc | m9 | 3.80 x 0.40 | 3.80 x 0.40 | 1.50 x 0.40 |
| tspc | m10 | 2.40 x 0.45 | 2.45 x 0.45 | 0.60 x 0.45 |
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
| always_on | clock_buf_n, clock_buf_p | 2 x 3.70, 2 x 5.85 | 2 x 3.70, 2 x 5.85 | 4.00, 2 x 4.00 |
| always_on | header_p | 42 x 5.85 x 0.40 | 43 x 5.85 x 0.40 | 43 x 5.85 x 0.40 |
| always_on | gate_drive_n | 0.30 x 3.00 | 0.30 x 2.00 | 0.30 x 1.00 |

The clamp's path effort from its 1 um NAND input to CLKI's 336 fF is 51, for which logical effort would draw four stages; the band draws two, at a stage effort of 7.1, with the buffer's pmos at the two fingers the band holds. With the clamp in front, both word lines miss their budget at ss, past 90 % or under 10 % within 30 % of the 10 ns clock's phase: the write word line's rise passes 90 % 1.96 ns after CLK falls against 1.5 ns. The clamp takes 0.67 ns of that. The word-line chains are therefore sized at logical effort's stage effort, 3.6 for the write chain and 2.9 for the read chain, and the window stages come out at the widest a head holds. The flip-flop's output stays at a stage effort of 8 and the pointer clock buffer at 7.7, where logical effort would draw four stages and the head draws two.

hub8x8's window and pointer clock nets carry half the gates and wire, and its bit lines are shorter, so its pointer clock buffer and its precharge and write drivers come out narrower. Its word-line drivers come out wider, at the lower stage effort of its shorter chains.

## Predictions

hub16x8, printed by `argsizer size --spec specs/hub16x8.toml`:

| Prediction | tt | ss | ff |
|---|---|---|---|
| WWL rise after CLK falls, ps | 1320.8 | 1885.5 | 943.4 |
| WWL fall after CLK rises, ps | 1281.1 | 1810.9 | 923.6 |
| WWL 10-90 % rise, fall, ps | 95.6, 40.7 | 139.7, 54.1 | 66, 31.7 |
| RWL rise after CLK falls, ps | 1219.5 | 1734.8 | 874.1 |
| RWL fall after CLK rises, ps | 1239.1 | 1752.7 | 893.4 |
| RWL 10-90 % rise, fall, ps | 226, 213.8 | 320.3, 275.8 | 160.8, 172 |
| CLK to CLKPW, ps | 1119.8 | 1603 | 793 |
| Pointer clock-to-output, rise, fall, ps | 572, 462.7 | 812.5, 659.6 | 409.8, 333.4 |
| RBL precharge to 95 %, opposite, still, same, ps | 1598.01, 1341.08, 1084.14 | 2396.26, 2010.65, 1625.03 | 1113.61, 935.98, 758.36 |
| WBL fall to 5 %, opposite, ps | 721.56 | 979.07 | 542.34 |
| WBL rise to 95 %, opposite, ps | 638.05 | 975.09 | 423.8 |
| Read delay, ps | 241.481 | 379.412 | 163.63 |
| Sense trip, V | 1.987 | 1.746 | 2.246 |
| Droop of a stored 1 over the hold at 85 C, V | 0.0146 | 0.0044 | 0.0537 |
| Write hold margin, ps | 2246.1 | 3183.7 | 1621.5 |
| WWL fall 10-90 %, clean, twentieth, ps | 40.7, 593.1 | 54.1, 773.4 | 31.7, 471.9 |
| Write hold margin with a twentieth, ps | 1902.4 | 2751.2 | 1337.1 |
| Stored 1 with a twentieth, V | 2.371 | 2.038 | 2.711 |
| Energy of the sized parts per word written and read, pJ | 31.542 | 25.089 | 38.936 |
| VDDP capacitance, decoupling, pF | 4.337, 0 | 4.248, 0 | 4.435, 0 |
| VDDP drop at the worst edge's peak, through the precharge tail, at its end, mV | 120.7, 62.3, 9.8 | 117.4, 61.1, 9.8 | 122.4, 62.7, 9.7 |
| Inrush of a wake, mA | 4.48 | 2.714 | 7.622 |
| Wake, EN to READY, ns | 19.173 | 29.249 | 12.276 |

The write hold is the time from the write word line under 10 % to WBL at 50 %, both from the rising CLK edge. The write data path is counted without the write data latch's transfer gate, which puts the data early, the safe side. With a twentieth of the final write stage left, the word line falls about 14 times slower, not 20, because the stage's own drains leave with it (design review, finding 11), and the prediction still has it under 10 % before WBL moves, so the stored 1 is predicted to keep its level. The stored 1 is predicted as the pass level of an nmos with gate and drain at VDD.

The energy is that of the sized parts only, for one word written and one read: CLKI and the clamp's own node, charged twice, both word-line chains without the clamp and their clock inverter, both pointer clocks, the two pointer outputs that move, WBL with a quarter of its swings for random data, and RBL precharged after half its bits read 1. The clock gates, the column head, the registers and the leakage are not in it. The pattern bench measures the whole tile.

## On the tile

Both tiles of this page's sizes pass drc, lvs and pex (`signoff run signoff/hub16x8.toml --only drawn` and the same for hub8x8).

| Figure | hub16x8 | hub8x8 |
|---|---|---|
| Devices in the extracted netlist | 2,046 | 1,423 |
| Area (um2) | 19,538 | 15,105 |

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

Two predictions can be held against the write bench, which signoff runs. The stored 1 is predicted at 2.371, 2.038 and 2.711 V, 1.05 to 1.06 times the bench's level, which sits below the pass level by the word line's fall through the write transistor's gate. The write hold margin is predicted at 2.26, 3.23 and 1.61 ns, 1.28 to 1.52 times the bench's: the prediction runs to WBL at 50 %, the bench to its first move.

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

The sizer bench (benches/sizer.sp) measures each proved quantity on the extracted tile at each corner: both word-line edges from the CLK port for word 1, the pointer clock at CLKPW, the precharge of RBL3 from PCHB falling to 95 % of VDD, and WBL3 from its driver's gate to within 5 % of 0 V, in the same high phase, with the neighbouring bit lines moving the other way (design review, finding 13). The tile wakes through EN at 10 ns and the first edge comes three cycles later. Its post script (benches/sizer_post.py) divides the sizes file's prediction at that corner by each measurement and prints the five row figures, the worse of the two edges for each word line, as a factor either way. The figures below come from

```
signoff run signoff/hub16x8.toml --only drawn
signoff sim signoff/hub16x8.toml sizer
```

on this page's sizes, and the same for hub8x8 with its copy of the deck, build/hub8x8/sizer.sp, which differs from benches/sizer.sp in its Xdut line only.

| hub16x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 1320.8 | 1034.5 | 1.277 |
| WWL rise after CLK falls | ss | 1885.5 | 1461.4 | 1.290 |
| WWL rise after CLK falls | ff | 943.4 | 750.95 | 1.256 |
| WWL fall after CLK rises | tt | 1281.1 | 1014.7 | 1.263 |
| WWL fall after CLK rises | ss | 1810.9 | 1424.4 | 1.271 |
| WWL fall after CLK rises | ff | 923.6 | 737.07 | 1.253 |
| RWL rise after CLK falls | tt | 1219.5 | 984.71 | 1.238 |
| RWL rise after CLK falls | ss | 1734.8 | 1391.5 | 1.247 |
| RWL rise after CLK falls | ff | 874.1 | 713.14 | 1.226 |
| RWL fall after CLK rises | tt | 1239.1 | 1035.7 | 1.196 |
| RWL fall after CLK rises | ss | 1752.7 | 1454.7 | 1.205 |
| RWL fall after CLK rises | ff | 893.4 | 752.61 | 1.187 |
| CLK to CLKPW | tt | 1119.8 | 935.56 | 1.197 |
| CLK to CLKPW | ss | 1603 | 1326.4 | 1.209 |
| CLK to CLKPW | ff | 793 | 666.13 | 1.190 |
| RBL precharge to 95 % | tt | 1598.01 | 1966 | 0.813 |
| RBL precharge to 95 % | ss | 2396.26 | 2912.6 | 0.823 |
| RBL precharge to 95 % | ff | 1113.61 | 1328.3 | 0.838 |
| WBL to within 5 % of 0 V | tt | 721.56 | 623.4 | 1.157 |
| WBL to within 5 % of 0 V | ss | 979.07 | 885.49 | 1.106 |
| WBL to within 5 % of 0 V | ff | 542.34 | 450.15 | 1.205 |

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.2767 | 1.2902 | 1.2563 |
| sizer.rwl_delay_ratio | 1.2384 | 1.2467 | 1.2257 |
| sizer.clock_delay_ratio | 1.1969 | 1.2085 | 1.1905 |
| sizer.precharge_ratio | 0.8128 | 0.8227 | 0.8384 |
| sizer.write_settle_ratio | 1.1575 | 1.1057 | 1.2048 |

| hub8x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 1169.4 | 936.72 | 1.248 |
| WWL rise after CLK falls | ss | 1661.3 | 1317 | 1.261 |
| WWL rise after CLK falls | ff | 839.8 | 682.54 | 1.230 |
| WWL fall after CLK rises | tt | 1185.7 | 949.67 | 1.249 |
| WWL fall after CLK rises | ss | 1683.3 | 1337.9 | 1.258 |
| WWL fall after CLK rises | ff | 850.5 | 686.62 | 1.239 |
| RWL rise after CLK falls | tt | 1116.7 | 906.88 | 1.231 |
| RWL rise after CLK falls | ss | 1582.1 | 1277 | 1.239 |
| RWL rise after CLK falls | ff | 804 | 660.82 | 1.217 |
| RWL fall after CLK rises | tt | 1170 | 979.86 | 1.194 |
| RWL fall after CLK rises | ss | 1659.4 | 1377.7 | 1.204 |
| RWL fall after CLK rises | ff | 840.9 | 709.95 | 1.184 |
| CLK to CLKPW | tt | 935.5 | 773.66 | 1.209 |
| CLK to CLKPW | ss | 1339.5 | 1094.6 | 1.224 |
| CLK to CLKPW | ff | 662.9 | 552.54 | 1.200 |
| RBL precharge to 95 % | tt | 1606.4 | 1910.8 | 0.841 |
| RBL precharge to 95 % | ss | 2390.69 | 2845.1 | 0.840 |
| RBL precharge to 95 % | ff | 1136.34 | 1298 | 0.875 |
| WBL to within 5 % of 0 V | tt | 640.88 | 576.7 | 1.111 |
| WBL to within 5 % of 0 V | ss | 868.66 | 814.81 | 1.066 |
| WBL to within 5 % of 0 V | ff | 482.19 | 412.64 | 1.169 |

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.2485 | 1.2614 | 1.2387 |
| sizer.rwl_delay_ratio | 1.2314 | 1.2389 | 1.2167 |
| sizer.clock_delay_ratio | 1.2092 | 1.2238 | 1.1997 |
| sizer.precharge_ratio | 0.8407 | 0.8403 | 0.8754 |
| sizer.write_settle_ratio | 1.1113 | 1.0661 | 1.1686 |

Every ratio of both tiles lies inside 0.67 to 1.5. The chains from CLK are 1.19 to 1.29 times what ngspice shows: the clamp's two stages into CLKI's 336 fF are predicted the way every stage is, and the leaf cells' own wires add 100 to 140 ps to each word-line prediction, as before the power switch. The precharge ratio moved from 0.758 to between 0.81 and 0.88 with the law's new terms (Precharge). What is left may be the neighbouring WBL's fall. The law counts its coupled charge as if it came while the pmos is saturated, while the sizer itself predicts WBL3 at 50 % 3.55 ns after the edge at tt, against the precharge's end at 3.43 ns, so the neighbour falls in the tail, where the pmos carries little current. That has not been checked on a waveform, nor put in the law.

## Wake and droop against ngspice

The wake and the droop are compared at ss, each with its own study deck on the extracted hub16x8 of this page's sizes:

```
signoff sim signoff/hub16x8.toml wake_check
signoff sim signoff/hub16x8.toml droop_check --corner ss
```

benches/wake_check.sp powers the tile with EN low and raises EN, with CLK, WE and RE low, and prints ready_ns from EN to READY at half VDD, the times on the way and the greatest VDD current. benches/droop_check.sp wakes the tile and writes six words with every bit flipping, as the write bench writes, and prints vddp_droop_mv, VDD less VDDP's lowest level from the first edge on.

| hub16x8, extracted | Predicted | ngspice | Ratio |
|---|---|---|---|
| EN to READY at tt (ns) | 19.17 | 16.05 | 1.195 |
| EN to READY at ss (ns) | 29.25 | 23.80 | 1.229 |
| EN to READY at ff (ns) | 12.28 | 10.49 | 1.170 |
| Inrush at tt, ss, ff (mA) | 4.48, 2.71, 7.62 | 3.81, 2.35, 6.43 | 1.18, 1.15, 1.19 |
| EN to RST at ss (ns) | 26.26 | 20.97 | 1.252 |
| VDDP's lowest level over six writes at ss, against the drop at the worst edge's peak (mV) | 117.4 | 88.9 | 1.32 |

The wake bench of branch power (benches/wake.sp and wake_post.py of commit f561f2d, a cold wake and a re-wake) was run on the same extracted tile at ss from a configuration outside the tree, with `signoff sim build/wakebench/hub16x8.toml wake --corner ss`: ready_ns 23.945 ns against 29.25 predicted (1.222), and an inrush of 2.37 mA against 2.71 (1.14).

The writes draw their greatest drop 1.25 ns after a falling edge, where the word line rises; the prediction is that of the worst edge's peak, a rising edge with a read, a write and a precharge, so it lies above the writes' drop. The drop at edge 3 of the sizer bench itself was 127.1 mV at ss, 59.1 mV at most through its precharge tail and 7.2 mV at its end, on the run that the supply current file was then written from. Predicted from the file of the run before it, on the tile with 43 header fingers and the first guess of the clamp, the sizer gave 104.0, 58.1 and 7.6 mV for this tile.

tests/test_power_spice.py keeps both comparisons on the schematic at ss, where it writes its own supply current file from a schematic sizer run and gives the sizer no wiring. It holds each ratio within 0.67 to 1.5, which catches a prediction off by a factor of 2. In the run for this page the wake came to 18.75 ns predicted against 18.59 ns (1.009) and the drop to 115.9 mV against 77.9 mV (1.488), close to the bound, for the same reason as on the extracted tile.

## Planted fault

wl_driver_twentieth (tests/faults/wl_driver_twentieth.patch) leaves one device of a twentieth of the final write stage per polarity, 0.30 um, in netlist and layout. The patched copy is compiled from the clean tile's sizes, so that only that stage changes. The write and sizer benches were run at ss with `signoff sim` on a clean and a patched build:

| At ss | Clean | Patched | Sizer, clean and patched |
|---|---|---|---|
| WWL1 fall, 10-90 % (ps) | 101 | 299 | 54, 769 |
| Lowest stored 1 (V) | 1.948 | 1.952 | 2.038, 2.038 |
| Write hold margin (ns) | 2.51 | 2.15 | 3.23, 2.86 |

The patched word line falls three times slower, not twenty, as design review finding 11 found on a stand-in, and it is still under 10 % long before WBL moves, so the stored 1 keeps its level and the row does not fail. The sizer predicted the escape; it overpredicts both falls, the patched one 2.6 times, because it loads the word line with the full gate capacitance of the write transistors (below). The fault entry stays, and its miss is listed in signoff/pending. The load, the pulse and the hold margin were not changed to catch it.

## Chains in the tests

The tests hold the word-line chains against ngspice without an extraction: tests/test_sizer_spice.py runs the sizer bench deck (benches/sizer.sp) on the sized tile's schematic at tt. The sizer's wire loads of CLKI, of the two window nets and of word lines WWL1 and RWL1 are added as capacitors, and the leaf cells' own wires, the clamp's inner node among them, are left out of the prediction too, since the harness can only load tile nets. It holds both edges of both word-line chains within 0.67 to 1.5:

| Word line 1 at tt | Predicted, ps | ngspice, ps | Ratio |
|---|---|---|---|
| WWL rise after CLK falls | 1174.5 | 1093.7 | 1.074 |
| WWL fall after CLK rises | 1117.2 | 1055.2 | 1.059 |
| RWL rise after CLK falls | 1067.0 | 1012.7 | 1.054 |
| RWL fall after CLK rises | 1065.8 | 1063.4 | 1.002 |

The leaf cells' own wires on the window and clock-gate nodes are 5 to 12 fF each, and add 100 to 140 ps to each chain in the prediction.

## What is not proved

The read delay, the sense trip and the flip-flop's clock-to-output are estimates that no run compares yet. So are the drop of VDDP at tt and ff, which scale the ss current with the corner's supply and pmos speed, and the parts of the wake other than its total and EN to RST. The 10-90 % edges are not proved either, and they are the weakest prediction: an edge is taken as ln 9 times the stage's step-driven RC, which overpredicts a hard-driven edge, whose swing passes mostly in saturation. The predicted 10-90 % edges of the read word line are about twice what ngspice shows on the sized tile: the cell transistors' gates load the word line less than the full gate capacitance of the characterisation, which is measured with source and drain at the source rail.

The power switch's laws rest on three simplifications. VDDP is taken to hold half of the periphery's node capacitance, the share of nodes high at rest, not counted node by node. The turn-on leaves out the header's gate-to-drain charge as VDDP rises, which slows the gate's fall; with the alpha-power law at low overdrive it overpredicts the inrush by 1.15 to 1.19 and the wake by 1.17 to 1.23 on the extracted hub16x8. And the supply current file holds one tile's run, hub16x8's, so hub8x8 is sized and predicted with hub16x8's worst edge, which draws more than its own.
