droop check: VDDP's lowest level below VDD over six writes
* A study that holds the sizer's droop prediction, not a row.  The tile
* wakes through EN, then writes words 1 to 6 on edges 1-6 with 0x55 and
* 0xAA in turn, so that every WBL swings at every write, as the write bench
* writes.  RE stays low.
*
* Figures:
*   vddp_droop_mv   VDD less VDDP's lowest level from 1 ns before edge 1 to the end
*   vddp_droop_ns   when VDDP is lowest, from the CLK edge before it
*   vddp_droop_rising  1 where that edge is a rising one

.param period_ns=20
.param en_at=10n
.param period={period_ns*1n} first={en_at+3*period}
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}

Xdut CLK WE RE EN D0 D1 D0 D1 D0 D1 D0 D1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8
Cready READY 0 10f
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f

* Power up from 0 V over 10 ns in steps of 0.5 ns, as the sizer bench does
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})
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

* Rising edge n is at first + (n-1) period
Vclk CLK 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
Vre RE 0 0

* WE is high for edges 1-6; D0 and D1 change 1 ns after each edge, 0x55 first
Vwe WE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd}
+ {first+5*period+1n} {vdd} {first+5*period+1.2n} 0)
Vd0 D0 0 pulse({vdd} 0 {first+1n} 0.2n 0.2n {period-0.2n} {2*period})
Vd1 D1 0 pulse(0 {vdd} {first+1n} 0.2n 0.2n {period-0.2n} {2*period})

.save v(CLK) v(xdut.vddp) i(Vdd)
.option trtol=1
.tran 1n {first+6*period} uic

.control
run
let from = first - 1e-9
let to = first + 6 * period
meas tran lowest min v(xdut.vddp) from=$&from to=$&to
let near = lowest + 1e-4
meas tran lowest_at when v(xdut.vddp)=$&near fall=last
let since = lowest_at - first
let vddp_droop_mv = (supply - lowest) * 1e3
let vddp_droop_ns = (since - floor(since / (period / 2)) * period / 2) * 1e9
let vddp_droop_rising = floor(since / (period / 2)) - 2 * floor(since / period) eq 0
echo "vddp_droop_mv = $&vddp_droop_mv"
echo "vddp_droop_ns = $&vddp_droop_ns"
echo "vddp_droop_rising = $&vddp_droop_rising"
.endc
.end
