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

The deck integrates by Gear's method with steps of up to 4 us. Under the trapezoidal rule the VDD current of the settled schematic tile alternated between 2.9 and 11.7 nA from one step to the next.

Each window starts 90 us into its state. On the extracted tile the VDD current outside the header fell from 2.4 nA at 5 us to 1.1 nA at 60 us after power-up. VDDP does not reach its DC level within the run:

| Extracted tile, inputs low, ff, 85 C | VDD current, nA | Header, nA | VDDP, V |
|---|---|---|---|
| 4.8 us | 7.45 | 5.06 | 0.198 |
| 27 us | 6.40 | 5.06 | 0.161 |
| 62 us | 6.17 | 5.07 | 0.146 |
| 87 us | 6.15 | 5.08 | 0.140 |
| 292 us | 6.19 | 5.14 | 0.107 |
| Operating point, VDDP free | 6.23 | 5.19 | 0.075 |

From 90 us into each state on, the mean current moved by under 1 % in the next 200 us on the extracted tile and by under 1.5 % on the schematic one, while VDDP crept down towards its DC level and the header's current rose with it.

## Figures at ff and 85 C

The extracted figures come from:

```
signoff run signoff/hub16x8.toml --only drawn
signoff sim signoff/hub16x8.toml leakage --corner ff --at temp=85
```

The schematic figures are the run of tests/test_leakage_bench.py on the sized tile. The header's current was measured in copies of both netlists with a 0 V source between VDD and the sources and well of the 43 header fingers, which left the VDD current unchanged.

| Tile | State | VDD current, nA | Header, nA | Header share | VDDP, V |
|---|---|---|---|---|---|
| Extracted, 2,046 transistors | low | 6.148 | 5.085 | 82.7 % | 0.138 |
| | high | 6.214 | 5.079 | 81.7 % | 0.143 |
| Schematic | low | 7.346 | 6.034 | 82.1 % | 0.311 |
| | high | 7.366 | 5.978 | 81.2 % | 0.330 |

leakage.off_ua is 0.006214 on the extracted tile, against the 1 uA row and the 10 nA aim. The header's 251.6 um of sg13_hv_pmos carry about 5.1 nA, against 6.8 nA from the kit's 27 pA/um at the whole supply. The rest is the always-on part. The extracted netlist holds transistors and capacitors only, so the leakage of the n-wells on VDD to the substrate is not in the figure.

## Operating-point check

`python3 benches/leakage_op.py RUN_FOLDER` runs, for each state, an operating point with the run deck's models, temperature, supply and netlist, the inputs at the state's level, and VDDP held at the window's mean by a source on xdut.vddp. VDD feeds only the header and the always-on part, so with VDDP at the window's level the operating point differs from the window only by the current of nodes that are still moving. The check passes when the two agree within 5 %.

| Tile | State | Transient, nA | Operating point, nA | Ratio |
|---|---|---|---|---|
| Extracted | low | 6.148 | 6.117 | 0.995 |
| | high | 6.214 | 6.180 | 0.995 |
| Schematic | low | 7.346 | 7.334 | 0.998 |
| | high | 7.366 | 7.343 | 0.997 |

The extracted line is `python3 benches/leakage_op.py build/signoff/hub16x8.sim.leakage/spec/leakage/ff_temp_85.0`. tests/test_leakage_bench.py runs the same check on the schematic.

## Cost

The extracted run took 662 Newton iterations and 200 accepted and 1 rejected time points (`python3 -m argsizer.runstats` on its folder, budget notes). Its CPU time was 10.8 s in one run of runstats and 14.6 s in another beside a run of the tests, with other work on the machine both times.
