# Leakage with EN low

Row 5, leakage_off, bounds the VDD current of hub16x8 while EN is low at 1 uA at ff and 85 C. The project aims at 10 nA. This note describes the bench that measures it, its figures on the tile with the always-on band and the operating point that checks them.

## Bench

benches/leakage.sp powers the tile up from 0 V with EN low and never raises EN, so the header stays off and VDDP starts at 0 V. Both input states share one run, one after the other.

| Time | VDD | CLK, WE, RE, D | Window of the post script |
|---|---|---|---|
| 0 to 10 ns | ramps up in 20 steps of 0.5 ns | low | |
| 10 ns to 100 us | vdd | low | 90 to 100 us, the low state |
| 100 us to 200 us | vdd | high, from a 1 ns edge | 190 to 200 us, the high state |

benches/leakage_post.py averages the VDD current and VDDP over each window by the trapezoidal rule. It fails the run when EN, an input or VDD strays from its level in a window by more than 1 % of the supply, when a window lies outside the run, or when the supply takes in current on average.

| Figure | Unit | Meaning |
|---|---|---|
| leakage.low_ua | uA | Mean VDD current with the inputs low |
| leakage.high_ua | uA | Mean VDD current with the inputs high |
| leakage.off_ua | uA | The larger of the two, judged by leakage_off |
| leakage.vddp_low_v, leakage.vddp_high_v | V | Mean VDDP in each window |

The deck integrates by Gear's method with steps of up to 4 us. Under the trapezoidal rule the VDD current of the settled schematic tile alternated between 2.9 and 11.7 nA from one step to the next, on the earlier build described below.

Each window starts 90 us into its state. The settling below was measured on an earlier build, the tile of commit 778e137 with a header of 43 fingers (251.6 um) and a gate driver of 0.30 / 1.0 um, and has not been measured again on this tile. On that extracted tile the VDD current outside the header fell from 2.4 nA at 5 us to 1.1 nA at 60 us after power-up, and VDDP did not reach its DC level within the run.

| Build of commit 778e137, inputs low, ff, 85 C | VDD current, nA | Header, nA | VDDP, V |
|---|---|---|---|
| 4.8 us | 7.45 | 5.06 | 0.198 |
| 27 us | 6.40 | 5.06 | 0.161 |
| 62 us | 6.17 | 5.07 | 0.146 |
| 87 us | 6.15 | 5.08 | 0.140 |
| 292 us | 6.19 | 5.14 | 0.107 |
| Operating point, VDDP free | 6.23 | 5.19 | 0.075 |

On that build, from 90 us into each state on, the mean current moved by under 1 % in the next 200 us on the extracted tile and by under 1.5 % on the schematic one, while VDDP crept down towards its DC level and the header's current rose with it.

## Figures at ff and 85 C

The figures are those of the leakage run of `signoff run signoff/hub16x8.toml` on this tree, build/signoff/hub16x8/spec/leakage/ff_temp_85 (post.log). The extracted tile has 2,056 transistors and a header of 52 fingers of 5.85 / 0.40 um, 304.2 um.

| Tile | State | VDD current, nA | VDDP, V |
|---|---|---|---|
| Extracted | low | 7.1667 | 0.1852 |
| | high | 7.2175 | 0.2005 |

leakage.off_ua is 0.0072175, against the 1 uA row and the 10 nA aim. The kit's 27 pA/um puts the header's 304.2 um of sg13_hv_pmos at 8.2 nA at the whole supply. The header's own share was not measured on this tile. On the build of commit 778e137, with 251.6 um of header, a 0 V source between VDD and the header's sources and well measured 5.1 nA of 6.15 nA, 83 %, against 6.8 nA from the kit's figure, and the rest was the always-on part. The extracted netlist holds transistors and capacitors only, so the leakage of the n-wells on VDD to the substrate is not in the figure.

## Operating-point check

`python3 benches/leakage_op.py RUN_FOLDER` runs, for each state, an operating point with the run deck's models, temperature, supply and netlist, the inputs at the state's level, and VDDP held at the window's mean by a source on xdut.vddp. VDD feeds only the header and the always-on part, so with VDDP at the window's level the operating point differs from the window only by the current of nodes that are still moving. The check passes when the two agree within 5 %.

| Tile | State | Transient, nA | Operating point, nA | Ratio |
|---|---|---|---|---|
| Extracted | low | 7.1667 | 7.158 | 0.9988 |
| | high | 7.2175 | 7.199 | 0.9975 |

The line is `python3 benches/leakage_op.py build/signoff/hub16x8/spec/leakage/ff_temp_85` on the run folder above, which reported that both states agree. tests/test_leakage_bench.py runs the same check on the schematic.

## Cost

The leakage run of this tile saved 207 time points (run.log). The bench's runstats figures, in the budget notes, are from the build of commit 778e137: 662 Newton iterations, 200 accepted and 1 rejected time points, and 10.8 s and 14.6 s of CPU in two runs of `python3 -m argsizer.runstats`, with other work on the machine both times.
