# Device constants

The sizer predicts delays, settling and leakage from a small set of constants per micron of device width and of wire length. `argsizer characterise` measures the device constants in ngspice on the kit's models and reads the wire capacitance from the kit's Magic extraction rules. Its output, argsizer/data/device_constants.json, is committed and ships with the package.

## Running it

```
build/venv/bin/argsizer characterise --out argsizer/data/device_constants.json
```

The command makes nine ngspice runs per corner, each in its own folder under build/characterise with the kit's .spiceinit and `set num_threads=1`, through spicelib with PDK=ihp-sg13g2 and cornerMOShv.lib. It prints one line per run. The whole set of 27 runs took 22 s on one worker (`--jobs 1`, on a loaded machine) and about 4 s with one worker per core on an 8-core machine.

| Option | Default | Meaning |
|---|---|---|
| `--out FILE` | argsizer/data/device_constants.json | Constants file to write |
| `--corners` | tt,ss,ff | Corners to measure |
| `--devices` | sg13_hv_nmos,sg13_hv_pmos | Devices to write; both are always run, because the chain's load needs both |
| `--jobs N` | one per core | ngspice runs at a time |
| `--work DIR` | build/characterise | Folder for the run folders |
| `--kit` | ihp-sg13g2 | Kit name; any other stops the command |

Any failure stops the command with one line naming the run or file and exit status 2, and nothing is written: a missing kit file or corner section, a garbled extraction rule, an ngspice error, or a run that prints no figure, or a figure of zero or below.

## Corners

| Corner | Model section | VDD | Temperature |
|---|---|---|---|
| tt | mos_tt | 3.30 V | 27 C |
| ss | mos_ss | 2.97 V | 85 C |
| ff | mos_ff | 3.63 V | -40 C |

The off current is measured at 85 C with each corner's process and supply.

## What is measured

Every device is drawn 1 um wide with ng = 1, nmos at L = 0.45 um and pmos at L = 0.40 um, the shortest lengths the project draws. Two tables are the exceptions. The nmos off current by length chooses the write transistor's length from the retention hold. The saturation current by length gives the long devices of the always-on band their drive: the header's gate driver and the release delay.

| Constant | Definition |
|---|---|
| Delay resistance | R·W = t50·W / (ln 2 · C_load) on the third stage of a fan-out-of-four chain, driven by the stage before it. Fall for the nmos, rise for the pmos. C_load = 4 (Cg_n Wn + Cg_p Wp) + Cd_n Wn + Cd_p Wp |
| Step-driven delay resistance | The same, with an ideal 1 ps step in place of the stage before |
| Gate capacitance | Gate charge over a full swing divided by VDD and W, with drain, source and bulk at the source rail |
| Gate capacitance while off | Gate charge from the off rail to \|Vgs\| = threshold, divided by the threshold and W, drain, source and bulk at the source rail |
| Drain capacitance | Drain charge over a full swing divided by VDD and W, device off, the kit's default drain area for one finger |
| Saturation current | \|Id\| / W at \|Vgs\| = \|Vds\| = VDD |
| Linear-region resistance | \|Vds\|·W / \|Id\| at \|Vds\| = 50 mV, \|Vgs\| = VDD |
| Threshold | \|Vgs\| where \|Id\| = 45 nA·W/L at \|Vds\| = 0.1 V |
| Off current | \|Id\| / W at Vgs = 0, \|Vds\| = VDD, 85 C |
| Saturation current by length | The saturation current at nmos L = 0.45 to 4.0 um and pmos L = 0.40 to 2.0 um, in one run per device. The shortest entry is the saturation current above |
| Off current by length (nmos) | The off current at L = 0.45, 0.6, 0.8, 1.0, 1.3, 1.6 and 2.0 um, all in the one leakage run. The 0.45 entry is the off current above |
| Pass level (nmos) | Source voltage where Id = 45 nA·W/L with gate and drain at VDD and bulk at 0 V, from a 1 mV sweep of the source. A stored 1 approaches this level through the write transistor, body effect included |

The chain's unit inverter is Wn = 1 um and Wp = 2 um, and its stages grow by four (1, 4, 16, 64, 256 times the unit). To predict a chain delay you use the same load law as the definition: t50 = ln 2 · (R·W / W) · C_load. The gate-drain Miller charge of a switching stage is not in C_load, so the resistance carries it.

A stage driven by an ideal step is much faster than the same stage inside the chain (design review, finding 10). At tt the step-driven stage gives 0.663 of the in-chain fall delay and 0.688 of the rise (test_a_step_driven_stage_is_faster_than_the_same_stage_in_the_chain). The sizer takes the step-driven resistance for a stage's own RC and the difference for the part of the delay that its input edge adds (sizer notes).

Two more runs per corner put a NAND2 of the same drive as the chain's stage in its place: each nmos twice the inverter's, in series, each pmos as wide as the inverter's, one input from the stage before and the other at VDD. Its t50 per fF of its own load, over the inverter stage's, is the NAND2 factor of that edge. The top input's nmos has its drain on the output, the bottom input's its source on VSS.

## Results

sg13_hv_nmos:

| Constant | tt | ss | ff |
|---|---|---|---|
| Delay resistance, fall (ohm um) | 7496 | 10950 | 5302 |
| Step-driven delay resistance, fall (ohm um) | 4969 | 6639 | 3854 |
| Gate capacitance (fF/um) | 2.320 | 2.191 | 2.455 |
| Gate capacitance while off (fF/um) | 1.314 | 1.311 | 1.322 |
| Drain capacitance (fF/um) | 0.614 | 0.642 | 0.588 |
| Saturation current (uA/um) | 532.7 | 359.8 | 752.8 |
| Linear-region resistance (ohm um) | 1501 | 2077 | 1062 |
| Threshold (V) | 0.570 | 0.592 | 0.546 |
| Off current at 85 C (pA/um) | 5.26 | 0.912 | 32.1 |
| Pass level (V) | 2.371 | 2.039 | 2.711 |

sg13_hv_nmos off current at 85 C by drawn length (pA/um):

| L (um) | tt | ss | ff |
|---|---|---|---|
| 0.45 | 5.26 | 0.912 | 32.1 |
| 0.6 | 1.221 | 0.350 | 4.71 |
| 0.8 | 0.884 | 0.315 | 2.77 |
| 1.0 | 0.864 | 0.333 | 2.50 |
| 1.3 | 0.794 | 0.322 | 2.18 |
| 1.6 | 0.700 | 0.292 | 1.88 |
| 2.0 | 0.618 | 0.262 | 1.63 |

The off current does not always fall with length. At ss the 1.0 um and 1.3 um devices leak 6 % and 2 % more than the 0.8 um one. The excess is in the kit model's drain-to-source current, not in the drain junction. When you choose a length from this table, look it up at every corner rather than assume that a longer device leaks less.

Saturation current by drawn length (uA/um):

| L (um) | nmos tt | nmos ss | nmos ff | pmos tt | pmos ss | pmos ff |
|---|---|---|---|---|---|---|
| 0.40 | | | | 251.3 | 153.5 | 399.8 |
| 0.45 | 532.7 | 359.8 | 752.8 | | | |
| 0.6 | 433.9 | 277.5 | 672.2 | 161.2 | 98.6 | 263.3 |
| 0.8 | 352.7 | 217.3 | 583.1 | 118.5 | 72.9 | 192.8 |
| 1.0 | 300.1 | 180.9 | 515.3 | 93.3 | 57.5 | 151.1 |
| 1.3 | 242.6 | 143.4 | 430.7 | 70.5 | 43.7 | 113.6 |
| 1.6 | 201.1 | 117.7 | 363.4 | 56.6 | 35.1 | 90.9 |
| 2.0 | 163.0 | 94.7 | 298.5 | 44.8 | 27.9 | 71.7 |
| 2.5 | 131.3 | 75.8 | 242.6 | | | |
| 3.0 | 109.7 | 63.2 | 203.7 | | | |
| 4.0 | 82.4 | 47.3 | 153.8 | | | |

The nmos current does not scale as 1/L. At 1.0 um it is 1.25 times the 1/L figure at tt and 1.52 times at ff, so a gate driver sized by 1/L from the 0.45 um entry would be far too weak at ff.

sg13_hv_pmos:

| Constant | tt | ss | ff |
|---|---|---|---|
| Delay resistance, rise (ohm um) | 16971 | 24482 | 11858 |
| Step-driven delay resistance, rise (ohm um) | 11675 | 17130 | 8011 |
| Gate capacitance (fF/um) | 1.804 | 1.704 | 1.911 |
| Gate capacitance while off (fF/um) | 0.964 | 0.954 | 0.977 |
| Drain capacitance (fF/um) | 0.448 | 0.475 | 0.424 |
| Saturation current (uA/um) | 251.3 | 153.5 | 399.8 |
| Linear-region resistance (ohm um) | 4322 | 6780 | 2768 |
| Threshold (V) | 0.580 | 0.580 | 0.576 |
| Off current at 85 C (pA/um) | 7.77 | 1.76 | 41.5 |

The measured chain stage:

| Figure | tt | ss | ff |
|---|---|---|---|
| Fall t50 (ps) | 131.0 | 182.1 | 97.5 |
| Rise t50 (ps) | 148.3 | 203.5 | 109.1 |
| Load per unit stage (fF) | 25.22 | 23.99 | 26.54 |

NAND2 factors, t50 per fF over the inverter stage's:

| Input, edge | tt | ss | ff |
|---|---|---|---|
| top, fall | 0.808 | 0.842 | 0.768 |
| top, rise | 1.122 | 1.104 | 1.144 |
| bottom, fall | 0.761 | 0.806 | 0.724 |
| bottom, rise | 1.254 | 1.243 | 1.269 |

## Wire capacitance

The extract section of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech is read for the nominal variant "()". It declares `units microns`, so defaultareacap is in aF/um², defaultperimeter in aF/um of edge, and defaultsidewall gives a coupling coefficient in aF and an offset in um. Magic's extractor adds cap · run / (separation + offset) for two facing edges, halving the coefficient of a micron-unit file and counting the pair from both sides, so the pair's coupling per um of run is the coefficient over (spacing + offset).

| Quantity | Formula, per um of wire |
|---|---|
| To ground | (defaultareacap · width + 2 · defaultperimeter) / 1000 fF, an isolated wire |
| To one neighbour | defaultsidewall / (spacing + offset) / 1000 fF |

Metal widths and all spacings come from RULES in argsizer/tech.py. The poly width, which tech.py does not hold, is Gat_a from the kit's sg13g2_tech.json.

| Layer | Width (um) | Spacing (um) | To ground (fF/um) | To a neighbour (fF/um) |
|---|---|---|---|---|
| poly | 0.13 | 0.18 | 0.1004 | 0.0747 |
| Metal1 | 0.16 | 0.18 | 0.0848 | 0.2336 |
| Metal2 | 0.20 | 0.21 | 0.0732 | 0.2315 |
| Metal3 | 0.20 | 0.21 | 0.0651 | 0.2284 |

Magic also lets a close neighbour shield part of a wire's fringe to ground. The ground figure leaves that out, so for a wire between two neighbours at drawn spacing it is an upper bound.

The same section gives, for each pair of layers where one crosses the other, defaultoverlap (aF/um² of overlap) and defaultsideoverlap (aF/um of one layer's edge over the other), and the side halo of 8 um beyond which Magic couples no facing edges. These go into the crossings and sidehalo_um entries of the wires section. `python3 -m argsizer.loads` adds them up over the drawn shapes of a net, as Magic counts them, to give the net's wiring capacitance from the geometry before any extraction: the area, fringe, sidewall, overlap and edge terms of argsizer/loads.py. On hub16x8 at the hand sizes its figures came to 1.000 to 1.011 times Magic's extraction for every word line, bit line, pointer clock, window, column clock and two pointer outputs, 61 nets in all (`python3 -m argsizer.loads --words 16 --bits 8 --sizes tests/cases/hand_sizes.json --nets ... --extracted build/signoff/hub16x8/netlists/hub16x8.spice`, on the netlist of `signoff run --only drawn`). The remaining excess is metal over diffusion, which the model counts over the substrate and Magic books to the diffusion's net.

## Tests

`build/venv/bin/python -m pytest -q tests/test_characterise.py` regenerates tt for sg13_hv_nmos and compares it with the committed file. It also checks each failure above, reads the wire rules from tests/cases/ in both variant orders, and compares the constants with hand calculations. The linear-region resistance is held within 10 % of Vds/Id at 0.1 V, and an equal-width chain's t50 within 0.75 to 1.33 of ln 2 · R · C for each edge, a band that a factor of 2 or a swapped edge falls outside. At tt that chain's prediction is 0.826 of the measured fall and 1.189 of the measured rise, because its stages see other input edges than the 1 : 2 chain that defines the constants.

At each corner an operating point with the source at the committed pass level must carry the threshold current within 5 %, and 0.1 V higher a smaller current. The by-length off current must fall with length at every corner. It does not at ss, so that case is a listed xfail.
