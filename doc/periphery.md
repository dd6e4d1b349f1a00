# Periphery rules

The pointers, word-line drivers, column cells, power switch and wake logic of hub16x8 are built (pointer, column and power notes). This page holds the rules that it must keep beyond the plan, each from a case of the second review of the plan. Each rule has a project row in signoff/pending until the part that keeps it is built and its check runs.

| Rule | Part | Check | Pending row |
|---|---|---|---|
| D is captured at the undelayed rising CLK edge. The delayed edge only passes the captured value to WBL. | Write data register | Write and pattern benches change D at a stated hold time near zero | unbuilt:case:write_data_capture |
| Every RBL has a weak keeper that holds a precharged level through a clock stopped low after a read. The read sizing counts the keeper's current. | RBL precharge and read sense | A retention case that stops CLK directly after reading a 0 and then checks Q | unbuilt:case:rbl_keeper |
| WE and RE stay low from before EN rises until the hub has sampled READY high. The wake logic clamps both until READY. | Wake and isolation, port table | The wake bench keeps WE and RE low until READY after the cold wake, and holds WE high from before the second wake's EN, whose read-back finds the first write in word 1 | None: met by the wake bench (wake notes) |

The held read of a 0 was simulated on the extracted array (benches/rbl_hold.sp). At ff and 85 C, with the other 15 words holding 1, a floating RBL reaches half VDD 57 us after the read starts.
