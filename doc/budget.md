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

Each run is one ngspice process on one thread, with KLU from the configuration and the default step tolerances. In the `signoff run` of `.ci/run` on a clean clone of commit 3760320, the 46 runs of the 36-edge pattern took 497 to 634 s each, 593 s on average, and the 3 write runs 372 to 382 s, eight runs at a time on the eight cores. The plan's budget is 60 s, so a pattern run takes about ten times its budget. No run was timed alone on a quiet machine.

Twice the default relative tolerance and a trtol of 14 took about a quarter off a run. They were tried and dropped: in two sign-off attempts with them, one run each stopped on a time step too small, and a run at ff with gear integration and the same tolerances read one bit wrong.

## Sign-off

One `signoff run` holds 49 simulations: the write bench at three corners, the pattern bench at three corners and at three corners for the 100 MHz row, and in 40 mismatch samples at tt. signoff runs eight of them at once. In the run above the simulations took 64.1 min from the first start to the last end, and the whole `.ci/run` took 3,940 s, 65.7 min, against the 60 min it may take. The CI budget is missed, and the two-core CI of the plan is further out of reach; it has not been timed.
