# Budget

This page records what one sign-off of hub16x8 and hub8x8 costs: the devices of the extracted tile, the work of each bench's run, the time of the whole `.ci/run`, and what the first release will add. The plan's Budgets section sets the targets, and design-review findings 6, 17, 21 and 22 explain them. Four tiles are compared:

| Tile | Commit | What it is |
|---|---|---|
| Tower | 78d97c1 | Twenty-finger final write stages, ungated column clocks, column cells in a tower above the array |
| Lean tower | 69aff33 | One or two devices per driver stage and gated column clocks, in the same tower |
| Band | 294468c | The lean tile with the column cells in a band under the pointer heads (floorplan notes), sized by `argsizer size` |
| Power switch | this landing | The sized band with the always-on band, its header and wake logic, and the periphery on VDDP (power notes) |

## Devices

Each count is of the extracted tile of `signoff run signoff/hub16x8.toml` (pex, capacitance only), and LVS holds the layout to the tile netlist.

| Part | Cells | Tower | Lean tower | Band | Power switch |
|---|---|---|---|---|---|
| Gain cells | 128 | 384 | 384 | 384 | 384 |
| Pointer flip-flops | 32 | 640 | 640 | 640 | 640 |
| Write word-line drivers | 16 | 784 (49 each, 40 in the final stage) | 128 (8 each) | 128 | 128 |
| Read word-line drivers | 16 | 96 | 96 | 96 | 96 |
| Pointer heads | 2 | 118 | 104 | 104 | 108 |
| Column cells | 8 | 416 | 424 (53 each, with the nmos RBL keeper) | 424 | 440 (55 each, with the Q register's clear) |
| Column head | 1 | 30 | 94 (three gates, read register, windows) | 96 | 102 (and the reset buffers and the read register's clear) |
| Always-on band | 1 | | | | 158 (52 header fingers, 106 of wake logic and clamps) |
| Tile | | 2,468 | 1,870 | 1,872 | 2,056 |

The band column counts the hand-set band; the sized one of 294468c had 1,876. The power switch's count is that of the extracted netlist of this landing's `signoff run`, against the budget of 2,075 with the power switch. The header fingers are as wide as the band allows, 5.85 um, so that the header takes as few devices as it can (sizer notes).

## Runs of one sign-off

One `signoff run` of hub16x8 holds 62 simulations: the write bench at tt, ss and ff, the wake bench at tt, ss and ff, the leakage bench once at ff and 85 C, the sizer bench at tt, ss and ff, and the pattern bench at tt, ss and ff, at the same three corners for the 100 MHz row, and in 40 mismatch samples at tt; then the write bench at tt, ss and ff on the copy with the wl_driver_twentieth fault planted and the wake bench at tt, ss and ff on the copy with pointer_reset_missing, each of which also rebuilds and extracts its copy. The idle, pointer, wake_check and droop_check studies are not part of it.

One CI sign-off also runs `signoff run signoff/hub8x8.toml`, which holds six: the pattern and sizer benches at tt, ss and ff, on the decks written for hub8x8's 8 words. A CI sign-off therefore holds 68 simulations.

Each row below is `python3 -m argsizer.runstats` on the tt run folder of the named `signoff run` or `signoff sim`, which runs the deck again with `rusage all`. Device evaluations are transistors times Newton iterations. A profile of the tower's pattern run (perf, 20 s of samples) put about 70 % of its time in the PSP model, so a run's cost follows them. The first three pattern runs were made together on the otherwise idle eight-core machine, so their CPU seconds compare. The band's runs with trtol = 10 and its write run were made alone, one after the other; the run with reltol = 2e-3 as well is ngspice's own `rusage all` on the folder of the `.ci/run` of commit 481179a, with three other runs going, and its line gives only the accepted points. The tower's and lean tower's write and idle runs were made with other runs going; CPU seconds moved by up to 4 % between two such runs of one deck.

| Bench | Runs | Tile | Transistors | Newton iterations | Accepted and rejected time points | Device evaluations, M | CPU s |
|---|---|---|---|---|---|---|---|
| pattern | 46 | Tower | 2,468 | 17,827 | 3,181 and 665 | 44.0 | 467 |
| | | Lean tower | 1,870 | 18,700 | 3,431 and 757 | 35.0 | 393 |
| | | Band | 1,872 | 17,250 | 3,227 and 715 | 32.3 | 361 |
| | | Band, trtol = 10 | 1,872 | 15,516 | 2,886 and 510 | 29.0 | 294 |
| | | Band, trtol = 10, reltol = 2e-3 | 1,872 | 13,095 | 2,392 | 24.5 | 222 |
| write | 3 | Tower | 2,468 | 10,631 | 1,922 and 398 | 26.2 | 201 |
| | | Lean tower | 1,870 | 11,019 | 1,966 and 447 | 20.6 | 203 |
| | | Band | 1,872 | 9,489 | 1,792 and 404 | 17.8 | 210 |
| idle study | 0 | Tower | 2,468 | 6,302 | 1,191 and 247 | 15.6 | 148 |
| | | Lean tower | 1,870 | 4,290 | 987 and 158 | 8.0 | 91 |
| pattern | 46 | Power switch, reltol = 2e-3 | 2,056 | 16,255 | 2,980 and 437 | 33.4 | 223 |
| write | 3 | Power switch | 2,056 | 11,238 | 2,142 and 468 | 23.1 | 140 |
| wake | 6 | Power switch | 2,056 | 15,824 | 3,400 and 575 | 32.5 | 203 |
| pattern, hub8x8 | 3 | hub8x8, sized | 1,250 | 7,556 | 1,399 and 179 | 9.4 | 76 |
| leakage | 1 | Sized, with the always-on band | 2,046 | 662 | 200 and 1 | 1.4 | 11 to 15 |

The leakage row is runstats on the ff folder of `signoff sim signoff/hub16x8.toml leakage --corner ff --at temp=85`, the bench's only run, made twice with other work on the machine. It covers 200 us of a static tile in steps of up to 4 us.

The hub8x8 row is runstats on the tt folder of the `signoff run signoff/hub8x8.toml -j 3` on the tree of commit 4fb23c6. Its 8-word pattern has 20 edges where hub16x8's has 36. The ss and ff folders of the same run took 7,376 and 7,742 Newton iterations and 77 and 98 s of CPU. The three were run one after the other with the test suite and other helpers' runs going.

The power switch's pattern, write and wake rows are runstats on copies of the tt folders of this landing's `signoff run`, one after the other on an otherwise quiet machine. The wake runs in six simulations of a sign-off: three clean and three on the pointer_reset_missing copy.

With the power switch, the pattern run's budget is 30 M device evaluations, wake preamble included. It takes 33.4 M, so the budget is missed by 11 %. About 9 % of the rise from the band comes from the 180 more devices. The rest comes from the pattern bench's tolerances: with trtol = 10 and reltol = 2e-3, the tolerances of the band, the power-switch tile stopped its tt run on a time step too small at 740.7 ns, and it now runs with the default trtol (Step control). With both eased, a helper's earlier build with the always-on band (43 header fingers, before the sizer sized the clamp) took 14,216 iterations, 29.1 M, but that setting is not safe on this tile. The wake preamble adds about 30 ns of quiet time and 60 breakpoints on EN to each run.

The band's pattern run's target was 25 M device evaluations. The band needs 24.5 M with the pattern bench's tolerances of today, 32.3 M with the defaults. Gating removed the idle edges' work, but the pattern has only three idle edges in its 35, and the 1 ns step limit (below) keeps at least one time point a nanosecond in the quiet part of each cycle. The band's shorter lines and smaller coupling took 8 % of the Newton iterations off the lean tower's.

### Step control

The pattern bench now limits its steps to 1 ns, as the write bench did already, and takes a truncation-error tolerance of 10 in place of 7 and a relative tolerance of 2e-3 in place of 1e-3. A solver setting may move no row's figure by 1 % or more. The write bench keeps the defaults: there trtol = 10 alone moved the stored 0 at ff from -0.256 V to -0.508 V and the hold margin at tt by 5 %.

| Band run, pattern bench | Energy, pJ, defaults | trtol = 10 | and reltol = 2e-3 | Bits read wrong, each setting |
|---|---|---|---|---|
| tt (energy row) | 47.958 | 48.032 | 48.278 | 0 |
| ss | 37.740 | 37.838 | 37.891 | 0 |
| ff | 60.326 | 60.387 | 60.969 | 0 |
| 100 MHz at tt, ss, ff | 47.677, 37.616, 60.153 | 47.756, 37.707, 60.121 | 48.027, 37.756, 60.496 | 0 |
| Mismatch samples 15, 18, 24, 32 | | 47.998 to 48.055 | 48.222 to 48.333 | 0 |

With the power switch, the tt pattern run with trtol = 10 and reltol = 2e-3 stopped on a time step too small at 740.7 ns, 0.7 ns after a falling CLK edge, at the same point with and without KLU. These settings were tried on copies of that run's folder, on the tile with the READY latch's stack reordered but before the breakpoints on EN, each with ngspice's `rusage all`:

| Setting | Run | Newton iterations | Time points |
|---|---|---|---|
| trtol = 10, reltol = 2e-3 | stopped at 740.7 ns | | |
| reltol = 2e-3 alone | through | 16,434 | 3,473 |
| trtol = 8, reltol = 2e-3 | through | 16,352 | 3,387 |
| trtol = 10, reltol = 1.5e-3 | through | 16,594 | 3,377 |
| Both, steps of 0.5 ns | through | 16,224 | 3,438 |
| Both, Gear integration | through | | 3,394 saved |

None is cheaper than the others by more than 2 %, so the pattern bench keeps reltol = 2e-3 and the default trtol. Its figures cannot be held against the eased setting, which gives none on this tile.

The write run at ff stopped on a time step too small at 15.3 ns, while VDDP rose behind the header with steps of 1 ns, with the default tolerances and with and without KLU. Breakpoints every 0.5 ns for 30 ns after EN rises carried it through, as the stepped supply ramp does at power-up, and so did a step limit of 0.25 ns. Every deck that raises EN now carries those breakpoints on the EN source.

The tt pattern run had first stopped at 740.7 ns on a node of the READY latch: the stack node between the latch NAND's two nmos, reachable only through the upper device, had drifted to 9.9 V, above any rail, and the step collapsed when SB fell with it there. The latch NAND now has the device that is on in operation at VSS (power notes).

The defaults column is the band's `signoff run`, the trtol column that of the `.ci/run` of commit 481179a, and the last column runs of the same folders with reltol added. Only the energy at tt is a row's figure; it moved by 0.67 % in all, 0.51 % with reltol alone. The mismatch samples are those that had stopped on a time step too small before the step limit. With the clocks gated, and steps of up to 5 ns, the ff run and four mismatch samples stopped on a time step too small at a CLK edge in the read burst, after steps of 1.4 to 3.4 ns (design review, case 10 found while building). Gear integration and a damped trapezoidal rule stopped the ff run at the same edge; the 1 ns limit carried it through. In the `signoff run` of commit 69aff33 and of the band, all 49 runs went through.

These settings were tried before, each on the tower's tt run, four to ten runs at a time. Times under load are not comparable, so the table gives the counts.

| Setting | Newton iterations | Time points | Energy, pJ | Kept |
|---|---|---|---|---|
| Default | 17,827 | 3,846 | 69.70 | yes, in the write bench |
| itl4 = 5 or 20 | 17,827 | 3,846 | | no: every rejection comes from the truncation error, none from Newton |
| vntol = 1e-5, abstol = 1e-11 | 17,477 | 3,858 | 69.66 | no |
| trtol = 10 | 16,536 | 3,373 | 69.79 | not then; now in the pattern bench, on the band, with reltol = 2e-3 |
| Gear integration | 22,510 | 5,300 | | no |
| Smooth (tanh) sources in place of the breakpoints | 17,119 | 3,257 | 70.83 | no |
| chgtol = 3e-14 | 15,335 | 3,002 | 69.94 | no: too little, and the write bench's stored 0 at tt moved by 15 mV |
| chgtol = 1e-13 | 13,151 | 2,221 | 70.18 | no: two runs stopped on a time step too small |

The charge floor of 1e-13 was dropped because, in the `.ci/run` of commit 1268106, mismatch sample 1 stopped on a time step too small at 82 ns, and under it the write bench's stored 0 at ff moved from -0.293 V to -0.067 V, because the storage node holds only about 1 fF. A supply ramp in one step, in place of the 20 steps of 0.5 ns, stopped the tt run on a time step too small at 2.35 ns; the stepped ramp stays.

## Sign-off time

The `signoff run` of the lean tower and of the band were made at the same time on the eight-core machine, each taking about 58 to 62 min, so neither time is the tile's own.

| `.ci/run` on a clean clone, empty HOME | Commit 481179a, pattern bench with trtol = 10 | Commit f7c2f8f, and reltol = 2e-3 | Commit 9332597, the sized tile | Commit 11ef594, both sized tiles, sizer bench and fault |
|---|---|---|---|---|
| Whole run | 2,258 s, 37.6 min | 1,914 s, 31.9 min | 2,361 s, 39.4 min | 1,967 s, 32.8 min |
| Install, tests, build | 46 s, 45 s, 4 s | 41 s, 40 s, 5 s | 37 s, 351 s, 70 s | 38 s, 259 s, 115 s |
| `signoff run` | 2,162 s | 1,827 s | 1,903 s | 1,553 s, both tiles, hub16x8's fault check 122 s of it |
| CPU of its simulations | 265 min, 324 s a run | 214 min, 262 s a run | not recorded | not recorded (61 simulations) |
| Verdict | SIGNOFF OPEN, energy 48.03 pJ | SIGNOFF OPEN, energy 48.28 pJ | SIGNOFF OPEN, energy 49.36 pJ | hub16x8 SIGNOFF OPEN, energy 49.36 pJ; hub8x8 SIGNOFF PASS |

The tests of commit 9332597 take 351 s, of which about 300 s are four runs of the sizer bench deck on the schematic tile (tests/test_sizer_bench.py and tests/test_sizer_spice.py) and one sizing of hub16x8; the build includes the sizer's 60 s. Helpers' builds and short runs shared the machine during its sign-off. Nothing else ran during the `.ci/run` of commit 11ef594, whose tests run the sizer bench's four tile runs at once.

Nothing else ran on the machine during the first; a helper's short builds and tests ran during part of the second. Both ended with every row met that the tower met. The target of 35 min is met by the second. The tower took 68.7 min. Eight runs at a time need seven rounds for 49 runs, and the last round holds one run, so a few minutes of the sign-off wait on a single run.

The `signoff run signoff/hub8x8.toml -j 3` on the tree of commit 4fb23c6 took 117 s: drc, lvs and pex took 10 to 11 s side by side, and the spec check with its three pattern runs 115 s. `.ci/run` signs the configurations off one after the other, so hub8x8 adds about two minutes to it, and its build in `make all` about a minute more (sizing hub8x8 took 40 s).

## First release

The first release adds the rows, faults and tile that signoff/pending lists as not built. Each bench not built yet is estimated from the power-switch tile's runs by its length.

| Item | Runs | Estimate of one run | Basis | CPU s |
|---|---|---|---|---|
| write, stored levels and hold | 3 | 140 s | measured, power switch | 420 |
| pattern, three corners, 40 samples, 100 MHz | 46 | 223 s | measured, power switch | 10,258 |
| read_transistor_open fault, pattern row | 3 | 223 s | the pattern deck | 669 |
| wl_driver_twentieth fault, stored_one row | 3 | 140 s | the write deck | 420 |
| pointer_reset_missing fault, wake row | 3 | 203 s | measured, power switch, the wake deck | 609 |
| wake | 3 | 203 s | measured, power switch | 609 |
| retention and the 1 ms stretch row | 6 | 250 s | one fill, two holds and one read-back, about 38 cycles, and holds stepped at 1 us or more (design review, finding 22) | 1,500 |
| leakage | 1 | 15 s | measured, 11 and 15 s | 15 |
| sizer | 3 | 70 s | the sizer bench deck on the sized tile's schematic at tt took 61 to 72 s of CPU (tests/sizer_harness.py); the extracted tile will take more | 210 |
| hub8x8, pattern | 3 | 84 s | measured, 76, 77 and 98 s at tt, ss and ff | 251 |
| hub8x8, sizer | 3 | 40 s | the sizer bench deck on hub8x8's schematic at tt took 38 s of CPU (`signoff sim`); the extracted tile will take more | 120 |
| Total | 77 | | | 15,081 |

On eight cores, with eight runs at a time, that is about 33 min of simulation, and about 38 min of `.ci/run` with the tests and the builds, within the first release's 50 min if the estimates hold. Runs of eight at a time take longer each than runs alone (324 s against 294 s in the `.ci/run` of commit 481179a), so the margin is smaller than it looks.

A two-core CI does not fit. The same 15,081 CPU seconds on two cores are 126 min of simulation, over twice the 60 min that CI may take, and no lever is known that brings it there without easing a row (design review, findings 6 and 17).

## Energy by kind of cycle

The idle study, `signoff sim signoff/hub16x8.toml idle --corner tt`, powers the tile up, runs idle cycles, writes 0xA5 into word 1 once and reads it back once. Its write and read figures each run from the access's edge over two cycles less one idle cycle, so the Q registers' sample at the edge after the read counts with the read.

| Cycle at tt, pJ | Tower | Lean tower | Band | Power switch |
|---|---|---|---|---|
| Idle | 14.61 | 1.65 | 0.95 | 5.75 |
| Isolated write | 32.31 | 29.53 | 24.84 | 32.51 |
| Isolated read | 38.27 | 34.68 | 29.82 | 39.74 |
| Pattern, per word written and read (energy row) | 69.70 | 54.45 | 47.96 | 62.81 |

The tower's figures come from the study run on commit 78d97c1, the lean tower's from a run on commit 242062e, whose tile equals that of 69aff33, the band's from a run on the hand-set band and the power switch's from a run on this landing's tile. The pattern figures are those of the `signoff run` of each tile; the sized band's was 49.36 pJ.

The parts come from `python3 -m argsizer.energy NETLIST benches/activity_hub16x8.toml`, on the extracted netlist of each tile's `signoff run`, the tower's with the activity table as it stood at commit e1a201d, which adds each switching net's wiring, gate and drain capacitance from the extracted netlist and the device constants, times its swings in the cycle, times VDD squared. The activity table lists the nets that swing in each kind of cycle.

| Part, pJ a cycle | Tower idle | Tower write | Tower read | Band idle | Band write | Band read | Power idle | Power write | Power read |
|---|---|---|---|---|---|---|---|---|---|
| CLK net | | | | | | | 4.38 | 4.38 | 4.38 |
| Clock | 11.54 | 11.54 | 11.54 | 1.42 | 9.00 | 9.10 | 1.94 | 8.84 | 9.54 |
| Pointer | | 6.70 | 6.68 | | 7.40 | 7.38 | | 7.98 | 7.91 |
| Word line | | 4.07 | 2.55 | | 3.17 | 2.53 | | 4.63 | 3.29 |
| Bit lines | | 1.68 | 4.29 | | 1.09 | 2.89 | | 1.01 | 2.92 |
| Registers | 0.64 | 2.76 | 2.94 | | 2.00 | 1.39 | | 2.00 | 2.61 |
| Other | | | | | | | | 1.04 | 1.62 |
| Estimate | 12.18 | 26.75 | 28.00 | 1.42 | 22.66 | 23.28 | 6.32 | 29.88 | 32.27 |
| Measured | 14.61 | 32.31 | 38.27 | 0.95 | 24.84 | 29.82 | 5.75 | 32.51 | 39.74 |

The CLK net is CLK behind its always-on clamp, CLKI with the clamp's NAND, which the bench's CLK source charged before and VDD charges now (design review, finding 21). Other is WEI and REI, the clamped enables, taken as one swing each around an isolated access. The power switch's parts come from the extracted netlist of this landing's `signoff run`.

The estimate leaves out current through devices that are both on while their input moves, and the charge that coupled nets moving the opposite way draw twice, which is why it lands at 0.73 to 0.91 of the measured cycles, apart from the band's idle cycle, of under 1 pJ, which it puts at 1.49 times the measured. Over the pattern it gives 46.2 pJ a word for the band against the measured 48.0, and 63.3 pJ for the power switch against the measured 62.8. The idle cycle of the power switch costs 4.8 pJ more than the band's, about the CLK net's 4.4 pJ: the clamp charges from VDD what the bench's source charged before, and its buffer, sized for CLKI's 336 fF, adds its own drains. Over the pattern's 35 cycles the CLK net is about 9.6 pJ of each word's 62.8 pJ.

The band's write costs 23.9 pJ and its read 28.9 pJ above an idle cycle. Of the 40 pJ row, the clock part of an access (the gate's latch, CKW or CKQ and CKR, CW and CWB, PCHB and the chains) and the pointer clock, about 16 pJ together, are the largest. CLKPW and CLKPR have 283 fF of wiring each and 16 flip-flops of hand-set sizes on them; CKW and CKQ reach both halves of the band. These, and the Q outputs' drivers, are left to the sizer; the energy row stays open in signoff/pending with its figure.
