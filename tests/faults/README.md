# Planted faults

Each patch here is a deliberate test bug that `signoff run` plants in a copy of the project, as a [[fault]] entry of signoff/hub16x8.toml names it. Its first lines say so. No product file holds a switch for it.

| Fault | Patch | Build | Must fail | Status |
|---|---|---|---|---|
| wl_driver_twentieth | wl_driver_twentieth.patch: the write driver's generator draws one device of a twentieth of the final stage's width per polarity, in netlist and layout | `make hub16x8` with the clean tile's sizes | spec:stored_one | Not caught, a listed miss in signoff/pending (design review, finding 11) |
| read_transistor_open | not written | | spec:pattern | signoff/pending |
| pointer_reset_missing | pointer_reset_missing.patch: flip-flop 0 of the write pointer without its reset devices MR1 and MR2, as a leaf of its own, in netlist and layout | `make hub16x8` with the clean tile's sizes | spec:wake_ready | Caught at tt, ss and ff: ready_ns 1000 against 11.7, 16.3 and 7.9 ns clean (wake notes) |

The Makefile sets PYTHONPATH to the tree it runs in, so that the copy's own patched sources are imported and not those that the venv's editable install points to. Without it the patch was not planted: the copy compiled the clean final stage.
