Design review table
===================

This table follows the design review of the architecture, finding by
finding, and the three cases of the second review of the plan. For each it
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
     - Not built yet: the write bench (1 then 0, 0 then 1,
       write.hold_margin_ns). Pending rows hub16x8:spec:stored_one and
       stored_zero.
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
       errors on the extracted tile at tt, ss and ff (pointer notes). The
       pattern bench with its isolated write and read is not built yet;
       pending row hub16x8:spec:pattern.
   * - 3
     - EN low for a short time leaves VDDP charged, so the pointers keep stale
       words and READY rises at once.
     - high
     - EN low asserts the pointer reset as an always-on level and clamps CLK,
       WE and RE; reset is released after EN, VDDP and a fixed delay.
     - Not built yet: the wake bench. Pending row hub16x8:spec:wake_ready.
   * - 4
     - pointer_reset_missing passes whenever flip-flop 0 happens to power up
       at 1, and a .ic of pointer nodes cannot hold over an unpowered well.
     - high
     - READY is a latch set by flip-flop 0 of both pointers after reset;
       the bench makes a cold wake and a re-wake after real shifting.
     - Not built yet. Pending row unbuilt:fault:pointer_reset_missing.
   * - 5
     - A twentieth of a logical-effort final word-line stage is narrower than
       any legal device, so wl_driver_twentieth cannot be drawn.
     - high
     - The final write word-line stage is a multiple of 20 equal fingers of at
       least 0.30 um; the fault keeps one finger in twenty.
     - tests/test_pointer.py (test_write_final_stage_is_twenty_fingers_of_legal_width)
       checks 20 fingers of 0.30 um in each device of the write driver's
       final stage, and tests/test_compile.py refuses a sizes file with 19
       fingers. LVS in ``signoff run`` holds the layout to the netlist. The
       fault entry needs the write bench; pending row
       unbuilt:fault:wl_driver_twentieth.
   * - 6
     - On two cores a pattern run of 110 to 140 s puts one sign-off of both
       tiles near 54 minutes of simulation.
     - high
     - The pattern bench is held to 60 s by breakpoint-driven steps, C-only
       extraction and saving only ports.
     - The array's sign-off time is recorded in the gain-cell notes. With
       its pointers and word-line drivers the extracted tile has 2,022
       devices, and the pointer bench (482 ns) took about 5.5 min of CPU time
       per corner (pointer notes, Budget), so the 60 s pattern run is not in
       reach yet. The pattern bench and the two-core CI timing are not built
       yet.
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
     - Not built yet: the sizer, its unit test and the sizer bench. Pending
       rows hub16x8:spec:sizer_*.
   * - 9
     - Under a layout fault only nets labelled in the top cell can be probed,
       so a probe of an inner node voids the run.
     - medium
     - Faults that touch inner nodes change netlist and layout together; the
       pattern bench reads the Q ports only; every port is labelled on metal
       in the top cell.
     - tests/test_tile.py checks that every port of hub16x8 is labelled on
       metal inside the tile. The fault entries are not built yet.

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
     - Not built yet: the column periphery. Pending row
       unbuilt:case:write_data_capture.
   * - 2
     - A read of 0 held by a clock stopped low leaves RBL floating. The off
       read transistors of the other 15 words discharge it, and the 0 reads
       as a 1 at the next edge.
     - high
     - The column periphery gets an RBL keeper, and the read sizing counts its
       current. A retention case stops CLK right after reading a 0.
     - benches/rbl_hold.sp on the extracted array: at ff and 85 C, RBL
       reaches half VDD 57 us after the read starts. The keeper is not built
       yet; pending row unbuilt:case:rbl_keeper.
   * - 3
     - WE or RE high during wake moves a pointer before the hub sees READY,
       so the hub's first counted word is not word 1, and an edge between
       reset release and the READY latch delays READY by a whole ring.
     - medium
     - WE and RE stay low from before EN rises until the hub has sampled
       READY high. The wake logic clamps both until READY, and the wake bench
       keeps the rule.
     - Not built yet: the wake logic. Pending row
       unbuilt:case:enable_until_ready.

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
