wake bench: cold wake and re-wake, judged on READY and the Q ports
* No .ic: VDD ramps from 0 V with EN low, so every node starts unpowered.
* EN rises 1 ns after edge 1 (the cold wake), and WE and RE stay low until
* edge 7 has sampled READY.  Writes on edges 8-12 fill words 1-5 and reads
* on edges 13-15 return words 1-3.  EN falls 1 ns after edge 17 and stays
* low for 200 ns with CLK running and WE high, then rises 1 ns after edge
* 27 (the second wake).  WE stays high through edge 34, with new data at
* every edge, so the first write lands in word 1 at the first edge that sees
* READY high, and reads on edges 35 and 36 return words 1 and 2.
* wake_post.py times READY from EN on both wakes, checks Q from READY to the
* first read of each wake and the read-back, and takes the cold wake's peak
* supply current.

.param period=20n first=10n

* Tile under test.  Each Q and READY drives 10 fF, the hub's input and its wire.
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

* Power up from 0 V with EN low, in 20 steps of 0.5 ns as in the other
* benches, since one long first step through the ramp did not converge
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})

* Rising edge n is at first + (n-1) period
Vclk CLK 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})

* EN rises after edge 1, falls after edge 17 and rises again 200 ns later
* EN carries a breakpoint every 0.5 ns for 30 ns after it rises, while VDDP
* rises behind the header: with steps of 1 ns there, the write run at ff
* stopped on a time step too small, as runs did with the supply raised in one step.
Ven EN 0 pwl(0 0
+ {first+1n} 0 {first+1.2n} {vdd}
+ {first+1.2n+0.5n} {vdd} {first+1.2n+1n} {vdd} {first+1.2n+1.5n} {vdd} {first+1.2n+2n} {vdd} {first+1.2n+2.5n} {vdd}
+ {first+1.2n+3n} {vdd} {first+1.2n+3.5n} {vdd} {first+1.2n+4n} {vdd} {first+1.2n+4.5n} {vdd} {first+1.2n+5n} {vdd}
+ {first+1.2n+5.5n} {vdd} {first+1.2n+6n} {vdd} {first+1.2n+6.5n} {vdd} {first+1.2n+7n} {vdd} {first+1.2n+7.5n} {vdd}
+ {first+1.2n+8n} {vdd} {first+1.2n+8.5n} {vdd} {first+1.2n+9n} {vdd} {first+1.2n+9.5n} {vdd} {first+1.2n+10n} {vdd}
+ {first+1.2n+10.5n} {vdd} {first+1.2n+11n} {vdd} {first+1.2n+11.5n} {vdd} {first+1.2n+12n} {vdd} {first+1.2n+12.5n} {vdd}
+ {first+1.2n+13n} {vdd} {first+1.2n+13.5n} {vdd} {first+1.2n+14n} {vdd} {first+1.2n+14.5n} {vdd} {first+1.2n+15n} {vdd}
+ {first+1.2n+15.5n} {vdd} {first+1.2n+16n} {vdd} {first+1.2n+16.5n} {vdd} {first+1.2n+17n} {vdd} {first+1.2n+17.5n} {vdd}
+ {first+1.2n+18n} {vdd} {first+1.2n+18.5n} {vdd} {first+1.2n+19n} {vdd} {first+1.2n+19.5n} {vdd} {first+1.2n+20n} {vdd}
+ {first+1.2n+20.5n} {vdd} {first+1.2n+21n} {vdd} {first+1.2n+21.5n} {vdd} {first+1.2n+22n} {vdd} {first+1.2n+22.5n} {vdd}
+ {first+1.2n+23n} {vdd} {first+1.2n+23.5n} {vdd} {first+1.2n+24n} {vdd} {first+1.2n+24.5n} {vdd} {first+1.2n+25n} {vdd}
+ {first+1.2n+25.5n} {vdd} {first+1.2n+26n} {vdd} {first+1.2n+26.5n} {vdd} {first+1.2n+27n} {vdd} {first+1.2n+27.5n} {vdd}
+ {first+1.2n+28n} {vdd} {first+1.2n+28.5n} {vdd} {first+1.2n+29n} {vdd} {first+1.2n+29.5n} {vdd} {first+1.2n+30n} {vdd}
+ {first+16*period+1n} {vdd} {first+16*period+1.2n} 0
+ {first+26*period+1n} 0 {first+26*period+1.2n} {vdd}
+ {first+26*period+1.2n+0.5n} {vdd} {first+26*period+1.2n+1n} {vdd} {first+26*period+1.2n+1.5n} {vdd} {first+26*period+1.2n+2n} {vdd} {first+26*period+1.2n+2.5n} {vdd}
+ {first+26*period+1.2n+3n} {vdd} {first+26*period+1.2n+3.5n} {vdd} {first+26*period+1.2n+4n} {vdd} {first+26*period+1.2n+4.5n} {vdd} {first+26*period+1.2n+5n} {vdd}
+ {first+26*period+1.2n+5.5n} {vdd} {first+26*period+1.2n+6n} {vdd} {first+26*period+1.2n+6.5n} {vdd} {first+26*period+1.2n+7n} {vdd} {first+26*period+1.2n+7.5n} {vdd}
+ {first+26*period+1.2n+8n} {vdd} {first+26*period+1.2n+8.5n} {vdd} {first+26*period+1.2n+9n} {vdd} {first+26*period+1.2n+9.5n} {vdd} {first+26*period+1.2n+10n} {vdd}
+ {first+26*period+1.2n+10.5n} {vdd} {first+26*period+1.2n+11n} {vdd} {first+26*period+1.2n+11.5n} {vdd} {first+26*period+1.2n+12n} {vdd} {first+26*period+1.2n+12.5n} {vdd}
+ {first+26*period+1.2n+13n} {vdd} {first+26*period+1.2n+13.5n} {vdd} {first+26*period+1.2n+14n} {vdd} {first+26*period+1.2n+14.5n} {vdd} {first+26*period+1.2n+15n} {vdd}
+ {first+26*period+1.2n+15.5n} {vdd} {first+26*period+1.2n+16n} {vdd} {first+26*period+1.2n+16.5n} {vdd} {first+26*period+1.2n+17n} {vdd} {first+26*period+1.2n+17.5n} {vdd}
+ {first+26*period+1.2n+18n} {vdd} {first+26*period+1.2n+18.5n} {vdd} {first+26*period+1.2n+19n} {vdd} {first+26*period+1.2n+19.5n} {vdd} {first+26*period+1.2n+20n} {vdd}
+ {first+26*period+1.2n+20.5n} {vdd} {first+26*period+1.2n+21n} {vdd} {first+26*period+1.2n+21.5n} {vdd} {first+26*period+1.2n+22n} {vdd} {first+26*period+1.2n+22.5n} {vdd}
+ {first+26*period+1.2n+23n} {vdd} {first+26*period+1.2n+23.5n} {vdd} {first+26*period+1.2n+24n} {vdd} {first+26*period+1.2n+24.5n} {vdd} {first+26*period+1.2n+25n} {vdd}
+ {first+26*period+1.2n+25.5n} {vdd} {first+26*period+1.2n+26n} {vdd} {first+26*period+1.2n+26.5n} {vdd} {first+26*period+1.2n+27n} {vdd} {first+26*period+1.2n+27.5n} {vdd}
+ {first+26*period+1.2n+28n} {vdd} {first+26*period+1.2n+28.5n} {vdd} {first+26*period+1.2n+29n} {vdd} {first+26*period+1.2n+29.5n} {vdd} {first+26*period+1.2n+30n} {vdd})

* WE high for edges 8-12 and 18-34, RE for edges 13-15 and 35-36
Vwe WE 0 pwl(0 0
+ {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0
+ {first+16*period+1n} 0 {first+16*period+1.2n} {vdd}
+ {first+33*period+1n} {vdd} {first+33*period+1.2n} 0)
Vre RE 0 pwl(0 0
+ {first+11*period+1n} 0 {first+11*period+1.2n} {vdd}
+ {first+14*period+1n} {vdd} {first+14*period+1.2n} 0
+ {first+33*period+1n} 0 {first+33*period+1.2n} {vdd}
+ {first+35*period+1n} {vdd} {first+35*period+1.2n} 0)

* Data 1 ns after the edge before the one that samples it: 0x35 0xCA 0x71
* 0x8E 0x2B on edges 8-12, 0x96 from edge 18 to 28, then 0x69 0xA5 0x5A
* 0xC3 0x3C 0x0F on edges 29-34
Vd0 D0 0 pwl(0 0
+ {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+7*period+1n} {vdd} {first+7*period+1.2n} 0
+ {first+8*period+1n} 0 {first+8*period+1.2n} {vdd}
+ {first+9*period+1n} {vdd} {first+9*period+1.2n} 0
+ {first+10*period+1n} 0 {first+10*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0
+ {first+27*period+1n} 0 {first+27*period+1.2n} {vdd}
+ {first+29*period+1n} {vdd} {first+29*period+1.2n} 0
+ {first+30*period+1n} 0 {first+30*period+1.2n} {vdd}
+ {first+31*period+1n} {vdd} {first+31*period+1.2n} 0
+ {first+32*period+1n} 0 {first+32*period+1.2n} {vdd}
+ {first+33*period+1n} {vdd} {first+33*period+1.2n} 0)
Vd1 D1 0 pwl(0 0
+ {first+7*period+1n} 0 {first+7*period+1.2n} {vdd}
+ {first+8*period+1n} {vdd} {first+8*period+1.2n} 0
+ {first+9*period+1n} 0 {first+9*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0
+ {first+16*period+1n} 0 {first+16*period+1.2n} {vdd}
+ {first+27*period+1n} {vdd} {first+27*period+1.2n} 0
+ {first+29*period+1n} 0 {first+29*period+1.2n} {vdd}
+ {first+31*period+1n} {vdd} {first+31*period+1.2n} 0
+ {first+32*period+1n} 0 {first+32*period+1.2n} {vdd}
+ {first+33*period+1n} {vdd} {first+33*period+1.2n} 0)
Vd2 D2 0 pwl(0 0
+ {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+7*period+1n} {vdd} {first+7*period+1.2n} 0
+ {first+9*period+1n} 0 {first+9*period+1.2n} {vdd}
+ {first+10*period+1n} {vdd} {first+10*period+1.2n} 0
+ {first+16*period+1n} 0 {first+16*period+1.2n} {vdd}
+ {first+27*period+1n} {vdd} {first+27*period+1.2n} 0
+ {first+28*period+1n} 0 {first+28*period+1.2n} {vdd}
+ {first+29*period+1n} {vdd} {first+29*period+1.2n} 0
+ {first+31*period+1n} 0 {first+31*period+1.2n} {vdd}
+ {first+33*period+1n} {vdd} {first+33*period+1.2n} 0)
Vd3 D3 0 pwl(0 0
+ {first+7*period+1n} 0 {first+7*period+1.2n} {vdd}
+ {first+8*period+1n} {vdd} {first+8*period+1.2n} 0
+ {first+9*period+1n} 0 {first+9*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0
+ {first+27*period+1n} 0 {first+27*period+1.2n} {vdd}
+ {first+28*period+1n} {vdd} {first+28*period+1.2n} 0
+ {first+29*period+1n} 0 {first+29*period+1.2n} {vdd}
+ {first+30*period+1n} {vdd} {first+30*period+1.2n} 0
+ {first+31*period+1n} 0 {first+31*period+1.2n} {vdd}
+ {first+33*period+1n} {vdd} {first+33*period+1.2n} 0)
Vd4 D4 0 pwl(0 0
+ {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+7*period+1n} {vdd} {first+7*period+1.2n} 0
+ {first+8*period+1n} 0 {first+8*period+1.2n} {vdd}
+ {first+9*period+1n} {vdd} {first+9*period+1.2n} 0
+ {first+16*period+1n} 0 {first+16*period+1.2n} {vdd}
+ {first+27*period+1n} {vdd} {first+27*period+1.2n} 0
+ {first+29*period+1n} 0 {first+29*period+1.2n} {vdd}
+ {first+30*period+1n} {vdd} {first+30*period+1.2n} 0
+ {first+31*period+1n} 0 {first+31*period+1.2n} {vdd}
+ {first+32*period+1n} {vdd} {first+32*period+1.2n} 0)
Vd5 D5 0 pwl(0 0
+ {first+6*period+1n} 0 {first+6*period+1.2n} {vdd}
+ {first+7*period+1n} {vdd} {first+7*period+1.2n} 0
+ {first+8*period+1n} 0 {first+8*period+1.2n} {vdd}
+ {first+9*period+1n} {vdd} {first+9*period+1.2n} 0
+ {first+10*period+1n} 0 {first+10*period+1.2n} {vdd}
+ {first+11*period+1n} {vdd} {first+11*period+1.2n} 0
+ {first+27*period+1n} 0 {first+27*period+1.2n} {vdd}
+ {first+29*period+1n} {vdd} {first+29*period+1.2n} 0
+ {first+31*period+1n} 0 {first+31*period+1.2n} {vdd}
+ {first+32*period+1n} {vdd} {first+32*period+1.2n} 0)
Vd6 D6 0 pwl(0 0
+ {first+7*period+1n} 0 {first+7*period+1.2n} {vdd}
+ {first+9*period+1n} {vdd} {first+9*period+1.2n} 0
+ {first+27*period+1n} 0 {first+27*period+1.2n} {vdd}
+ {first+28*period+1n} {vdd} {first+28*period+1.2n} 0
+ {first+29*period+1n} 0 {first+29*period+1.2n} {vdd}
+ {first+31*period+1n} {vdd} {first+31*period+1.2n} 0)
Vd7 D7 0 pwl(0 0
+ {first+7*period+1n} 0 {first+7*period+1.2n} {vdd}
+ {first+8*period+1n} {vdd} {first+8*period+1.2n} 0
+ {first+9*period+1n} 0 {first+9*period+1.2n} {vdd}
+ {first+10*period+1n} {vdd} {first+10*period+1.2n} 0
+ {first+16*period+1n} 0 {first+16*period+1.2n} {vdd}
+ {first+27*period+1n} {vdd} {first+27*period+1.2n} 0
+ {first+28*period+1n} 0 {first+28*period+1.2n} {vdd}
+ {first+29*period+1n} {vdd} {first+29*period+1.2n} 0
+ {first+30*period+1n} 0 {first+30*period+1.2n} {vdd}
+ {first+31*period+1n} {vdd} {first+31*period+1.2n} 0)

* Save the ports and the supply current only, so that a layout fault that
* leaves inner nets unlabelled still runs
.save v(CLK) v(VDD) i(Vdd) v(EN) v(READY) v(WE) v(RE)
+ v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)

* Steps of at most 1 ns, as in the other benches.  Stop 1 ns after edge 38,
* the last Q sample's edge.
.tran 1n {first+37*period+1n} uic

.control
run

* Write every saved vector, on one time column, into the run folder
set wr_singlescale
set wr_vecnames
wrdata wake.txt all
.endc
.end
