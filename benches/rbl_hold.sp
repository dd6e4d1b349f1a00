rbl hold study: a read of 0 held with the clock stopped
* Word 0 holds 0x00 and words 1 to 15 hold 0xFF, so every unselected cell on
* each RBL leaks through its off read transistor.  RWL0 rises after the
* precharge and stays high, as it does when CLK stops low after a read.

.param tedge=0.2n

* Array under test
Xdut WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 0 hub16x8

* Write ones into words 1 to 15 from 5 ns, then a zero into word 0 from 25 ns
Vones ONES 0 pulse(0 {vdd} 5n {tedge} {tedge} 10n 1)
Vzero WWL0 0 pulse(0 {vdd} 25n {tedge} {tedge} 10n 1)
Vwwl1 WWL1 ONES 0
Vwwl2 WWL2 ONES 0
Vwwl3 WWL3 ONES 0
Vwwl4 WWL4 ONES 0
Vwwl5 WWL5 ONES 0
Vwwl6 WWL6 ONES 0
Vwwl7 WWL7 ONES 0
Vwwl8 WWL8 ONES 0
Vwwl9 WWL9 ONES 0
Vwwl10 WWL10 ONES 0
Vwwl11 WWL11 ONES 0
Vwwl12 WWL12 ONES 0
Vwwl13 WWL13 ONES 0
Vwwl14 WWL14 ONES 0
Vwwl15 WWL15 ONES 0
Vwbl WBL 0 pwl(0 0 1n 0 '1n+tedge' {vdd} 20n {vdd} '20n+tedge' 0)
Vwbl0 WBL0 WBL 0
Vwbl1 WBL1 WBL 0
Vwbl2 WBL2 WBL 0
Vwbl3 WBL3 WBL 0
Vwbl4 WBL4 WBL 0
Vwbl5 WBL5 WBL 0
Vwbl6 WBL6 WBL 0
Vwbl7 WBL7 WBL 0

* Precharge every RBL until 44.5 ns, then select word 0 for the rest of the run
Vpre PRE 0 {vdd}
Vpreon PREON 0 pwl(0 1 44.5n 1 44.6n 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e15
S0 PRE RBL0 PREON 0 precharge
S1 PRE RBL1 PREON 0 precharge
S2 PRE RBL2 PREON 0 precharge
S3 PRE RBL3 PREON 0 precharge
S4 PRE RBL4 PREON 0 precharge
S5 PRE RBL5 PREON 0 precharge
S6 PRE RBL6 PREON 0 precharge
S7 PRE RBL7 PREON 0 precharge
Vrwl0 RWL0 0 pwl(0 0 45n 0 '45n+tedge' {vdd})
Vrwl1 RWL1 0 0
Vrwl2 RWL2 0 0
Vrwl3 RWL3 0 0
Vrwl4 RWL4 0 0
Vrwl5 RWL5 0 0
Vrwl6 RWL6 0 0
Vrwl7 RWL7 0 0
Vrwl8 RWL8 0 0
Vrwl9 RWL9 0 0
Vrwl10 RWL10 0 0
Vrwl11 RWL11 0 0
Vrwl12 RWL12 0 0
Vrwl13 RWL13 0 0
Vrwl14 RWL14 0 0
Vrwl15 RWL15 0 0

.save v(RBL0) v(PRE)

.control
* Hold for 1 ms with steps of up to 1 us
tran 1u 1m

meas tran rbl_start find v(RBL0) at=50n
meas tran rbl_100us find v(RBL0) at=100u
meas tran rbl_1ms find v(RBL0) at=1m
* Print 1000 us for an RBL that stays above half VDD through the run
let half = v(PRE)[0] / 2
let t_half = 1m + 45n
meas tran t_half when v(RBL0)=$&half fall=1
let rbl_start_v = rbl_start
let rbl_100us_v = rbl_100us
let rbl_1ms_v = rbl_1ms
let rbl_droop_100us_v = rbl_start - rbl_100us
let rbl_half_us = (t_half - 45n) * 1e6
echo "rbl_start_v = $&rbl_start_v"
echo "rbl_100us_v = $&rbl_100us_v"
echo "rbl_droop_100us_v = $&rbl_droop_100us_v"
echo "rbl_1ms_v = $&rbl_1ms_v"
echo "rbl_half_us = $&rbl_half_us"
.endc
.end
