write bench: stored levels and write hold on the storage nodes
* EN rises, then writes on edges 1-17.  Writes 1-16 fill words 1-15 and 0, with
* 0x55 on odd and 0xAA on even write numbers, so that every bit flips between
* consecutive writes and words 15 and 0 take both levels.  Write 17 puts 0x55
* into word 1 again, only so that WBL changes at the edge that ends the pulse
* of write 16, and is not judged.  write_post.py samples each storage node as
* its WWL falls through 10 % of VDD and times the first WBL change after the
* same edge, and takes the largest drop of VDDP below VDD from the first
* edge to the last.

* The last .param wins in ngspice 45, also for derived ones, so the row's
* period_ns appended after this deck reaches every time below
.param period_ns=20
.param period={period_ns*1n} en_at=10n
.param first={en_at+3*period}

* Tile under test.  Each Q and READY drives 10 fF, the hub's input and its
* wire.  One run with nothing on Q stopped on a time step too small while the
* Q outputs switched.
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

* Power up from 0 V with EN low, so that no operating point is needed.
* The ramp has a breakpoint every 0.5 ns: one long first step through
* the ramp left some runs of the tile without convergence at 2 ns.
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})

* Raise EN once VDD has settled, and start the accesses three cycles later,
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
Vre RE 0 0

* WE is high for edges 1-17, and D changes 1 ns after each edge
Vwe WE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd}
+ {first+16*period+1n} {vdd} {first+16*period+1.2n} 0)
Vd0 D0 0 pulse(0 {vdd} {first-period+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd1 D1 0 pulse(0 {vdd} {first+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd2 D2 0 pulse(0 {vdd} {first-period+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd3 D3 0 pulse(0 {vdd} {first+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd4 D4 0 pulse(0 {vdd} {first-period+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd5 D5 0 pulse(0 {vdd} {first+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd6 D6 0 pulse(0 {vdd} {first-period+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd7 D7 0 pulse(0 {vdd} {first+1n} 0.2n 0.2n {period-0.2n} {2*period})

* Storage nodes by physical row: words 0, 15, 14, 1, 2, 13, 12, 3, 4, 11,
* 10, 5, 6, 9, 8, 7 from row 0 up
.save v(CLK) v(VDD) v(EN) v(READY) v(xdut.vddp)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5)
+ v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11)
+ v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3)
+ v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7)
+ v(xdut.xcell_0_0.sn) v(xdut.xcell_0_1.sn) v(xdut.xcell_0_2.sn) v(xdut.xcell_0_3.sn)
+ v(xdut.xcell_0_4.sn) v(xdut.xcell_0_5.sn) v(xdut.xcell_0_6.sn) v(xdut.xcell_0_7.sn)
+ v(xdut.xcell_1_0.sn) v(xdut.xcell_1_1.sn) v(xdut.xcell_1_2.sn) v(xdut.xcell_1_3.sn)
+ v(xdut.xcell_1_4.sn) v(xdut.xcell_1_5.sn) v(xdut.xcell_1_6.sn) v(xdut.xcell_1_7.sn)
+ v(xdut.xcell_2_0.sn) v(xdut.xcell_2_1.sn) v(xdut.xcell_2_2.sn) v(xdut.xcell_2_3.sn)
+ v(xdut.xcell_2_4.sn) v(xdut.xcell_2_5.sn) v(xdut.xcell_2_6.sn) v(xdut.xcell_2_7.sn)
+ v(xdut.xcell_3_0.sn) v(xdut.xcell_3_1.sn) v(xdut.xcell_3_2.sn) v(xdut.xcell_3_3.sn)
+ v(xdut.xcell_3_4.sn) v(xdut.xcell_3_5.sn) v(xdut.xcell_3_6.sn) v(xdut.xcell_3_7.sn)
+ v(xdut.xcell_4_0.sn) v(xdut.xcell_4_1.sn) v(xdut.xcell_4_2.sn) v(xdut.xcell_4_3.sn)
+ v(xdut.xcell_4_4.sn) v(xdut.xcell_4_5.sn) v(xdut.xcell_4_6.sn) v(xdut.xcell_4_7.sn)
+ v(xdut.xcell_5_0.sn) v(xdut.xcell_5_1.sn) v(xdut.xcell_5_2.sn) v(xdut.xcell_5_3.sn)
+ v(xdut.xcell_5_4.sn) v(xdut.xcell_5_5.sn) v(xdut.xcell_5_6.sn) v(xdut.xcell_5_7.sn)
+ v(xdut.xcell_6_0.sn) v(xdut.xcell_6_1.sn) v(xdut.xcell_6_2.sn) v(xdut.xcell_6_3.sn)
+ v(xdut.xcell_6_4.sn) v(xdut.xcell_6_5.sn) v(xdut.xcell_6_6.sn) v(xdut.xcell_6_7.sn)
+ v(xdut.xcell_7_0.sn) v(xdut.xcell_7_1.sn) v(xdut.xcell_7_2.sn) v(xdut.xcell_7_3.sn)
+ v(xdut.xcell_7_4.sn) v(xdut.xcell_7_5.sn) v(xdut.xcell_7_6.sn) v(xdut.xcell_7_7.sn)
+ v(xdut.xcell_8_0.sn) v(xdut.xcell_8_1.sn) v(xdut.xcell_8_2.sn) v(xdut.xcell_8_3.sn)
+ v(xdut.xcell_8_4.sn) v(xdut.xcell_8_5.sn) v(xdut.xcell_8_6.sn) v(xdut.xcell_8_7.sn)
+ v(xdut.xcell_9_0.sn) v(xdut.xcell_9_1.sn) v(xdut.xcell_9_2.sn) v(xdut.xcell_9_3.sn)
+ v(xdut.xcell_9_4.sn) v(xdut.xcell_9_5.sn) v(xdut.xcell_9_6.sn) v(xdut.xcell_9_7.sn)
+ v(xdut.xcell_10_0.sn) v(xdut.xcell_10_1.sn) v(xdut.xcell_10_2.sn) v(xdut.xcell_10_3.sn)
+ v(xdut.xcell_10_4.sn) v(xdut.xcell_10_5.sn) v(xdut.xcell_10_6.sn) v(xdut.xcell_10_7.sn)
+ v(xdut.xcell_11_0.sn) v(xdut.xcell_11_1.sn) v(xdut.xcell_11_2.sn) v(xdut.xcell_11_3.sn)
+ v(xdut.xcell_11_4.sn) v(xdut.xcell_11_5.sn) v(xdut.xcell_11_6.sn) v(xdut.xcell_11_7.sn)
+ v(xdut.xcell_12_0.sn) v(xdut.xcell_12_1.sn) v(xdut.xcell_12_2.sn) v(xdut.xcell_12_3.sn)
+ v(xdut.xcell_12_4.sn) v(xdut.xcell_12_5.sn) v(xdut.xcell_12_6.sn) v(xdut.xcell_12_7.sn)
+ v(xdut.xcell_13_0.sn) v(xdut.xcell_13_1.sn) v(xdut.xcell_13_2.sn) v(xdut.xcell_13_3.sn)
+ v(xdut.xcell_13_4.sn) v(xdut.xcell_13_5.sn) v(xdut.xcell_13_6.sn) v(xdut.xcell_13_7.sn)
+ v(xdut.xcell_14_0.sn) v(xdut.xcell_14_1.sn) v(xdut.xcell_14_2.sn) v(xdut.xcell_14_3.sn)
+ v(xdut.xcell_14_4.sn) v(xdut.xcell_14_5.sn) v(xdut.xcell_14_6.sn) v(xdut.xcell_14_7.sn)
+ v(xdut.xcell_15_0.sn) v(xdut.xcell_15_1.sn) v(xdut.xcell_15_2.sn) v(xdut.xcell_15_3.sn)
+ v(xdut.xcell_15_4.sn) v(xdut.xcell_15_5.sn) v(xdut.xcell_15_6.sn) v(xdut.xcell_15_7.sn)

* Stop at edge 18, once WBL has changed after the pulse of write 16
.tran 1n {first+17*period} uic

.control
run

* Write every saved vector, on one time column, into the run folder
set wr_singlescale
set wr_vecnames
wrdata write.txt all
.endc
.end
