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

RUN_TIME_TEXT

## Sign-off

SIGNOFF_TIME_TEXT
