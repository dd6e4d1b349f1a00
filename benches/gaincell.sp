gain-cell study: write, hold and read through the array ports
* Word 0 gets 0x55 and word 15 gets 0xAA, so bits 0 and 1 of each word
* hold a 1 and a 0.  Sources stand in for the periphery; this is a study.

.param tedge=0.2n tpulse=10n

* Take Gear steps of at most 20 ps: trapezoidal steps ring on the word-line
* edges and bury the read current of a 0 under tens of nA of noise
.option method=gear

* Array under test
Xdut WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 0 hub16x8

* Write word lines: word 0 from 5 ns, word 15 from 25 ns
Vwwl0 WWL0 0 pulse(0 {vdd} 5n {tedge} {tedge} {tpulse} 1u)
Vwwl15 WWL15 0 pulse(0 {vdd} 25n {tedge} {tedge} {tpulse} 1u)
Vwwl1 WWL1 0 0
Vwwl2 WWL2 0 0
Vwwl3 WWL3 0 0
Vwwl4 WWL4 0 0
Vwwl5 WWL5 0 0
Vwwl6 WWL6 0 0
Vwwl7 WWL7 0 0
Vwwl8 WWL8 0 0
Vwwl9 WWL9 0 0
Vwwl10 WWL10 0 0
Vwwl11 WWL11 0 0
Vwwl12 WWL12 0 0
Vwwl13 WWL13 0 0
Vwwl14 WWL14 0 0

* Write bit lines: 0x55 from 1 ns for word 0, 0xAA from 20 ns for word 15
Vwbl0 WBL0 0 pwl(0 0 1n 0 '1n+tedge' {vdd} 20n {vdd} '20n+tedge' 0)
Vwbl1 WBL1 0 pwl(0 0 20n 0 '20n+tedge' {vdd})
Vwbl2 WBL2 0 pwl(0 0 1n 0 '1n+tedge' {vdd} 20n {vdd} '20n+tedge' 0)
Vwbl3 WBL3 0 pwl(0 0 20n 0 '20n+tedge' {vdd})
Vwbl4 WBL4 0 pwl(0 0 1n 0 '1n+tedge' {vdd} 20n {vdd} '20n+tedge' 0)
Vwbl5 WBL5 0 pwl(0 0 20n 0 '20n+tedge' {vdd})
Vwbl6 WBL6 0 pwl(0 0 1n 0 '1n+tedge' {vdd} 20n {vdd} '20n+tedge' 0)
Vwbl7 WBL7 0 pwl(0 0 20n 0 '20n+tedge' {vdd})

* Read word lines: word 0 from 45 ns, word 15 from 60 ns
Vrwl0 RWL0 0 pulse(0 {vdd} 45n {tedge} {tedge} {tpulse} 1u)
Vrwl15 RWL15 0 pulse(0 {vdd} 60n {tedge} {tedge} {tpulse} 1u)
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

* Read bit lines 0 and 1 clamped at VDD, for the read currents
Vrbl0 RBL0 0 {vdd}
Vrbl1 RBL1 0 {vdd}

* Read bit lines 2 and 3 precharged to VDD, then left floating through each read
Vpre PRE 0 {vdd}
Vpreon PREON 0 pwl(0 1 44.5n 1 44.6n 0 57n 0 57.1n 1 59.5n 1 59.6n 0 72n 0 72.1n 1)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e12
S2 PRE RBL2 PREON 0 precharge
S3 PRE RBL3 PREON 0 precharge
Vrbl4 RBL4 0 {vdd}
Vrbl5 RBL5 0 {vdd}
Vrbl6 RBL6 0 {vdd}
Vrbl7 RBL7 0 {vdd}

* Lone write transistor beside the array, for the hand estimate of a stored 1
Vref_gate REFG 0 {vdd}
Vref_source REFS 0 0
Xref REFG REFG REFS 0 sg13_hv_nmos w=0.3u l=1u ng=1

* Integrate the WBL0 source current: v(QWBL) is the charge it delivered
Fwbl 0 QWBL Vwbl0 1
Cwbl QWBL 0 1

.save v(xdut.xcell_0_0.sn) v(xdut.xcell_0_1.sn) v(xdut.xcell_15_0.sn) v(xdut.xcell_15_1.sn)
.save v(PRE) v(RWL0) v(RWL15) v(RBL2) v(RBL3) v(QWBL) i(vrbl0) i(vrbl1) i(vref_source)

.control
* Estimate a stored 1 as VWWL minus the body-affected threshold: the source
* level where the lone Mw carries the kit's threshold current of 100 nA at
* W/L = 1/0.45, which is 13.5 nA at 0.3/1
dc Vref_source 1.0 3.0 5m
let reference = abs(i(vref_source))
meas dc one_found when reference=13.5e-9 fall=1
let one_estimate_v = one_found
echo "one_estimate_v = $&one_estimate_v"

tran 0.02n 75n

* Write every saved vector, on one time column, into the run folder.
* benches/gaincell_post.py samples it and picks the worst of each kind.
set wr_singlescale
set wr_vecnames
wrdata gaincell.txt all
.endc
.end
