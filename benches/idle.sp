idle bench: supply energy of an idle cycle, an isolated write and an isolated read
* EN rises, then CLK runs with WE and RE low but for two accesses.  Edges 3-6
* start the idle cycles that are measured.  Edge 8 samples the write of 0xA5
* into word 1, and edge 12 the read of word 1, whose data the Q register
* samples at edge 13.  No other edge samples WE or RE high, and the run stops
* at edge 16.  An access's energy is that of the cycles of its edge and the
* next one, less one idle cycle.

.param period=20n en_at=10n
.param first={en_at+3*period}
* The control block holds the same times as numbers, at 50 MHz

* Tile under test, with 10 fF on each Q and on READY as in the pattern bench
Xdut CLK WE RE EN D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f
Cready READY 0 10f

* Power up from 0 V with EN low, through a stepped ramp as the pattern bench does
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})

* Raise EN once VDD has settled, and start the clock three cycles later,
* so that the wake has ended.  Rising edge n is at first + (n-1) period.
* EN carries a breakpoint every 0.5 ns for 30 ns after it rises, while VDDP
* rises behind the header: with steps of 1 ns there, the write run at ff
* stopped on a time step too small, as runs did with the supply raised in one step.
Ven EN 0 pwl(0 0 {en_at} 0 {en_at+0.2n} {vdd}
+ {en_at+0.5n} {vdd} {en_at+1n} {vdd} {en_at+1.5n} {vdd} {en_at+2n} {vdd} {en_at+2.5n} {vdd}
+ {en_at+3n} {vdd} {en_at+3.5n} {vdd} {en_at+4n} {vdd} {en_at+4.5n} {vdd} {en_at+5n} {vdd}
+ {en_at+5.5n} {vdd} {en_at+6n} {vdd} {en_at+6.5n} {vdd} {en_at+7n} {vdd} {en_at+7.5n} {vdd}
+ {en_at+8n} {vdd} {en_at+8.5n} {vdd} {en_at+9n} {vdd} {en_at+9.5n} {vdd} {en_at+10n} {vdd}
+ {en_at+10.5n} {vdd} {en_at+11n} {vdd} {en_at+11.5n} {vdd} {en_at+12n} {vdd} {en_at+12.5n} {vdd}
+ {en_at+13n} {vdd} {en_at+13.5n} {vdd} {en_at+14n} {vdd} {en_at+14.5n} {vdd} {en_at+15n} {vdd}
+ {en_at+15.5n} {vdd} {en_at+16n} {vdd} {en_at+16.5n} {vdd} {en_at+17n} {vdd} {en_at+17.5n} {vdd}
+ {en_at+18n} {vdd} {en_at+18.5n} {vdd} {en_at+19n} {vdd} {en_at+19.5n} {vdd} {en_at+20n} {vdd}
+ {en_at+20.5n} {vdd} {en_at+21n} {vdd} {en_at+21.5n} {vdd} {en_at+22n} {vdd} {en_at+22.5n} {vdd}
+ {en_at+23n} {vdd} {en_at+23.5n} {vdd} {en_at+24n} {vdd} {en_at+24.5n} {vdd} {en_at+25n} {vdd}
+ {en_at+25.5n} {vdd} {en_at+26n} {vdd} {en_at+26.5n} {vdd} {en_at+27n} {vdd} {en_at+27.5n} {vdd}
+ {en_at+28n} {vdd} {en_at+28.5n} {vdd} {en_at+29n} {vdd} {en_at+29.5n} {vdd} {en_at+30n} {vdd})
Vclk CLK 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})

* WE is high for edge 8 and RE for edge 12, each from 1 ns after the edge before
Vwe WE 0 pwl(0 0 {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+7*period+1n} {vdd} {first+7*period+1.2n} 0)
Vre RE 0 pwl(0 0 {first+10*period+1n} 0 {first+10*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0)

* D takes 0xA5 with WE and keeps it, as the pattern bench keeps its last word
Vd0 D0 0 pwl(0 0 {first+6*period+1n} 0 {first+6*period+1.2n} {vdd})
Vd1 D1 0 0
Vd2 D2 0 pwl(0 0 {first+6*period+1n} 0 {first+6*period+1.2n} {vdd})
Vd3 D3 0 0
Vd4 D4 0 0
Vd5 D5 0 pwl(0 0 {first+6*period+1n} 0 {first+6*period+1.2n} {vdd})
Vd6 D6 0 0
Vd7 D7 0 pwl(0 0 {first+6*period+1n} 0 {first+6*period+1.2n} {vdd})

* Save the supply, the ports, the word lines and word 1's storage nodes (row 3)
.save v(VDD) i(Vdd) v(CLK) v(WE) v(RE)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5)
+ v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11)
+ v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5)
+ v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11)
+ v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.xcell_3_0.sn) v(xdut.xcell_3_1.sn) v(xdut.xcell_3_2.sn) v(xdut.xcell_3_3.sn)
+ v(xdut.xcell_3_4.sn) v(xdut.xcell_3_5.sn) v(xdut.xcell_3_6.sn) v(xdut.xcell_3_7.sn)
.tran 5n 370n uic

.control
run

* Write every saved vector, on one time column, into the run folder
set wr_singlescale
set wr_vecnames
wrdata idle.txt all

let power = -v(VDD)*i(Vdd)

* Take the idle cycles of edges 3-6, and each edge of the cycle of edge 6
meas tran idle_energy integ power from=109.5n to=189.5n
meas tran rising integ power from=169.5n to=175n
meas tran falling integ power from=179.5n to=185n

* Take the cycles of edges 8-9 for the write and of edges 12-13 for the read
meas tran write_energy integ power from=209.5n to=249.5n
meas tran read_energy integ power from=289.5n to=329.5n

let idle_cycle_pj = idle_energy/4*1e12
let rising_edge_pj = rising*1e12
let falling_edge_pj = falling*1e12
let write_cycle_pj = write_energy*1e12 - idle_cycle_pj
let read_cycle_pj = read_energy*1e12 - idle_cycle_pj
echo "idle_cycle_pj = $&idle_cycle_pj"
echo "rising_edge_pj = $&rising_edge_pj"
echo "falling_edge_pj = $&falling_edge_pj"
echo "write_cycle_pj = $&write_cycle_pj"
echo "read_cycle_pj = $&read_cycle_pj"
.endc
.end
