# Budget

This page records what one sign-off of hub16x8 costs: the devices of the extracted tile, the time of one pattern run and the time of the whole `signoff run`. The plan's Budgets section sets the targets, and design-review finding 6 explains them.

## Devices

The extracted tile of `signoff run signoff/hub16x8.toml` (pex, capacitance only) has 2,472 transistors, 1,406 nmos and 1,066 pmos, and 8,053 capacitors. The count per part comes from the tile netlist, and LVS holds the layout to it.

| Part | Cells | Devices each | Devices |
|---|---|---|---|
| Gain cells | 128 | 3 | 384 |
| Pointer flip-flops | 32 | 20 | 640 |
| Write word-line drivers | 16 | 49, of which 40 in the final stage | 784 |
| Read word-line drivers | 16 | 6 | 96 |
| Pointer heads | 2 | 59 | 118 |
| Column cells | 8 | 52 | 416 |
| Column head | 1 | 34 | 34 |
| Tile | | | 2,472 |

The plan expected 1,300 to 1,500. The 640 fingers of the write drivers' final stages (design review, finding 5) and the column periphery make the difference.

## Pattern run

Each run is one ngspice process on one thread, with KLU from the configuration and the default step tolerances. Before the pattern was cut from 38 edges to 36, one run took 570 to 657 s of wall time at tt and 606 s at ff, while six other runs shared the eight cores. Those runs were of decks copied from a `signoff run` folder, at tt nominal, three mismatch seeds and ff. The plan's budget is 60 s, so a pattern run takes about ten times its budget.

Twice the default relative tolerance and a trtol of 14 took about a quarter off a run. They were tried and dropped: in two sign-off attempts with them, one run each stopped on a time step too small, and a run at ff with gear integration and the same tolerances read one bit wrong.

## Sign-off

One `signoff run` holds 49 simulations: the write bench at three corners and the pattern bench at three corners, at three corners for the 100 MHz row, and in 40 mismatch samples at tt. signoff runs eight of them at once on this machine's eight cores. With runs of about ten minutes each, the simulations alone take about an hour, which is the whole time that `.ci/run` may take. The two-core CI of the plan is out of reach and has not been timed.
