# Budget

This page records what one sign-off of hub16x8 costs: the devices of the extracted tile, the time of one pattern run and the time of the whole `signoff run`. The plan's Budgets section sets the targets, and design-review finding 6 explains them.

## Devices

The extracted tile of `signoff run signoff/hub16x8.toml` (pex, capacitance only) has 2,468 transistors, 1,404 nmos and 1,064 pmos, and 8,029 capacitors. The count per part comes from the tile netlist, and LVS holds the layout to it.

| Part | Cells | Devices each | Devices |
|---|---|---|---|
| Gain cells | 128 | 3 | 384 |
| Pointer flip-flops | 32 | 20 | 640 |
| Write word-line drivers | 16 | 49, of which 40 in the final stage | 784 |
| Read word-line drivers | 16 | 6 | 96 |
| Pointer heads | 2 | 59 | 118 |
| Column cells | 8 | 52 | 416 |
| Column head | 1 | 30 | 30 |
| Tile | | | 2,468 |

The plan expected 1,300 to 1,500. The 640 fingers of the write drivers' final stages (design review, finding 5) and the column periphery make the difference.

## Pattern run

Each run is one ngspice process on one thread, with KLU from the configuration. One run of the pattern deck at tt, alone on the eight-core machine and with `rusage all` appended, took 615 s with the default step tolerances. It ran on the netlist that the `signoff run` of commit 30fb4ab extracted, which is the tile of today. The plan's budget is 60 s, so a run takes about ten times its budget.

| Part of that run | Figure |
|---|---|
| Accepted and rejected time points | 3,181 and 665 |
| Newton iterations | 17,827, or 4.6 a time point |
| Device evaluation (matrix load) | 498 s |
| Factor and solve | 81 s |
| Netlist parsing and subcircuit expansion | 15 s |

A profile of that run (perf, 20 s of samples) puts about 70 % of the time in the evaluation of the PSP model, so the cost goes with the number of transistors times the number of Newton iterations. A chain of six hv inverters alone needs 3.8 iterations a time point, so the tile's 4.6 are not far off the model's own. The time points follow the activity: about 57 after each rising edge and 33 after each falling one, of which about 24 restart the step after a source's breakpoint.

### Step control

These settings were each tried on the same tt run, four to ten runs at a time. Times under load are not comparable, so the table gives the counts.

| Setting | Newton iterations | Time points | Energy, pJ | Kept |
|---|---|---|---|---|
| Default | 17,827 | 3,846 | 69.70 | |
| itl4 = 5 or 20 | 17,827 | 3,846 | | no: every rejection comes from the truncation error, none from Newton |
| vntol = 1e-5, abstol = 1e-11 | 17,477 | 3,858 | 69.66 | no |
| trtol = 10 | 16,536 | 3,373 | 69.79 | no |
| Gear integration | 22,510 | 5,300 | | no |
| Smooth (tanh) sources in place of the breakpoints | 17,119 | 3,257 | 70.83 | no |
| chgtol = 3e-14 | 15,335 | 3,002 | 69.94 | no: too little, and the write bench's stored 0 at tt moved by 15 mV |
| chgtol = 1e-13 | 13,151 | 2,221 | 70.18 | no: two runs stopped on a time step too small |

With chgtol = 1e-13 the pattern deck read the same bits as a default run at every point compared, and its energy and Q edges barely moved. The default runs are those of the `signoff run` of commit 3760320, and the Q edges are the 50 % crossings of every Q transition in the tt run.

| Run | Bit errors, default and 1e-13 | Energy, pJ, default and 1e-13 |
|---|---|---|
| tt | 0 and 0 | 69.70 and 70.18 |
| ss | 0 and 0 | 54.82 and 54.89 |
| ff | 0 and 0 | 87.90 and 88.56 |
| 100 MHz at tt, ss and ff | 0 and 0 at each | not kept in the default run |
| Mismatch sample 5 | 0 and 0 | 69.81 and 70.32 |
| Mismatch sample 23 | 0 and 0 | 69.74 and 70.23 |
| Largest shift of a Q edge at tt | | 34 ps |

It was dropped all the same. In the `.ci/run` of commit 1268106, which carried it, mismatch sample 1 stopped on a time step too small at 82 ns, and that CI was stopped. On a tile with less coupling of D into Q and DD, later held back (design review, case 7 found while building), the same sample ran past that point to 443 ns before the run was ended, but the ff run stopped the same way at 322 ns. The write bench would have suffered too: under this floor its stored 0 at ff moved from -0.293 V to -0.067 V and its hold margin at tt from 1.70 to 1.39 ns, because the storage node holds only about 1 fF.

A supply ramp in one step, in place of the 20 steps of 0.5 ns, would save about 70 time points. With the default tolerances the tt run tried with it stopped on a time step too small at 2.35 ns, while three runs with trtol = 10 went through it at tt, ss and ff. The run with smooth sources stopped the same way at 38.5 ns (design review, case 6 found while building). The stepped ramp stays.

## Sign-off

One `signoff run` holds 49 simulations: the write bench at three corners, the pattern bench at three corners and at three corners for the 100 MHz row, and in 40 mismatch samples at tt. signoff runs eight of them at once, and eight at a time took no longer each than one alone. In the `signoff run` of `.ci/run` on a clean clone of commit 3760320 the 46 pattern runs took 497 to 634 s each, 593 s on average, and the 3 write runs 372 to 382 s. The simulations took 64.1 min from the first start to the last end, and the whole `.ci/run` took 3,940 s, 65.7 min, against the 60 min it may take.

The work itself is 59 min on eight cores. The rest is the last round, in which one or two runs are left and the other cores wait.

The `.ci/run` of commit 91dd42f on a clean clone signed off the same tile with the same figures. There the 46 pattern runs took 475 to 572 s, 526 s on average, the 3 write runs 329 to 343 s, and the simulations 57.7 min. The whole `.ci/run` took 3,574 s, 59.6 min. So the CI lands at its 60 min limit or just over it, as the machine's pace varies by about a tenth. The two-core CI of the plan is out of reach; it has not been timed.
