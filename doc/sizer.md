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
| Device constants | argsizer/data/device_constants.json | Per corner: in-chain and step-driven delay resistance, gate and drain capacitance, saturation current, linear-region resistance, threshold, off current by length, pass level, NAND2 factors, and the wire coefficients of the kit's extraction rules (characterisation notes) |
| Fixed sizes | argsizer/data/fixed_sizes.json | Devices that no equation sizes: flip-flop cores, keepers, latches, reset buffers, the column head and the column registers, as set by hand and held by the write and pattern benches |
| Geometry | the tile drawn in memory | Wire capacitance of each net from its drawn shapes (argsizer/loads.py), and the gate and drain of every device on it |

## Passes

The sizer starts from a first guess, draws the tile in memory, measures every load it needs and sizes each cell. It repeats until no device moves, at most six times, and says how many passes it took. Where a device alternates between two sizes, because each size draws a geometry that asks for the other, the wider of the two is kept. hub16x8 takes four sizing passes and a fifth drawing of the tile: from the second pass on, the flip-flop's output nmos alternates between 1.15 and 1.10 um, and 1.15 um is kept. The sizes file counts five passes.

Each chain picks its worst net once, on the first geometry: the word line, pointer output and bit lines with the most wiring.

## Delay model

Each stage is an inverter or a NAND2. Its 50 % delay is ln 2 R C of its own RC, with the step-driven resistance and its load plus its own drains, plus a weight times the 10-90 % edge at its input. The weight is fixed by the characterisation chain, where every stage sees the edge of the stage before, so that a stage of that chain gives the chain's own delay. Its output edge is ln 9 R C. A NAND2 scales both by the factor measured on a NAND2 of the same drive in the same chain, for its edge and its switching input. The first stage sees the 160 ps edge of the CLK port as the benches drive it.

The first sizer used one in-chain resistance per edge and a NAND2 of two nmos in series at twice the resistance. Two things were wrong with that. A wide stage driven by a sharp edge, such as the pointer clock buffer, is nearer its step-driven delay than its in-chain one. A NAND2 of the same drive falls in 0.72 to 0.84 of an inverter's time and rises in 1.10 to 1.27 of it (characterisation, NAND2 factors), not in the same time. Both are now in the constants. No factor was fitted to a tile.

## Equations

| Cell | Devices sized | Law | Rule |
|---|---|---|---|
| Gain cell | Mw length | Droop = off current at 85 C x Mw width x hold / storage capacitance (Ms gate and Mw drain) | Shortest characterised length whose droop stays within 0.1 V at every corner |
| Pointer clock | clock_n, clock_p | Logical effort from the clock gate's NAND (1 um drive) to the 16 clock pins and the CLKP wire | Two stages as drawn, at the widest a head holds; the count logical effort would choose is reported |
| Pointer flip-flop | m9, m10 | Output inverter sized for the pointer output: the next flip-flop, the word-line NAND and the wire | Largest stage effort of 4, 5, 6 and 8 whose CLK-to-CLKP delay plus clock-to-output stays within half the high phase |
| Word-line drivers and windows | nand, taper, final (read), window, window_nand | Logical effort from the CLK port through the clock inverter, the window NAND and inverter, the window net with its 16 NAND inputs and wire, the driver's NAND and the final stage | Stage count by logical effort, only of the non-inverting parity (effort.py); stage effort the largest of 4, 5, 6 and 8, and never under logical effort's, that keeps both edges of both word lines past 90 % or under 10 % within 30 % of the phase. The heads share one size, the wider of the two sides |
| Final write stage | final_n, final_p | Two devices of 3.0 um per polarity | Fixed, so that a twentieth stays drawable (design review, findings 5 and 18); the write chain is tapered back from it |
| Write driver | write_n, write_p | Settling law: saturation current to the knee, then the linear-region tail, on the WBL's ground load plus twice its coupling to the RBLs | Least width that comes within 5 % of the rail within a fifth of the write pulse |
| Precharge | precharge_p | The same law on RBL, less the nmos keeper's current | Least width that reaches 95 % within half the high phase |
| Read sense | sense_p | Trip level of the sense inverter by an alpha-power law, alpha 1.5 | Trips at 0.6 VDD at tt |

Widths are on a 50 nm step. A stage is one device per polarity, or two fingers where one finger would not fit across its cell: a pmos finger may be 1.24 um shorter than the cell is high. Gates drawn as a pair in one strip (the NANDs, the flip-flop's output inverter) take one finger.

## Sizes

Printed by `argsizer size --spec specs/hub16x8.toml` and `--spec specs/hub8x8.toml` on this page's sources; the hand-set size is beside them.

| Cell | Device | hub16x8 W x L (um) | hub8x8 W x L (um) | Hand-set W x L (um) |
|---|---|---|---|---|
| gaincell | mw | 0.30 x 0.60 | 0.30 x 0.60 | 0.30 x 1.00 |
| tspc | m9 | 2.50 x 0.40 | 2.45 x 0.40 | 1.50 x 0.40 |
| tspc | m10 | 1.15 x 0.45 | 1.10 x 0.45 | 0.60 x 0.45 |
| wwl_driver | nand_n, nand_p | 2.05, 2.30 | 1.70, 1.90 | 2.00, 1.00 |
| wwl_driver | final_n, final_p | 2 x 3.00, 2 x 3.00 | 2 x 3.00, 2 x 3.00 | 2 x 3.00, 2 x 3.00 |
| rwl_driver | nand_n, nand_p | 0.65, 0.70 | 0.50, 0.55 | 1.00, 1.00 |
| rwl_driver | final_n, final_p | 0.75, 1.70 | 0.65, 1.40 | 1.50, 3.00 |
| pointer_head | clock_inv_n, clock_inv_p | 1.00, 2.25 | 1.00, 2.25 | 1.00, 2.00 |
| pointer_head | window_nand_n, window_nand_p | 2.85, 3.20 | 1.40, 1.60 | 2.00, 2.00 |
| pointer_head | window_n, window_p | 2 x 3.55, 2 x 4.60 | 2.80, 2 x 3.15 | 4.00, 2 x 4.00 |
| pointer_head | gate_n, gate_p | 2.00, 2.25 | 2.00, 2.25 | 2.00, 2.00 |
| pointer_head | clock_n, clock_p | 2 x 4.05, 2 x 4.60 | 2 x 3.00, 2 x 4.60 | 4.00, 2 x 4.00 |
| column | precharge_p | 0.75 | 0.60 | 2.00 |
| column | write_n, write_p | 0.35, 0.90 | 0.30, 0.70 | 1.00, 2.00 |
| column | sense_p | 1.70 | 1.70 | 1.50 |

The stage efforts came out at 5.0 for both word-line chains (logical effort alone gives 3.6 and 2.9), 8 for the flip-flop's output and 7.7 for the pointer clock buffer, where logical effort would draw four stages and the head draws two.

hub8x8 takes four passes, the last with no device moved. Its window and pointer clock nets carry half the gates and wire, so the heads come out narrower. Its bit lines are shorter, so the precharge and write drivers do too.

## Predictions

| Prediction | tt | ss | ff |
|---|---|---|---|
| WWL rise after CLK falls, ps | 725.2 | 1040 | 516.5 |
| WWL fall after CLK rises, ps | 770.8 | 1075 | 563.8 |
| WWL 10-90 % rise, fall, ps | 95.2, 40.5 | 139.1, 53.9 | 65.7, 31.6 |
| RWL rise after CLK falls, ps | 687.1 | 980 | 491.8 |
| RWL fall after CLK rises, ps | 791.1 | 1106.6 | 578.4 |
| RWL 10-90 % rise, fall, ps | 375.9, 362.6 | 530.2, 465.8 | 268.5, 292.8 |
| CLK to CLKPW, ps | 583.1 | 820.8 | 419.2 |
| Pointer clock-to-output, rise, fall, ps | 423.9, 411.8 | 601.8, 586.8 | 304.2, 297.2 |
| RBL precharge to 95 %, opposite, still, same, ps | 1529.4, 1250.36, 971.33 | 2356.31, 1928.37, 1500.43 | 1007.59, 823.06, 638.53 |
| WBL fall to 5 %, opposite, ps | 688.38 | 934.25 | 517.3 |
| WBL rise to 95 %, opposite, ps | 642.53 | 982.14 | 426.69 |
| Read delay, ps | 237.991 | 373.649 | 161.241 |
| Sense trip, V | 1.987 | 1.746 | 2.246 |
| Droop of a stored 1 over the hold at 85 C, V | 0.0146 | 0.0044 | 0.0537 |
| Write hold margin, ps | 2255.8 | 3225.3 | 1613 |
| WWL fall 10-90 %, clean, twentieth, ps | 40.5, 589.7 | 53.9, 768.8 | 31.6, 469.3 |
| Write hold margin with a twentieth, ps | 1956.5 | 2856.5 | 1359.8 |
| Stored 1 with a twentieth, V | 2.371 | 2.038 | 2.711 |
| Energy of the sized parts per word written and read, pJ | 19.754 | 15.735 | 24.347 |

The write hold is the time from the write word line under 10 % to WBL at 50 %, both from the rising CLK edge. The write data path is counted without the write data latch's transfer gate, which puts the data early, the safe side. With a twentieth of the final write stage left, the word line falls about 14 times slower, not 20, because the stage's own drains leave with it (design review, finding 11), and the prediction still has it under 10 % before WBL moves, so the stored 1 is predicted to keep its level. The stored 1 is predicted as the pass level of an nmos with gate and drain at VDD.

The energy is that of the sized parts only, for one word written and one read: both word-line chains without their clock inverter, both pointer clocks, the two pointer outputs that move, WBL with a quarter of its swings for random data, and RBL precharged after half its bits read 1. The clock gates, the column head, the registers and the leakage are not in it. The pattern bench measures the whole tile.

## On the tile

The sized tile's figures are those of the `signoff run signoff/hub16x8.toml` in the `.ci/run` of commit 9332597, and the hand-set tile's those of the `.ci/run` of commit f7c2f8f (budget notes). drc, lvs and pex passed, and every row that the hand-set tile met was met.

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

The sizer bench (benches/sizer.sp) measures each proved quantity on the extracted tile at each corner: both word-line edges from the CLK port for word 1, the pointer clock at CLKPW, the precharge of RBL3 from PCHB falling to 95 % of VDD, and WBL3 from its driver's gate to within 5 % of 0 V, in the same high phase, with the neighbouring bit lines moving the other way (design review, finding 13). Its post script (benches/sizer_post.py) divides the sizes file's prediction at that corner by each measurement and prints the five row figures, the worse of the two edges for each word line, as a factor either way. The figures below come from `signoff sim signoff/hub16x8.toml sizer --corner C` at tt, ss and ff, on the extracted tile of a `signoff run --only drawn` of this page's commit; `signoff run` judges the same figures in the sizer rows.

| hub16x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 725.2 | 611.2 | 1.187 |
| WWL rise after CLK falls | ss | 1040 | 855.7 | 1.215 |
| WWL rise after CLK falls | ff | 516.5 | 446.47 | 1.157 |
| WWL fall after CLK rises | tt | 770.8 | 565.16 | 1.364 |
| WWL fall after CLK rises | ss | 1075 | 783.53 | 1.372 |
| WWL fall after CLK rises | ff | 563.8 | 419.98 | 1.342 |
| RWL rise after CLK falls | tt | 687.1 | 595.14 | 1.155 |
| RWL rise after CLK falls | ss | 980 | 836.16 | 1.172 |
| RWL rise after CLK falls | ff | 491.8 | 432.7 | 1.137 |
| RWL fall after CLK rises | tt | 791.1 | 655.44 | 1.207 |
| RWL fall after CLK rises | ss | 1106.6 | 912.73 | 1.212 |
| RWL fall after CLK rises | ff | 578.4 | 484.24 | 1.194 |
| CLK to CLKPW | tt | 583.1 | 483.76 | 1.205 |
| CLK to CLKPW | ss | 820.8 | 674.29 | 1.217 |
| CLK to CLKPW | ff | 419.2 | 350.18 | 1.197 |
| RBL precharge to 95 % | tt | 1529.4 | 2019 | 0.758 |
| RBL precharge to 95 % | ss | 2356.31 | 3023.9 | 0.779 |
| RBL precharge to 95 % | ff | 1007.59 | 1327.1 | 0.759 |
| WBL to within 5 % of 0 V | tt | 688.38 | 619.38 | 1.111 |
| WBL to within 5 % of 0 V | ss | 934.25 | 877.04 | 1.065 |
| WBL to within 5 % of 0 V | ff | 517.3 | 455.3 | 1.136 |

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.3639 | 1.3720 | 1.3424 |
| sizer.rwl_delay_ratio | 1.2070 | 1.2124 | 1.1945 |
| sizer.clock_delay_ratio | 1.2054 | 1.2173 | 1.1971 |
| sizer.precharge_ratio | 0.7575 | 0.7792 | 0.7592 |
| sizer.write_settle_ratio | 1.1114 | 1.0652 | 1.1362 |

hub8x8's, from its `signoff run signoff/hub8x8.toml` on this page's tree, with its predictions from build/hub8x8/sizes.json:

| hub8x8 | Corner | Predicted, ps | Simulated, ps | Ratio |
|---|---|---|---|---|
| WWL rise after CLK falls | tt | 659.5 | 578.26 | 1.140 |
| WWL rise after CLK falls | ss | 937 | 804.802 | 1.164 |
| WWL rise after CLK falls | ff | 475.1 | 423.459 | 1.122 |
| WWL fall after CLK rises | tt | 845.7 | 615.635 | 1.374 |
| WWL fall after CLK rises | ss | 1187.9 | 860.224 | 1.381 |
| WWL fall after CLK rises | ff | 613.5 | 451.471 | 1.359 |
| RWL rise after CLK falls | tt | 691.2 | 604.703 | 1.143 |
| RWL rise after CLK falls | ss | 979.5 | 849.498 | 1.153 |
| RWL rise after CLK falls | ff | 498.4 | 439.126 | 1.135 |
| RWL fall after CLK rises | tt | 868.5 | 727.487 | 1.194 |
| RWL fall after CLK rises | ss | 1222.7 | 1021.54 | 1.197 |
| RWL fall after CLK rises | ff | 630.3 | 532.011 | 1.185 |
| CLK to CLKPW | tt | 398.2 | 332.698 | 1.197 |
| CLK to CLKPW | ss | 556.6 | 458.508 | 1.214 |
| CLK to CLKPW | ff | 288.5 | 243 | 1.187 |
| RBL precharge to 95 % | tt | 1580.09 | 2035.85 | 0.776 |
| RBL precharge to 95 % | ss | 2436.3 | 3053.49 | 0.798 |
| RBL precharge to 95 % | ff | 1040.19 | 1353.06 | 0.769 |
| WBL to within 5 % of 0 V | tt | 602.21 | 559.646 | 1.076 |
| WBL to within 5 % of 0 V | ss | 816.42 | 784.459 | 1.041 |
| WBL to within 5 % of 0 V | ff | 453.01 | 404.441 | 1.120 |

and its rows:

| Row | tt | ss | ff |
|---|---|---|---|
| sizer.wwl_delay_ratio | 1.3737 | 1.3809 | 1.3589 |
| sizer.rwl_delay_ratio | 1.1938 | 1.1969 | 1.1847 |
| sizer.clock_delay_ratio | 1.1969 | 1.2139 | 1.1872 |
| sizer.precharge_ratio | 0.7761 | 0.7979 | 0.7688 |
| sizer.write_settle_ratio | 1.0761 | 1.0407 | 1.1201 |

Every ratio of both tiles lies inside 0.67 to 1.5, so no sizer row stands in signoff/pending. The write word line's fall is the closest to its bound, at 1.34 to 1.38. Its leaf cells' own wires, 8 to 12 fF each on the window and clock-gate nodes and 7 fF inside the driver, add 100 to 140 ps to the prediction; the extracted tile has those capacitances (the extraction gives 11.8, 8.0 and 7.1 fF), but the simulated fall is no slower than on the schematic without them, since most of each is coupling. The precharge is the only one simulated slower than predicted: PCHB comes from the column head with its own edge, and falls about 80 ps before the read word line is off, so the precharge first fights the read cell.

## Planted fault

wl_driver_twentieth (tests/faults/wl_driver_twentieth.patch) leaves one device of a twentieth of the final write stage per polarity, 0.30 um, in netlist and layout. The patched copy is compiled from the clean tile's sizes, so that only that stage changes. The write and sizer benches were run at ss with `signoff sim` on a clean and a patched build:

| At ss | Clean | Patched | Sizer, clean and patched |
|---|---|---|---|
| WWL1 fall, 10-90 % (ps) | 101 | 299 | 54, 769 |
| Lowest stored 1 (V) | 1.948 | 1.952 | 2.038, 2.038 |
| Write hold margin (ns) | 2.51 | 2.15 | 3.23, 2.86 |

The patched word line falls three times slower, not twenty, as design review finding 11 found on a stand-in, and it is still under 10 % long before WBL moves, so the stored 1 keeps its level and the row does not fail. The sizer predicted the escape; it overpredicts both falls, the patched one 2.6 times, because it loads the word line with the full gate capacitance of the write transistors (below). The fault entry stays, and its miss is listed in signoff/pending. The load, the pulse and the hold margin were not changed to catch it.

## Chains in the tests

The tests hold the word-line chains against ngspice without an extraction: tests/test_sizer_spice.py runs the sizer bench deck (benches/sizer.sp) on the sized tile's schematic at tt. The sizer's wire loads of the two window nets and of word lines WWL1 and RWL1 are added as capacitors, and the leaf cells' own wires are left out of the prediction too, since the harness can only load tile nets. It holds both edges of both word-line chains within 0.67 to 1.5:

| Word line 1 at tt | Predicted, ps | ngspice, ps | Ratio |
|---|---|---|---|
| WWL rise after CLK falls | 622.2 | 619.6 | 1.004 |
| WWL fall after CLK rises | 632.4 | 573.8 | 1.102 |
| RWL rise after CLK falls | 549.1 | 545.9 | 1.006 |
| RWL fall after CLK rises | 592.1 | 622.3 | 0.952 |

The leaf cells' own wires on the window and clock-gate nodes are 5 to 12 fF each, and add 100 to 140 ps to each chain in the prediction.

## What is not proved

The read delay, the sense trip and the flip-flop's clock-to-output are estimates that no run compares yet. The 10-90 % edges are not proved either, and they are the weakest prediction: an edge is taken as ln 9 times the stage's step-driven RC, which overpredicts a hard-driven edge, whose swing passes mostly in saturation. The predicted 10-90 % edges of the read word line are about twice what ngspice shows on the sized tile: the cell transistors' gates load the word line less than the full gate capacitance of the characterisation, which is measured with source and drain at the source rail.
