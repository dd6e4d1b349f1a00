# Wake notes

The wake bench proves row 3, wake_ready, on the extracted hub16x8. It wakes the tile twice through its ports and judges it on READY and the Q ports alone, so it still runs when a layout fault leaves inner nets unlabelled (design review, finding 9). The wake logic itself is described in the Power switch and wake-up section of the architecture.

## Bench

benches/wake.sp has no .ic. VDD ramps from 0 V in 20 steps of 0.5 ns with EN low, so the cold wake starts from unpowered nodes (design review, finding 4). CLK runs from edge 1 at 10 ns, and edge n is at 10 + 20 (n - 1) ns. EN, WE, RE and D change 1 ns after an edge, the input timing that the port table of the column notes asks for. EN carries a breakpoint every 0.5 ns for 30 ns after each rise, because with 1 ns steps through VDDP's rise the write run at ff stopped on a time step too small. Each Q and READY drives 10 fF.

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

The figures are those of the wake runs of `signoff run signoff/hub16x8.toml` on this tree (build/signoff/hub16x8/spec/wake, post.log of each corner). The tile has 2,056 transistors, a header of 52 fingers of 5.85 / 0.40 um and a gate driver of 0.30 / 2.5 um.

| Corner | Cold wake, ns | Second wake, ns | ready_ns | inrush_ma |
|---|---|---|---|---|
| tt | 17.272 | 6.879 | 17.272 | 2.5755 |
| ss | 24.960 | 10.067 | 24.960 | 1.3791 |
| ff | 11.330 | 4.687 | 11.330 | 4.0301 |

Every wake read back its words and showed Q low at every checked edge: 13 edges in the cold wake at tt and ff and 12 at ss, where READY comes after edge 2, and 9 in the second wake. The cold wake read back 0x35, 0xCA and 0x71, the second 0x96 and 0x69. The second wake is shorter. In the study of the inner nets below, on an earlier build, VDDP fell by only 64 mV in the 200 ns with EN low.

### Inner nets at tt

This study was made on the build of commit f7337f8, with a header of 43 fingers and a gate driver of 0.30 / 1.0 um (2,046 transistors), and has not been made again on this tile. A copy of the clean tt run folder of that build's faults check, with v(xdut.vddp), v(xdut.rst), v(xdut.pw0), v(xdut.pr0), v(xdut.clki) and v(xdut.wei) added to its .save line, was run with `ngspice -b run.sp`. It gave the same READY times as that build's wake run, 11.70 and 7.72 ns. Times are from EN crossing half VDD.

| Event, build of commit f7337f8 | Cold wake, ns | Second wake, ns |
|---|---|---|
| VDDP when EN rises | 0.39 V | 3.233 V |
| VDDP crosses half VDD | 4.31 | already up |
| Peak VDD current | 4.96 (5.962 mA, VDDP at 2.34 V) | 0.94 (1.948 mA) |
| PW0 and PR0 cross half VDD | 4.79 and 4.89 | already high, set by the reset while EN was low |
| RST crosses half VDD, falling | 9.65 | 5.85 |
| READY crosses half VDD | 11.70 | 7.72 |

When EN fell after five writes and three reads, PW0 and PR0 were low. The reset set PW0 and PR0 within 4.9 ns, and both stayed above 3.23 V until the second wake, while VDDP fell by 64 mV. The second wake therefore waited only for the release delay. WE rises in the same nanosecond as EN falls, and WEI followed it to 3.37 V for about 1.5 ns, until READY, the clamp's other input, fell 0.75 ns after EN. CLKI fell with it, and the second wake's read-back found the first write in word 1.

## Run cost

The wake runs' cost, six simulations of a sign-off with the three of the pointer_reset_missing fault, is kept with the other benches' in the budget notes (Runs of one sign-off).

## Fault pointer_reset_missing

tests/faults/pointer_reset_missing.patch leaves both reset devices of flip-flop 0 of the write pointer, MR1 on Y1 and MR2 on QB, out of the netlist and the layout. The write pointer takes a leaf of its own, tspc_set_first_reset_missing, of the clean cell's width with every other device in its place. The tile's reset lines no longer land on it, and the read pointer keeps tspc_set_first.

The faults check of the same `signoff run` built and extracted the patched copy (build/signoff/hub16x8/faults/pointer_reset_missing), whose layout and schematic netlists matched in netgen with 2,054 transistors against 2,056, and ran the wake bench on it at tt, ss and ff. It reported pointer_reset_missing caught by spec:wake_ready.

| Corner | Clean ready_ns | Patched ready_ns | Patched cold wake, ns |
|---|---|---|---|
| tt | 17.272 | 1000 | 17.271 |
| ss | 24.960 | 1000 | 24.954 |
| ff | 11.330 | 1000 | 11.329 |

At all three corners the patched cold wake passed with its read-back, so flip-flop 0 powered up at 1. After the writes of the cold wake nothing set it again, and READY was not high by edge 33 of the second wake.
