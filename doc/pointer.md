# Pointers and word-line drivers

Each side of hub16x8 has a ring pointer of 16 flip-flops, a word-line driver for every word and a pointer head with the shared logic. The write side sits left of the array and drives WWL, the read side sits right of it, drawn as the mirror image, and drives RWL. The circuit follows the Hybrid Josephson CMOS FIFO report (sections 4.1.2 to 4.3) and the Pointers and Access timing sections of the architecture.

## Ports

The ports of hub16x8 are listed in the column notes. The pointers use CLK, WE and RE through the always-on part's clamps, and its reset RST.

## Circuit

### Flip-flop

The flip-flop is the positive-edge TSPC split-output-latch flip-flop of the report (Figure 4.2). M1 to M3 form the input stage with the split outputs X1 and X2, M4 to M6 the second stage with Y1 and Y2, M7 and M8 the output stage with QB, and M9 and M10 the output inverter that gives Q. Two versions differ in their reset devices, as in the report's Figures 4.4 and 4.5.

| Cell | Reset device on | Q after reset |
|---|---|---|
| tspc_set_first | MR1 (pmos, RSTB) pulls Y1 high, MR2 (nmos, RST) pulls QB low | 1 |
| tspc_clear_first, tspc_clear_second | MR1 (nmos, RST) pulls Y2 low, MR2 (pmos, RSTB) pulls QB high | 0 |

While CLK is low, Y1, Y2 and QB can float. QB has a weak keeper inverter driven from Q. Y1 is held high through KY1P and Y2 low through KY2N, both driven from QB. These are the levels whose loss would turn M7 or M8 on against QB. A drift the other way only turns one of them off, and the QB keeper holds QB then. The two Y keepers conduct only while CLK is low, through KC1P on CLK and KC2N on a local CLKB. A keeper that also conducted while CLK is high fought the second stage at the rising edge, and the ring lost its bit at ss (design review table, cases found while building).

### Ring

Flip-flop 0 resets to 1 and flip-flops 1 to 15 reset to 0, so one reset gives word 0. Rows pair into slots two rows high, and each slot holds two flip-flops side by side. The first flip-flop column holds bits 0 to 7 from the bottom slot up, the second holds bits 15 to 8 from the bottom slot up. So the ring runs up one column and down the other, and its two turns run just outside the top and bottom slots (the report's Figure 4.3 folded into two columns). No wire runs the height of the tile.

In a slot, each flip-flop drives the word-line driver of one of the slot's two rows. This puts the words on the rows in this order, from row 0 up:

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Word | 0 | 15 | 14 | 1 | 2 | 13 | 12 | 3 | 4 | 11 | 10 | 5 | 6 | 9 | 8 | 7 |

Words 0 and 15 lie on neighbouring rows. Both sides use the same order, so a word is written and read on one row.

### Pointer head

One head under each side holds the logic that the whole column shares.

| Part | Function |
|---|---|
| Reset buffers | RSTB and a buffered RSTI from RST, to all 17 flip-flops of the side |
| Enable register | A tspc_clear flip-flop on CLK itself; samples WE (or RE) at the rising edge into ENR |
| Clock gate | A latch transparent while CLK is low holds the enable; CLKP = CLK and latch, through a buffer of one nmos and two pmos devices, clocks the ring |
| Access window | WIN = CLK low and ENR, through its own CLK inverter and a buffer of one nmos and two pmos devices, to the 16 drivers |

The latch of the clock gate already carries the next cycle's enable while CLK is low, so it clocks the ring only. Word lines are qualified by ENR, which holds for the whole cycle (design review, finding 2).

### Word-line drivers

Word line k is P(k) and WIN, where P(k) is the output of flip-flop k. Each driver is a NAND2 and one inverter. The write driver's final inverter is two devices of 3.0 um per polarity, 6.0 um in all, so that a twentieth of it is a legal device (design review, findings 5 and 18); where its sizes name a taper, two inverters stand between the NAND and the final stage. Sizes come from `argsizer size` (sizer notes). The pointers were first built with a write driver of a NAND2, three inverters and a final stage of 20 fingers of 0.30 um; the figures below of the layout and the budget are from that tile.

| Driver | NAND2 n / p (um) | Inverter 1 | Inverter 2 | Final stage n / p |
|---|---|---|---|---|
| Write | 1.0 / 1.0 | 0.6 / 1.2 | 1.5 / 2 x 1.5 | 20 x 0.30 / 20 x 0.30 |
| Read | 1.0 / 1.0 | | | 1.5 / 3.0 |

## Normal operation

1. Hold EN low. The always-on part holds the reset high, so flip-flop 0 of each ring goes to 1 and the others and the enable registers to 0, and keeps WE and RE low inside the tile.
2. Raise EN and wait for READY. The reset falls once VDDP is up, and READY rises once flip-flop 0 of both rings is high (power notes).
3. Raise WE (or RE) before a rising edge. At that edge the enable register takes it, the clock gate passes the edge and the ring advances one word. The first enabled edge selects word 1.
4. While CLK is low after the edge, the selected word line is high. It falls after the next rising edge.

A cycle with the enable low leaves the ring where it is and raises no word line. CLK may stop low after any cycle. After an enabled cycle the selected word line then stays high for the whole stop.

## Layout

All periphery cells are drawn by one strip generator (argsizer/cells/rowcell.py). A cell is two rows high, with VSS on Metal2 at the bottom edge and VDD at the top. NMOS and PMOS sit in strips side by side, each net has one Metal2 track, and Metal1 stubs join each terminal to its track. Lanes free of Metal1 carry the lines that the tiler draws between cells: the pointer clock, the resets, the window, the supply straps and the ring.

| Cell | Width (um) | Height (um) | Devices |
|---|---|---|---|
| tspc_set_first, tspc_clear_first, tspc_clear_second | 33.42 | 5.88 | 20 |
| wwl_first, wwl_second | 49.59, 49.80 | 5.88 | 49 |
| rwl_first, rwl_second | 12.96, 13.17 | 5.88 | 6 |
| head_write, head_read | 117.77, 107.39 | 5.88 | 59 |

The tile is 276.72 um wide: 166.23 um of write side, 17.52 um of array with its row edges and 92.97 um of read side. The slots span the 47.04 um of the array. The heads, a 1.4 um gap for the lower ring turn, the CLK, RST and VDD buses and the WE and RE stubs add 10.2 um below, and the upper ring turn 0.85 um above. The extracted tile has 2,022 devices: 384 in the array, 640 in the flip-flops, 784 in the write drivers (640 of them the final-stage fingers), 96 in the read drivers and 118 in the heads. DRC, LVS and extraction pass in `signoff run`. The generator was also built at the smallest and the largest gain cell of tests/cases (slots of 4.78 and 9.08 um), at 8 x 8 and at 16 x 3, each compiled into build/hub16x8 in turn and run through `signoff run signoff/hub16x8.toml --only drawn`. DRC, LVS and extraction passed for each.

## Pointer bench

The runs on this page were made on the tile before its column periphery was added, when the bit lines were ports, and with a power-up ramp of one 10 ns step. The pointer benches now hold D low and leave Q open, and ramp the supply in 0.5 ns steps; they have not been run again on the whole tile.

benches/pointer.sp runs on the extracted tile. After a reset it gives 20 write-enabled and 20 read-enabled cycles at 50 MHz, with WE and RE each dropped for one cycle 1 ns after an edge (WE at edge 11, RE at edge 16). After every edge it checks both sides. The word line that the count of enabled edges selects must be above 90 % of VDD late in the low phase, and every other word line must stay below 10 % of VDD for the whole cycle, except the one selected before, which is falling. The tile powers up from 0 V, so no operating point is needed; at the time of the figures below its reset was the RST port, held high at power-up, where EN now wakes it three cycles before the first edge. The figures below come from this run, on the extracted netlist of that tile:

```
signoff sim signoff/hub16x8.toml pointer
```

| Figure | tt | ss | ff |
|---|---|---|---|
| Write word-line errors (wwl_errors) | 0 | 0 | 0 |
| Read word-line errors (rwl_errors) | 0 | 0 | 0 |
| CLK rising to pointer clock CLKP, write side (ns) | 0.49 | 0.70 | 0.35 |
| CLK falling to window WIN, write side (ns) | 0.44 | 0.61 | 0.32 |
| CLK falling to WWL rising (ns) | 1.05 | 1.50 | 0.76 |
| CLK rising to WWL falling (ns) | 1.11 | 1.56 | 0.80 |
| WWL rise, 10 to 90 % (ns) | 0.26 | 0.38 | 0.19 |
| WWL fall, 90 to 10 % (ns) | 0.21 | 0.31 | 0.14 |
| CLK falling to RWL rising (ns) | 0.59 | 0.84 | 0.42 |
| CLK rising to RWL falling (ns) | 0.69 | 0.96 | 0.51 |
| RWL rise, 10 to 90 % (ns) | 0.17 | 0.22 | 0.09 |
| RWL fall, 90 to 10 % (ns) | 0.16 | 0.20 | 0.12 |

Delays and slews are taken on word 5, in write cycle 5 and read cycle 6, from the CLK port at 50 % of VDD. The three corners ran at once in 5 min 39 s, 16 min 26 s of CPU time in all, while other runs shared the machine.

### Checks of the figures

The same bench on the schematic netlist at tt (`signoff sim signoff/hub16x8.toml pointer --corner tt --schematic`) gives no errors, 0.59 ns from CLK falling to WWL rising, 0.65 ns to WWL falling, 0.12 ns of WWL rise and 0.11 ns of RWL rise. Every figure keeps its edge and grows with the wiring. The extraction puts 122 fF of wire on the write window WIN, 286 fF on the write pointer clock CLKP and 51 fF on WWL5, whose track runs through the second driver.

By hand, the read word line at tt carries 5.3 fF of extracted wire, 8 read-transistor gates of 1.0 x 0.45 um at 4.65 fF/um2 (17 fF) with about 5 fF of overlap, and about 5 fF of driver drain, 32 fF in all. The 1.5 um final NMOS gives about 0.8 mA of saturation current, so 80 % of 3.3 V falls in about 0.11 ns. The bench measures 0.16 ns; the input ramp and the linear region at the end of the fall make up the difference.

tests/test_pointer_bench.py runs the deck's judgement on a stand-in tile of ideal sources. It checks the delays and slews against the set values, a missed word, a wrong word, a second word high, a glitch just past and just inside the 10 % limit, a selected level just under and just over the 90 % limit, a step during power-up, and a missing word line, which stops the bench.

## Race and hold

### Clock stopped low

benches/pointer_hold.sp runs on the extracted tile at ff and 85 C. After a reset, three write-enabled and two read-enabled cycles and one idle cycle, CLK stays low for 100 us with WE and RE high. A tstep of 1 us sets the step limit, so the stop runs on steps of up to 1 us. Then three enabled cycles must select write words 4, 5 and 6 and read words 3, 4 and 5, and no word line may rise during the stop. The bench also reads the kept levels of two write flip-flops through the stop. Flip-flop 3 holds a 1 (Q, floating Y1) and flip-flop 4 a 0 (floating Y2, QB high). The deck writes these six nodes to pointer_hold.txt, and benches/pointer_hold_post.py, the post script of the bench in signoff/hub16x8.toml, prints the lowest kept high and the highest kept low between the stop and the resume.

```
signoff sim signoff/hub16x8.toml pointer_hold --corner ff --at temp=85
```

| Figure | ff, 85 C |
|---|---|
| Word-line errors through and after the stop (hold_errors) | 0 |
| Lowest kept high level (kept_high_min_v) | 3.627 V |
| Highest kept low level (kept_low_max_v) | 0.016 V |
| Run time, one thread | 2 min 29 s |

An earlier run of the same bench with a 10 ns step limit through the stop took 13 min 1 s and gave the same three figures to four digits. Both runs were made while the deck still picked the kept levels in its control block. The bench has not been run on the tile since the picks moved into the post script.

tests/test_pointer_hold_bench.py runs the deck and its post script on a stand-in tile: a clean hold, a word line high during the stop, a pointer that does not advance after it, and the lowest and highest kept levels picked from nodes in three different orders. tests/test_study_picks.py runs the post script alone on stand-in tables. It places the worst kept high and the worst kept low on each node in all six orders, checks that a level before the stop or after the resume is not counted, and stops with a message on a missing pointer_hold.txt, a missing node, a garbled line or a run that ends before the resume.

### Race

`make race` runs benches/race.sp on the schematic leaf netlists of build/hub16x8 at tt, ss and ff, one run folder per corner in build/race. Ring A is a 16-bit pointer ring of the tile's flip-flops. Register B, 16 cleared flip-flops, takes its first D from ring A's last output, and its clock runs late by a skew from 0 to 1.5 gate delays, as in the race test of the report (section 4.3.1). A race shows as B0 taking the value that A15 gets at the same edge. A gate delay is that of an inverter like the flip-flop's output inverter (0.6 / 1.5 um) with a fan-out of 4, measured in the same run. The bench counts, over 22 edges, each edge where B0 differs from A15 before the edge or B1 from B0 before the edge. The table gives that count at each skew.

| Skew (gate delays) | tt | ss | ff |
|---|---|---|---|
| Gate delay (ps) | 160 | 221 | 117 |
| 0 | 0 | 0 | 0 |
| 0.25 | 0 | 0 | 0 |
| 0.5 | 0 | 0 | 0 |
| 0.75 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 1.25 | 1 | 1 | 1 |
| 1.5 | 1 | 1 | 1 |

The three corners took 54 min 42 s in one `make race`, one after another, on a shared machine. Up to a full gate delay of skew no corner races. From 1.25 gate delays the late register loses the bit that passes ring A's last flip-flop. In the tile the flip-flops of a ring share one pointer-clock line with no buffer between them, so their skew is a small fraction of a gate delay. The first flip-flop, with full keepers on Y1 and Y2, raced from 0.6 gate delays at tt (design review table, cases found while building). In that flip-flop the falling D charges X1 through M1 and turns M4 off before QB has flipped. A longer M1 slows that and widens the window too; it was not taken, since the switched keepers alone clear a full gate delay. The race counting of the deck has no test of its own; the recorded run of that first flip-flop at tt and 100 ps was read edge by edge.

## Budget

The extracted tile has 2,022 devices, where the plan's budget table expected 1,300 to 1,500 for the whole hub16x8. The 640 final-stage fingers of the write drivers make most of the difference. The pointer bench simulates 482 ns and took about 5.5 min of CPU time per corner in the run above, on a shared machine. The plan holds the pattern bench, about 640 ns, to 60 s on one thread (design review, finding 6); at this rate it would take about 7 min, before the column periphery adds its devices. The pointer and hold benches are studies and run outside CI, and `signoff run` in CI still takes under 30 s for drc, lvs and pex of the tile.
