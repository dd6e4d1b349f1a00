# Gain cell

The gain cell is the three-transistor cell of the Hybrid Josephson CMOS FIFO report (section 5.2), drawn here on sg13_hv_nmos. The write transistor Mw passes WBL to the storage node SN while WWL is high. The storage transistor Ms has its gate on SN and its source on VSS. The read transistor Mr joins the drain of Ms to RBL while RWL is high, so a stored 1 discharges a precharged RBL and a stored 0 leaves it high. A read does not disturb SN.

## Ports

These are the cell's ports. In the tile, WWL and RWL are driven by the word-line drivers (see the pointer notes) and WBL and RBL are still ports of hub16x8.

| Port | Layer in the tile | Function |
|---|---|---|
| WWL | GatPoly, strapped to Metal1 at the write-side row edge | Write word line, gate of Mw |
| RWL | GatPoly, strapped to Metal1 at the read-side row edge | Read word line, gate of Mr |
| WBL | Metal2 | Write bit line |
| RBL | Metal2 | Read bit line |
| VSS | Metal1 rails, joined by Metal2 spines in the row edges | Ground and substrate |

## Sizes

The sizes come from `argsizer size` (sizer notes); the hand-set sizes of the first tiles are kept as a test case in tests/cases/hand_sizes.json.

| Device | W (um) | L (um) | Why |
|---|---|---|---|
| Mw | 0.30 | 1.00 | Long channel for retention (design review, finding 7) |
| Ms | 1.00 | 0.45 | Its gate is most of the storage capacitance |
| Mr | 1.00 | 0.45 | Read current |

## Layout

The cell is 1.89 um wide and 2.94 um high, 5.56 um2 drawn. The storage strip (VSS contact, Ms, Mr, RBL contact) and the write strip (SN contact, Mw, WBL contact) lie side by side. The VSS contact sits on the bottom edge and the WBL contact on the top edge, so rows are mirrored in pairs and share both. WWL and RWL run across the row in poly, and WBL and RBL along the column in Metal2. One thick-oxide region covers the whole array.

Each row ends in a row-edge cell 1.2 um wide on either side. The write side straps WWL to a Metal1 pad, the read side straps RWL. Both tie the substrate under the VSS rail and join the rails with a Metal2 spine. The array with its row edges is 17.52 um by 47.04 um between its abutment edges.

Where Ms and Mr differ in width, the strip steps between them, and the gap between the two gates grows from 0.25 um to 0.30 um so that the step clears both gates. The generator was also built at the six other sets of sizes in tests/cases/layout_*.json and at 8 words by 3 bits, each compiled into build/hub16x8 in turn and run through `signoff run signoff/hub16x8.toml --only drawn`. DRC, LVS and extraction passed for each.

## Study

benches/gaincell.sp drives the extracted array from its ports with ideal sources, which stand in for the periphery. It writes 0x55 into word 0 and 0xAA into word 15 through 10 ns word-line pulses with 0.2 ns edges. Then it reads both words through 10 ns read pulses, with RBL0 and RBL1 clamped at VDD for the read currents and RBL2 and RBL3 precharged and left floating. It is a study, and no spec row is claimed from it. It ran on the array-only tile of commit d814eb9, whose word lines were ports. Since the word-line drivers joined the tile, this deck and benches/rbl_hold.sp are kept as the record of those runs and are no longer benches of signoff/hub16x8.toml. The figures below come from this run:

```
signoff sim signoff/hub16x8.toml gaincell
```

At that time the deck computed the figures in its own control block. It now writes its vectors to gaincell.txt in the run folder, and benches/gaincell_post.py takes the same samples at the same times and prints the figures. Where the deck watches two cells, the post script reports the worse one. The study has not been run since the change. To run it again, on a tile whose hub16x8 has the array's ports, you list the bench with its post script in the sign-off configuration and run the command above:

```
[[bench]]
name = "gaincell"
deck = "benches/gaincell.sp"
post = "python3 benches/gaincell_post.py"
```

You can also run the post script alone on a run folder that holds gaincell.txt, with `SIGNOFF_DIR=FOLDER python3 benches/gaincell_post.py`.

| Figure | tt, 27 C, 3.30 V | ss, 85 C, 2.97 V | ff, -40 C, 3.63 V | Meaning |
|---|---|---|---|---|
| stored_one_v | 2.156 | 1.870 | 2.452 | Lowest SN of a written 1, at 38 ns, once both writes are over |
| stored_zero_v | -0.261 | -0.269 | -0.225 | Highest SN of a written 0, at 38 ns |
| sn_cap_ff | 2.56 | 2.41 | 2.71 | Charge drawn from WBL0 by the write of a 1, over the SN swing |
| read_one_ua | 281.8 | 166.0 | 446.8 | Current into a clamped RBL at the end of the read of a 1 |
| read_zero_na | 1.66 | 2.00 | 1.29 | The same for a 0 |
| read_one_ns | 0.125 | 0.187 | 0.085 | RWL at half VDD to a floating RBL at half VDD, reading a 1 |
| rbl_zero_v | 3.290 | 2.961 | 3.621 | Floating RBL at the end of the read of a 0 |

The study also prints rbl_one_v, the highest floating RBL at the end of the read of a 1, which the table leaves out.

A written 0 ends below VSS because the falling WWL couples into SN through Mw. The read current of a 0 is mostly the X node of the selected cell still charging through Mr.

The bench takes Gear steps of at most 20 ps. With trapezoidal steps of 1 ns the read current of a 0 rang by tens of nA and the stored 0 moved by 12 mV.

### Tests of the post script

tests/test_study_picks.py runs benches/gaincell_post.py on stand-in tables. Each pick is given the worse value in the first cell and then in the second, and the stored 1 and 0 are set just past and just inside the limits of the stored_one and stored_zero rows. A missing gaincell.txt, a missing vector, a garbled line, a run that ends early, a read of a 1 that never falls and a 1 that never rises each stop the script with a one-line message and no figures. The test also runs the deck on a stand-in array of ideal sources, so the table that the deck writes is known to hold every vector that the post script reads.

### Hand checks

The stored 1 is checked against VWWL minus the body-affected threshold. A lone Mw beside the array, with gate and drain at VDD, is swept for the source level where it carries the kit's threshold current (100 nA at W/L = 1/0.45, 13.5 nA at 0.3/1). The bench prints that level as one_estimate_v. It is 2.278 V at tt, 1.986 V at ss and 2.578 V at ff, 0.12 V above the simulated stored 1 at each corner. The difference is the charge that the falling WWL takes back through Mw.

The storage capacitance is checked against the gate of Ms. The model's oxide is 7.43 nm thick, which gives 4.65 fF/um2, so the 1 x 0.45 um gate holds 2.09 fF in inversion. The simulated 2.41 to 2.71 fF adds the overlap capacitances, the Mw junction and the SN wiring.

### Held read of a 0

benches/rbl_hold.sp holds a read of a 0 with the clock stopped. Word 0 holds 0x00 and words 1 to 15 hold 0xFF, so 15 cells leak into each RBL through their off read transistors. RBL is precharged, left floating, and RWL0 stays high for 1 ms. The figures below come from `signoff sim signoff/hub16x8.toml rbl_hold --corner CORNER --at temp=85`, once for each corner.

| Figure | tt, 85 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| rbl_droop_100us_v | 0.680 | 0.123 | 2.328 |
| rbl_half_us | 392 | over 1000 | 57 |

At ff and 85 C a held 0 reads as a 1 after about 57 us, so the column periphery needs an RBL keeper (second review, case 2).

## Run times

On this machine, one `signoff run signoff/hub16x8.toml` took 13.5 s in all: DRC 12 s, LVS 2 s and extraction 2 s, side by side. The study bench took 65 s at tt alone on one thread, and 85 s for the three corners side by side. The held-read bench takes under 20 s for one corner. A whole `.ci/run` on a clean clone took 75 s, most of it installing the Python packages.
