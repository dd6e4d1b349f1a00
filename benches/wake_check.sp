wake check: EN rising to READY, with the header's gate, VDDP and the reset on the way
* A study that holds the sizer's wake prediction, not a row.  The tile is
* powered with EN low, then EN rises with CLK, WE and RE held low.  No .ic
* is set: an unpowered well would clamp a preset node.
*
* Figures:
*   ready_ns        EN at half VDD to READY at half VDD
*   gate_on_ns      EN to the header's gate HG one threshold below VDD
*   vddp_half_ns    EN to VDDP at half VDD
*   reset_ns        EN to RST falling through half VDD
*   inrush_ma       greatest VDD current from EN to READY

.param en_at=12n
.param threshold=0.58
.csparam en_at={en_at}
.csparam supply={vdd}
.csparam threshold={threshold}

Xdut CLK WE RE EN D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8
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
Vclk CLK 0 0
Vwe WE 0 0
Vre RE 0 0
Vd D 0 0

.save v(EN) v(READY) v(xdut.vddp) v(xdut.rst) v(xdut.xalways_on.hg) i(Vdd)
* As in the sizer bench: no operating point, and trtol tightened from 7, at
* which the extracted tile stopped on a time step too small at ff
.option trtol=1
.tran 1n {en_at+90n} uic

.control
run
let half = supply / 2
let gate_level = supply - threshold
meas tran ready trig v(EN) val=$&half rise=1 targ v(READY) val=$&half rise=1 td=$&en_at
meas tran gate_on trig v(EN) val=$&half rise=1 targ v(xdut.xalways_on.hg) val=$&gate_level fall=1 td=$&en_at
meas tran vddp_half trig v(EN) val=$&half rise=1 targ v(xdut.vddp) val=$&half rise=1 td=$&en_at
meas tran reset trig v(EN) val=$&half rise=1 targ v(xdut.rst) val=$&half fall=1 td=$&en_at
let supply_a = -i(Vdd)
meas tran inrush max supply_a from=$&en_at
let ready_ns = ready * 1e9
let gate_on_ns = gate_on * 1e9
let vddp_half_ns = vddp_half * 1e9
let reset_ns = reset * 1e9
let inrush_ma = inrush * 1e3
echo "ready_ns = $&ready_ns"
echo "gate_on_ns = $&gate_on_ns"
echo "vddp_half_ns = $&vddp_half_ns"
echo "reset_ns = $&reset_ns"
echo "inrush_ma = $&inrush_ma"
.endc
.end
