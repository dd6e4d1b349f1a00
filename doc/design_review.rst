Design review table
===================

This table follows the design review of the architecture, finding by
finding, the three cases of the second review of the plan, the five
findings of the review of the sizer plan, the five findings of the
review of the lean tile and the floorplan and the five findings of the
review of the power switch, retention and energy plan. For each it
gives the case that fails, its severity, the fix, and the test or run that
covers it today. A part that is not built yet is named as such, with its row
in signoff/pending.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The edge that ends a write pulse also changes WBL. A 1 written to word
       15 loses its margin while WWL15 is still high and WBL falls for the 0
       of word 0.
     - high
     - WBL changes only after every WWL is below 10 % of VDDP, with three
       nominal fall times of margin.
     - The write data latch opens only when CK and CK after four inverters
       are both high (column notes). benches/write.sp writes 0x55 and 0xAA
       alternately into words 1 to 15 and 0, so every bit goes 1 then 0 and
       0 then 1 between neighbouring writes, and prints write.hold_margin_ns
       with the stored levels, at tt, ss and ff in ``signoff run`` (rows
       stored_one and stored_zero). tests/test_write_bench.py checks the
       margin's post script: the least margin picked in both orders, a slow
       word-line fall, and a WBL change inside the pulse read as a negative
       margin. The pattern bench's wrap from word 15 to word 0 covers it at
       the ports.
   * - 2
     - A latch clock gate carries the next cycle's enable through the low
       phase, so the last write of a burst and every isolated access are lost.
     - high
     - Word lines are qualified by WE and RE registered at the rising edge;
       the gate's latch clocks the pointers only.
     - tests/test_pointer.py (test_window_uses_the_registered_enable_and_never_the_latch)
       checks in the head's netlist that WIN is gated by ENR and that only
       the pointer clock gate reads the latch. benches/pointer.sp drops WE
       and RE for one cycle each, 1 ns after an edge, and counts word-line
       errors on the extracted tile at tt, ss and ff (pointer notes).
       benches/pattern.sp has an isolated write, an isolated read and bursts
       that end on word 0, with WE, RE and D changing 1 ns after each edge,
       and is judged on the Q ports in ``signoff run`` (rows pattern and
       pattern_mismatch). tests/test_pattern_bench.py replays the deck's
       sources through two ring pointers and checks the words each edge
       writes and reads.
   * - 3
     - EN low for a short time leaves VDDP charged, so the pointers keep stale
       words and READY rises at once.
     - high
     - EN low asserts the pointer reset as an always-on level and clamps CLK,
       WE and RE; reset is released after EN, VDDP and a fixed delay.
     - The always-on part (power notes). The wake bench makes the cold wake,
       the five writes and three reads, EN low for 200 ns with CLK running and
       WE high, and the second wake, in ``signoff run`` at tt, ss and ff
       (row wake_ready).
   * - 4
     - pointer_reset_missing passes whenever flip-flop 0 happens to power up
       at 1, and a .ic of pointer nodes cannot hold over an unpowered well.
     - high
     - READY is a latch set by flip-flop 0 of both pointers after reset;
       the bench makes a cold wake and a re-wake after real shifting.
     - READY is the always-on part's latch. The pointer_reset_missing fault
       (fails spec:wake_ready) is caught in ``signoff run``: the patched
       tile passes its cold wake and never becomes ready on the second
       (wake notes).
   * - 5
     - A twentieth of a logical-effort final word-line stage is narrower than
       any legal device, so wl_driver_twentieth cannot be drawn.
     - high
     - The final write word-line stage is one or two devices per polarity
       of at least 6.0 um in all; the fault replaces it by one device of a
       twentieth of that width. This fix was changed by finding 18. The
       first fix, 20 equal fingers of at least 0.30 um, held 640 of the
       tile's 2,468 devices, and the sign-off simulates every finger.
     - tests/test_pointer.py (test_write_final_stage_keeps_a_legal_twentieth)
       checks that each polarity of the final stage is one or two devices
       of at least 6.0 um in all, and tests/test_compile.py
       (test_write_final_stage_devices_and_width and the cases
       sizes_three_final_fingers.json and sizes_thin_final.json) refuses
       three devices and 5.99 um. LVS in ``signoff run`` holds the layout to
       the netlist. The fault's patch, its clean and patched runs at ss and
       its entry are not written yet. Pending row
       unbuilt:fault:wl_driver_twentieth.
   * - 6
     - On two cores a pattern run of 110 to 140 s puts one sign-off of both
       tiles near 54 minutes of simulation.
     - high
     - The pattern bench is held to 60 s by breakpoint-driven steps, C-only
       extraction and saving only ports.
     - Not met. The budget notes record the devices of each extracted tile,
       the work of each bench's run and the time of ``.ci/run``, each with
       the run that made it. The lean tile with the band floorplan has 1,872
       devices, and its tt pattern run takes 13,095 Newton iterations, 24.5 M
       device evaluations and 222 s of CPU, not 60 s, with the pattern
       bench's tolerances of trtol = 10 and reltol = 2e-3 and a step limit
       of 1 ns. ``.ci/run`` took 31.9 min on eight cores (commit f7c2f8f),
       where the tower's took 59.6 to 68.7 min. About 70 % of a run is
       spent in the PSP model. A two-core CI does not fit and has not been
       timed (finding 17).
   * - 7
     - A stored 0 under a high WBL at ff and 85 C rises, and the plan's 3 fF
       storage node and stored-1-only case were wrong.
     - medium
     - Mw is drawn 1 um long, and the sizer will pick its length from the
       hold, the off current and the drawn storage capacitance.
     - The cell study measures 2.41 to 2.71 fF on SN at three corners. The
       retention bench with both polarities is not built yet; pending row
       hub16x8:spec:retention.
   * - 8
     - One equivalent resistance overpredicts 95 % settling by 1.6 to 1.9
       times where it fits chain delays.
     - medium
     - Chain delays use the 50 % resistance; precharge and bit-line settling
       use a saturation phase and a linear-region tail.
     - tests/test_settling_spice.py holds the law against one hv stage on
       50 fF: it predicts 0.78 to 0.93 of the simulated 95 % settling for
       both edges and every neighbour move, and t95/t50 of 2.29 and 2.60
       against 2.08 and 2.75 simulated, where one RC gives 4.32. The sizer
       sizes the precharge and write-driver widths by this law
       (tests/test_sizer.py, test_settle_width_is_the_least_that_meets_the_budget).
       The sizer bench's precharge and write-settle ratios on the extracted
       hub16x8 are 0.76 to 0.78 and 1.07 to 1.14 at tt, ss and ff (sizer
       notes), judged in ``signoff run``.
   * - 9
     - Under a layout fault only nets labelled in the top cell can be probed,
       so a probe of an inner node voids the run.
     - medium
     - Faults that touch inner nodes change netlist and layout together; the
       pattern bench reads the Q ports only; every port is labelled on metal
       in the top cell.
     - tests/test_tile.py checks that every port of hub16x8 is labelled on
       metal inside the tile, and benches/pattern.sp reads only the Q ports.
       The fault entries are not built yet.

Findings of the sizer review
----------------------------

The sizer plan had a review of its own, with five findings. The sizer and
its bench are built, and ``signoff run`` judges the sizer rows of
hub16x8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Delay constants from a step-driven stage put every chain prediction
       under the proof band, at 0.56 to 0.68 of the delay inside a chain.
     - high
     - Delay resistances are measured on a stage inside a fan-out-of-four
       chain, per edge and corner.
     - tests/test_characterise.py: at tt a step-driven stage gives 0.663
       (fall) and 0.688 (rise) of the chain stage, and an equal-width chain
       is 0.826 and 1.189 of ln 2 R C. The sizer takes both resistances:
       a stage's own RC from the step-driven one, and a weight of its input
       edge that makes a stage of the chain give the chain's delay
       (tests/test_sizer.py,
       test_a_stage_inside_the_characterisation_chain_gives_its_delay).
       tests/test_sizer_spice.py holds both edges of both word-line chains
       of the sized tile, from the CLK port, within 0.67 to 1.5 of ngspice
       at tt. The sizer rows of ``signoff run`` on the extracted hub16x8:
       1.19 to 1.37 for the word lines and 1.20 to 1.22 for the pointer
       clock at tt, ss and ff (sizer notes).
   * - 11
     - The wl_driver_twentieth patch slows the word-line fall 5.8 times, not
       20, and the stored 1 hardly moves.
     - high
     - The sizer predicts the patched fall and stored level; the fault stays
       a listed miss unless a clean and a patched run at ss show a catch.
     - The sizer predicts the fall and the stored 1 with a twentieth of
       the final write stage at each corner (sizer notes); at ss the fall
       is predicted 14 times slower and the word line still under 10 %
       before WBL moves. tests/test_sizer.py checks that the final stage
       keeps its 6.0 um and that the twentieth falls more than five times
       slower. The fault entry is in signoff/hub16x8.toml. A clean and a
       patched ``signoff sim`` of the write bench at ss kept 1.948 and
       1.952 V, with falls of 101 and 299 ps, so the fault escapes, a
       listed miss in signoff/pending (sizer notes).
   * - 12
     - The word-line delay was to start at the low-phase net, which nothing
       sizes and which carries about 62 fF.
     - medium
     - The chain starts at the CLK port, and both edges are named.
     - The sizer's chain starts at the CLK port and counts the window net
       with its 16 NAND inputs and its wire (tests/test_sizer.py,
       test_word_line_chain_by_hand_for_each_edge, and
       tests/test_sizer_spice.py for both edges against ngspice). The
       sizer bench deck measures both edges from the CLK port
       (tests/test_sizer_bench.py), and ``signoff run`` judges its ratios
       in the sizer rows.
   * - 13
     - Bit-line coupling to a neighbour moving the other way stretches
       settling 1.30 to 1.44 times.
     - medium
     - Loads are split into ground and coupling, and the coupling counts
       twice for an opposing neighbour.
     - tests/test_settling_spice.py: without its coupling the law predicts
       0.65 to 0.66 of the settling with an opposing neighbour, outside
       the test's band of 0.75 to 1.33. The sizer splits each bit line's
       wire into ground and coupling to the other bit lines and counts the
       coupling twice (tests/test_sizer.py,
       test_opposite_neighbours_settle_slowest). The sizer bench deck sets
       the neighbours moving the other way (tests/test_sizer_bench.py), and
       its precharge and write-settle ratios are judged in ``signoff run``.
   * - 14
     - Rounding the stage count can make the word line inverting.
     - medium
     - Only counts of the right parity are offered, and N is compared with
       N + 2.
     - tests/test_effort.py: the count just below and just above the
       boundaries of 2 against 4 and 4 against 6 stages, and the review's
       NAND3 case, where log4 rounds to an even count. The sizer counts the
       word-line stages with it; tests/test_sizer.py,
       test_the_write_chain_takes_two_more_stages_only_where_effort_asks,
       gives the write driver its two taper inverters only for a final
       stage ten times wider, and always an even count from the window.

Findings of the review of the lean tile and the floorplan
---------------------------------------------------------

The lean tile (one device per driver stage, gated column clocks) and the
floorplan band had a review of their own, with five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - With the precharge gated only after a read, RBL sits near 0 V after
       power-up, and the first isolated read returns 0xFF.
     - high
     - The precharge window has its own latch clock gate enabled by RE, so
       RBL is precharged in the read's own cycle, after the Q register has
       sampled.
     - tests/test_column_gating.py traces the precharge window's clock back
       to a gate enabled by RE, and refuses a copy of the netlist whose
       gate is enabled by WE. The pattern bench's isolated first read, at
       tt, ss and ff and in 40 mismatch samples of ``signoff run`` (rows
       pattern and pattern_mismatch).
   * - 16
     - Gating removes clock energy only, so a word still costs about 43 pJ
       against the 40 pJ row.
     - high
     - Energy is budgeted per access, with a write cycle and a read cycle
       measured apart and split by part.
     - The idle study measures the idle, write and read cycles, before and
       after, and the budget notes split them by part from the extracted
       net capacitances. The energy row is not met; pending row
       hub16x8:spec:energy gives the figure and the parts left to the
       floorplan and the sizer.
   * - 17
     - The plan's 20 M evaluations per pattern run and a two-core CI under
       120 min had no lever behind them.
     - high
     - The pattern run is budgeted at 25 M evaluations, and a two-core CI
       is recorded as not fitting.
     - The budget notes count transistors, Newton iterations, time points
       and CPU seconds of each bench, before and after, with the projected
       first release on eight and two cores, and the time of ``.ci/run``
       on a clean clone.
   * - 18
     - A 6.0 um finger does not fit across a 5.88 um slot with its end
       caps, and a test that refuses narrower fingers would refuse every
       layout that fits.
     - high
     - The final write stage is one or two devices per polarity of at least
       6.0 um in all.
     - tests/test_pointer.py (test_write_final_stage_keeps_a_legal_twentieth)
       and tests/test_compile.py (test_write_final_stage_devices_and_width).
       The hand sizes draw two devices of 3.0 um per polarity. The patched
       write run at ss comes with the fault entry, not written yet.
   * - 19
     - The floorplan rule kept D and Q of the same bit apart only, so Q0
       beside D1 would still couple as in case 7.
     - medium
     - No D line runs beside any Q line over a long run unless a supply
       track shields it, and the largest coupling over all D and Q pairs is
       reported.
     - ``.ci/run`` runs ``python3 -m argsizer.netcap --dq --limit-ff 5`` on
       the extracted hub16x8 and fails above 5 fF; tests/test_netcap.py holds
       the pick of the largest pair in both orders. In the band floorplan the
       largest coupling over all 64 D and Q pairs is 0.07 fF (floorplan and
       column notes).

Findings of the review of the power switch, retention and energy plan
---------------------------------------------------------------------

The changed parts of the plan (power switch and wake-up, retention, energy,
the faults and the budgets) had a review of their own, with five findings.
The power switch and wake-up are built; retention and the energy levers are
not yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - A held read of a 0 at ff and 85 C with the pmos RBL keeper of one bit
       removed: on the built tile each RBL carries 28 to 35 fF of wiring, so
       RBL reaches half VDD only 120 to 165 us after the read, and a 100 us
       held read passes the faulted tile.
     - high
     - The held read stops CLK for 1 ms in every retention run and counts in
       retention.bit_errors; WBL is low through it.
     - Not built yet: the retention bench. Pending rows hub16x8:spec:retention
       and unbuilt:survivor:rbl_keeper_bit3.
   * - 21
     - The energy row integrates VDD only. Behind the always-on CLK clamp the
       CLK net, which the bench's source charged before, is charged from VDD,
       about 3.5 pJ a cycle, so the row starts near 57 pJ; and the pointer
       clock by group does not fit a budget of 2,000 devices.
     - high
     - The CLK net behind the clamp is its own part of every energy table;
       the device budget is 2,075 with the power switch and 2,200 with the
       pointer clock by group.
     - ``python3 -m argsizer.energy`` gives the CLK net as the part clk net,
       4.4 pJ a cycle at tt (tests/test_netcap.py holds the table). With the
       clamp in place the idle cycle of the idle study costs 5.75 pJ against
       0.95 before, the pattern 62.8 pJ a word, and the extracted tile has
       2,056 devices (budget notes). The energy row stays pending.
   * - 22
     - The first-release budget counted a retention run of about 20 cycles,
       two faults still to come and no wake preamble, so CI would take 53 to
       64 min.
     - medium
     - One fill, two holds and one read-back; three faults counted; the
       wake preamble in the pattern run's budget; CI measured at every
       landing.
     - The budget notes' CI table, at this landing on a clean clone.
   * - 23
     - Decoupling that supplies an edge's charge alone needs about 23 pF. A
       header sized only for 5 % at the peak leaves VDDP 2 to 3.5 % low
       through the precharge tail, which takes the precharge ratio below
       its 0.667 bound.
     - medium
     - The header carries the access current: ``argsizer size`` sizes it for
       the worst edge's current at ss, from the extracted tile's VDD
       current, with VDDP within 1.5 % through the precharge tail.
       Decoupling fills only free room.
     - argsizer/data/supply_current.json, written by ``python3 -m
       argsizer.supply`` from a sizer bench run at ss; the header and droop
       in the sizer notes; the sizer bench's precharge ratio at ss with the
       header in the path in ``signoff run``, 0.82 at ss with 52 of the 58
       fingers the sizer wants, which is all the always-on band holds
       (pending row sizer:header:hub16x8); the predicted drop of a write
       cycle at ss, 72.6 mV, against the write bench's 73.4 mV;
       tests/test_power_spice.py holds that prediction against ngspice.
   * - 24
     - The column head's read register had no reset. After a cold wake
       every RBL is near 0 V, the first edge after the reset release pulses
       CKQ and Q shows 0xFF with no read; at a re-wake the old word returns.
     - medium
     - The wake reset clears the column head's read register and the Q
       registers. The wake bench checks Q at every edge from READY to the
       first read of each wake, and a 1 there or a wrong read-back makes that
       wake count as never ready.
     - benches/wake.sp in ``signoff run`` at tt, ss and ff (row
       wake_ready, 17.3, 25.0 and 11.3 ns), with Q 0 at every checked edge
       and both read-backs right; tests/test_wake_bench.py holds the post
       script's picks and refusals (wake notes).

Cases of the second review
--------------------------

Each case was found by reading the plan. All three hold for the plan as
written. Case 2 was also shown on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The write data register runs from the delayed edge and so samples D
       late. A hub that changes D soon after the edge stores the next word's
       data, and benches that change D at 1 ns hide it.
     - high
     - D is captured at the undelayed CLK edge, and the delayed edge only
       passes the captured value to WBL. Benches change D at a stated hold
       time near zero.
     - Built: the D register takes D at the rising edge of CK, the buffered
       CLK, and the write data latch only passes its output on (column
       notes). The benches still change D 1 ns after the edge, the input
       timing of the column notes; no run changes it at a hold near zero yet.
       Pending row unbuilt:case:write_data_capture.
   * - 2
     - A read of 0 held by a clock stopped low leaves RBL floating. The off
       read transistors of the other 15 words discharge it, and the 0 reads
       as a 1 at the next edge.
     - high
     - The column periphery gets an RBL keeper, and the read sizing counts its
       current. A retention case stops CLK right after reading a 0.
     - benches/rbl_hold.sp on the extracted array: at ff and 85 C, RBL
       reaches half VDD 57 us after the read starts. The keeper is built
       (column notes); the retention case that checks it needs the retention
       bench. Pending row unbuilt:case:rbl_keeper.
   * - 3
     - WE or RE high during wake moves a pointer before the hub sees READY,
       so the hub's first counted word is not word 1, and an edge between
       reset release and the READY latch delays READY by a whole ring.
     - medium
     - WE and RE stay low from before EN rises until the hub has sampled
       READY high. The wake logic clamps both until READY, and the wake bench
       keeps the rule.
     - Built: the always-on part clamps WE and RE until READY (power
       notes). The wake bench's second wake keeps WE high from before EN
       rises and its read-back shows the first write in word 1, in
       ``signoff run`` at tt, ss and ff.

Cases found while building
--------------------------

These cases were found by the project's own runs, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first flip-flop had full keeper inverters on Y1 and Y2, driven
       from QB. At the rising edge they pull the second stage back to the old
       state while D, the previous flip-flop's Q, is already changing. On the
       extracted tile at ss the ring lost its bit at the second edge, and the
       race study failed from 0.6 gate delays of skew at tt.
     - high
     - Y1 is held only high and Y2 only low, the levels whose loss would turn
       on M7 or M8, and both keepers are switched off while CLK is high.
     - benches/pointer.sp at tt, ss and ff and ``make race`` (pointer notes).
   * - 2
     - The column registers shared one CKB from the column head. At ss CKB
       fell more than 1 ns after CK rose, and the Y2 keeper it gates held the
       second stage near 0.9 V, so the first write of 1 after reset stored 0.
     - high
     - Each column register keeps its own clock inverter, as the pointer
       flip-flops do.
     - ``signoff sim`` of the write bench at ss (column notes).
   * - 3
     - The first tile shorted D to Q in every column. Magic merges vias less
       than about 230 nm apart into one contact, and the D and Q vias at the
       top of each column cell stood 220 nm apart on neighbouring tracks.
     - high
     - Vias on neighbouring tracks are staggered along the cell.
     - LVS in ``signoff run``.
   * - 4
     - Runs stopped on a time step too small at the node between the two
       series nmos of one write data latch, a node of a few attofarads: at ff
       in a study, then in the write run at tt and in several mismatch runs
       of the pattern in a ``signoff run``. Without KLU, and with a larger
       gmin or a shunt on every node, the ff run stopped at the same place.
     - high
     - The write data latch is built of transfer gates and has no such node.
       A damped trapezoidal rule (xmu = 0.4) alone had carried the ff study
       past that point, and the sign-off runs used it for a while. It was
       dropped again: with KLU it stopped a pattern run at ff at 47 ns, and
       the same run went through without it, and without KLU.
     - The write and pattern runs in ``signoff run``.
   * - 5
     - A mismatch run of the pattern bench stopped on a time step too small
       at 43 ns, while the Q outputs, with nothing on them, switched for the
       first time. The same sample ran through with 10 fF on each Q, with the
       default step tolerances, and with gear integration, so the cause was
       not pinned down.
     - medium
     - The write and pattern benches load each Q with 10 fF, the hub's input
       and its wire.
     - The 40 mismatch runs and the corner runs of ``signoff run``.

   * - 6
     - Runs stopped on a time step too small with the supply raised in one
       ramp, at 2.35 ns, and with tanh-shaped sources in place of the
       breakpoints, at 38.5 ns. ngspice named node xffw6_qb each time, as
       it did in the earlier failures under relaxed tolerances. That node
       is the first one of the extracted netlist, so the message does not
       locate the cause, which was not pinned down.
     - medium
     - The benches keep the supply ramp of 20 steps and sources with
       breakpoints. With those, and the default tolerances, the tile with a
       short second hold inverter (case 7) stopped its ff pattern run the
       same way at 162 ns, with or without KLU. A dump there held non-numbers
       throughout the solution, so some model evaluation gave a non-number;
       the device was not found. The tile with spaced Metal3 lines alone
       stopped a mismatch run at node xcolumn4_qx1, which lies between two
       pmos of a Q register's first stage and floats while both are off.
     - The write and pattern runs in ``signoff run``; the runs are listed
       in the budget notes.
   * - 7
     - D and Q of each bit rise to the top of the tile on neighbouring
       Metal3 tracks, and D couples 49 fF into Q, whose own wire is 63 fF.
       In the pattern run at tt a rising D lifts Q to 4.66 V and a falling
       one pulls Q to -1.51 V. DD, the D register's input, sits behind an
       inverter of L = 2 um beside DR (7 fF) and the clock lane (5 fF), and
       is lifted about a volt above VDD after the rising edge, when DR
       switches.
     - high
     - Fixed by the floorplan band: D and Q leave each column cell at its
       outer end, on the tracks beside the rails, and the Q track is about a
       micron long, so no D line runs beside a Q line. Two earlier fixes in
       the tower were built and passed drc, lvs and pex, and both were held
       back because their pattern runs stopped on a time step too small
       (case 6). With the Metal3 lines a track apart and a
       short second hold inverter, D coupled 13 fF into Q, a tt run kept Q
       between -0.55 and 3.98 V and DD between -0.21 and 3.49 V, and the ff
       run stopped at 162 ns. With the spaced lines alone, D coupled at
       most 14 fF into Q, and mismatch sample 8 stopped at 163 ns at node
       xcolumn4_qx1, between two pmos of a Q register, in the ``.ci/run``
       of commit 1b84afe.
     - The D-to-Q coupling check of ``.ci/run`` (finding 19). The levels in
       this row come from runs of the pattern deck at tt on the extracted
       tower tiles with the column nodes saved, outside ``signoff run``.
   * - 8
     - With the precharge gated to read cycles, RBL went unprecharged for
       many cycles. Left between the rails by power-up and pushed about by
       WBL coupling, it held the sense inverter half on, and an isolated
       write cycle took 36.8 pJ at tt where it took 29.5 pJ once fixed.
     - high
     - An nmos keeper (0.3/2.0 um, gate SO) beside the pmos one, so that
       the two keepers and the sense inverter latch RBL at a rail.
     - The idle study at tt (budget notes) and the pattern runs of
       ``signoff run``.
   * - 9
     - At ss, the Q register read bit 3 of word 9 as 0. Its clock CKQ
       crossed half VDD 0.49 ns after CLK at tt, 0.32 ns after the read
       gate's lightly loaded CKR, so the precharge started while the
       register was still settling, and its Y nodes stopped half way.
     - high
     - The precharge window waits four inverters, not two, and CKQ and CKW
       have stronger buffers.
     - The pattern run at ss and the 40 mismatch samples of ``signoff
       run``.
   * - 10
     - With the clocks gated, the pattern run at ff and mismatch samples 15,
       18, 24 and 32 stopped on a time step too small at the CLK edges at
       479.9 or 519.9 ns, in the read burst, after steps of 1.4 to 3.4 ns.
       Gear integration and a damped trapezoidal rule (xmu = 0.4) stopped
       the ff run at the same edge.
     - high
     - The pattern bench limits its steps to 1 ns, as the write bench did
       already. The ff run that had stopped then went through.
     - ``signoff run`` of commit 69aff33, 49 of 49 runs, and of the
       floorplan band.
   * - 11
     - WE changing 0.95 ns after the rising edge at ss, 2.97 V and 85 C
       loses the write while the pointer moves.
     - medium
     - Input timing stated, circuit unchanged (column notes).
     - Runs of issue 27, outside ``signoff run``. Pending row
       unbuilt:case:write_data_capture.
