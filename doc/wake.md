# Wake notes

The wake bench proves row 3, wake_ready, on the extracted hub16x8. It wakes the tile twice through its ports and judges it on READY and the Q ports alone, so it still runs when a layout fault leaves inner nets unlabelled (design review, finding 9). The wake logic itself is described in the Power switch and wake-up section of the architecture.

## Bench

benches/wake.sp has no .ic. VDD ramps from 0 V in 20 steps of 0.5 ns with EN low, so the cold wake starts from unpowered nodes (design review, finding 4). CLK runs from edge 1 at 10 ns, and edge n is at 10 + 20 (n - 1) ns. EN, WE, RE and D change 1 ns after an edge, as a registered source drives them. Each Q and READY drives 10 fF.

| Edges | EN | WE | RE | D | Checked |
|---|---|---|---|---|---|
| 1 | Low, rises 1 ns after edge 1 | Low | Low | 0 | |
| 2 to 7 | High | Low | Low | 0 | READY high by edge 7, Q low at each edge after READY |
| 8 to 12 | High | High | Low | 0x35, 0xCA, 0x71, 0x8E, 0x2B | Words 1 to 5 written |
| 13 to 15 | High | Low | High | 0 | Words 1 to 3 read, Q low up to edge 14, 0x35 on Q before edge 15 |
| 16, 17 | High | Low | Low | 0 | 0xCA and 0x71 on Q before edges 16 and 17 |
| 18 to 27 | Low from 1 ns after edge 17 | High | Low | 0x96 | 200 ns with CLK running and WE high |
| 28 to 33 | High from 1 ns after edge 27 | High | Low | 0x96, then 0x69, 0xA5, 0x5A, 0xC3, 0x3C | READY high by edge 33, Q low at each edge after READY |
| 34 | High | High | Low | 0x0F | Last write |
| 35, 36 | High | Low | High | 0 | Words 1 and 2 read, Q low up to edge 36 |
| 37, 38 | High | Low | Low | 0 | The words of the first two writes after READY on Q before edges 37 and 38 |

In the second wake WE is high from before EN rises, so only the clamp on WE keeps the write pointer at word 0 until READY. The first edge that sees READY high writes word 1, and the next one word 2, so the read-back must return the data of those two edges (the enable_until_ready rule of the periphery notes).

benches/wake_post.py times each wake from EN crossing half VDD to READY crossing half VDD. A wake counts as never ready, 1000 ns, when READY is already high as EN rises, is not high by its last allowed edge, falls again before the wake's last Q sample, when Q is not 0 at an edge from READY up to the edge after the first read, or when a word read back is wrong (design review, finding 24). Q is sampled 0.5 ns before each edge, and a bit between 0.2 and 0.8 of VDD counts as wrong. ready_ns is the later of the two wakes. The allowed edges lie 118.9 ns after EN, past the row's 100 ns, so the bench never gives 1000 for a wake that meets the row. Where READY rises less than 1 ns before an edge, the tile may take it at that edge or the next, and the read-back of either is accepted. inrush_ma is the peak VDD current from EN's first rise to edge 2, a study figure that no row judges.

## Figures

Made with `signoff run signoff/hub16x8.toml --only drawn` and then `signoff sim signoff/hub16x8.toml wake -j 3`, with the deck and post script of commit f7337f8. The faults check (Fault pointer_reset_missing, below) ran the same clean corners again and gave the same figures.

| Corner | Cold wake, ns | Second wake, ns | ready_ns | inrush_ma |
|---|---|---|---|---|
| tt | 11.698 | 7.723 | 11.698 | 5.962 |
| ss | 16.332 | 11.955 | 16.332 | 3.871 |
| ff | 7.931 | 5.273 | 7.931 | 9.666 |

Every wake read back its words and showed Q low at every checked edge: 13 edges in the cold wake and 9 in the second. The second wake is shorter because VDDP has not fallen in the 200 ns with EN low. On the schematic at tt (`signoff sim signoff/hub16x8.toml wake --corner tt --schematic`) the wakes take 6.567 and 2.821 ns and the inrush is 2.934 mA, so the extraction lengthens the cold wake by 78 % and doubles the inrush.

### Inner nets at tt

A copy of the clean tt run folder of the faults check below, with v(xdut.vddp), v(xdut.rst), v(xdut.pw0), v(xdut.pr0), v(xdut.clki) and v(xdut.wei) added to its .save line, was run by hand with `ngspice -b run.sp`. It gave the same READY times. Times are from EN crossing half VDD.

| Event | Cold wake, ns | Second wake, ns |
|---|---|---|
| VDDP when EN rises | 0.39 V | 3.233 V |
| VDDP crosses half VDD | 4.31 | already up |
| Peak VDD current | 4.96 (5.962 mA, VDDP at 2.34 V) | 0.94 (1.948 mA) |
| PW0 and PR0 cross half VDD | 4.79 and 4.89 | already high, set by the reset while EN was low |
| RST crosses half VDD, falling | 9.65 | 5.85 |
| READY crosses half VDD | 11.70 | 7.72 |

When EN fell after five writes and three reads, PW0 and PR0 were low. The reset set PW0 and PR0 within 4.9 ns, and both stayed above 3.23 V until the second wake, while VDDP fell by 64 mV. The second wake therefore waits only for the release delay. WE rises in the same nanosecond as EN falls, and WEI followed it to 3.37 V for about 1.5 ns, until READY, the clamp's other input, fell 0.75 ns after EN. CLKI fell with it, and the second wake's read-back found the first write in word 1.

## Run cost

`python3 -m argsizer.runstats build/signoff/hub16x8.sim.wake/spec/wake/tt` gave 2,046 transistors, 14,893 Newton iterations, 2,945 accepted and 603 rejected time points and 186 CPU seconds, 30.5 M device evaluations. Other helpers' runs shared the machine. The deck runs 38 edges, 751 ns, and keeps ngspice's default tolerances, as the write bench does. The three corners took 3 min 26 s side by side.

## Fault pointer_reset_missing

tests/faults/pointer_reset_missing.patch leaves both reset devices of flip-flop 0 of the write pointer, MR1 on Y1 and MR2 on QB, out of the netlist and the layout. The write pointer takes a leaf of its own, tspc_set_first_reset_missing, of the clean cell's width with every other device in its place. The tile's reset lines no longer land on it, and the read pointer keeps tspc_set_first. On a copy of the tree with the patch applied, `make hub16x8` and `signoff run signoff/hub16x8.toml --only drawn` passed DRC, LVS and extraction, with 2,044 transistors against 2,046.

| Corner | Clean ready_ns | Patched ready_ns | Patched cold wake, ns |
|---|---|---|---|
| tt | 11.698 | 1000 | 11.694 |
| ss | 16.332 | 1000 | 16.668 |
| ff | 7.931 | 1000 | 7.873 |

The patched figures come from `signoff run signoff/hub16x8.toml --only faults -j 3`, which reported pointer_reset_missing caught by spec:wake_ready. The tt figure was first made by hand with `signoff sim signoff/hub16x8.toml wake --corner tt` on the patched copy. At all three corners flip-flop 0 powered up at 1, so the cold wake alone passed on the patched tile. After the writes of the cold wake nothing set it again, and READY stayed low through the second wake.
