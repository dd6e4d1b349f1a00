sizer bench: the delays, slews and settling times that the sizer predicts
* EN rises, then three cycles with both sides busy.  Edge 1 writes 0xFF into
* word 1.  Edge 2 writes 0xFF into word 2 and reads word 1, whose ones
* discharge every RBL in the low phase.  Edge 3 writes 0x00 into word 3 and
* reads word 2, so in its high phase every RBL is precharged from low while
* every WBL falls from high, each bit line beside neighbours moving the other
* way (design review, finding 13).  The run stops at edge 4.
*
* Figures, each in ps:
*   wwl_*    WWL1 of the write at edge 1, from the CLK port
*   rwl_*    RWL1 of the read at edge 2, from the CLK port
*   clock    CLK rising to the write pointer clock CLKPW, at edge 1
*   precharge       PCHB falling to RBL3 at 95 % of VDD, after edge 3
*   write_settle    LBX of bit 3 rising to WBL3 within 5 % of 0 V, after edge 3

* The last .param wins in ngspice 45, also for derived ones, so the row's
* period_ns appended after this deck reaches every time below
.param period_ns=20
.param period={period_ns*1n} en_at=10n
.param first={en_at+3*period}
.csparam period={period}
.csparam first={first}
.csparam supply={vdd}

* Tile under test, every D on one source.  Each Q and READY drives 10 fF, as
* in the write bench.
Xdut CLK WE RE EN D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8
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

* WE is high for edges 1-3 and RE for edges 2-3, each changing 1 ns after an edge
Vwe WE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd}
+ {first+2*period+1n} {vdd} {first+2*period+1.2n} 0)
Vre RE 0 pwl(0 0 {first+1n} 0 {first+1.2n} {vdd}
+ {first+2*period+1n} {vdd} {first+2*period+1.2n} 0)

* D is 0xFF for edges 1-2 and 0x00 from edge 3
Vd D 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd}
+ {first+period+1n} {vdd} {first+period+1.2n} 0)

.save v(CLK) v(xdut.wwl1) v(xdut.rwl1) v(xdut.clkpw) v(xdut.pchb)
+ v(xdut.rbl3) v(xdut.wbl3) v(xdut.xcolumn3.lbx) v(xdut.vddp) i(Vdd)

* Coarse step: the circuit's own edges set the steps where it switches.
* trtol is tightened from its default of 7, which gave a 70 ps word-line
* edge three or four time points.  At tt its slews came out 28 to 60 % long
* and write_settle_ps 26 % long against a run on a 10 ps step limit, and
* with trtol=1 within 10 % and 4 %.
.option trtol=1
.tran 1n {first+3*period} uic

.control
run

* Supply current and VDDP, with CLK and the precharge that set their
* windows, for python3 -m argsizer.supply
let supply_a = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.txt supply_a v(xdut.vddp) v(CLK) v(xdut.pchb) v(xdut.rbl3)

let half = supply / 2
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
let charged = 0.95 * supply
let settled = 0.05 * supply

* Start each search 1 ns before its rising edge
let write_cycle = first - 1e-9
let read_cycle = first + period - 1e-9
let third_cycle = first + 2 * period - 1e-9

* Word lines of the write at edge 1 and the read at edge 2
meas tran wwl_rise trig v(CLK) val=$&half fall=1 td=$&write_cycle targ v(xdut.wwl1) val=$&half rise=1 td=$&write_cycle
meas tran wwl_fall trig v(CLK) val=$&half rise=1 td=$&read_cycle targ v(xdut.wwl1) val=$&half fall=1 td=$&read_cycle
meas tran wwl_rise_slew trig v(xdut.wwl1) val=$&low_limit rise=1 td=$&write_cycle targ v(xdut.wwl1) val=$&high_limit rise=1 td=$&write_cycle
meas tran wwl_fall_slew trig v(xdut.wwl1) val=$&high_limit fall=1 td=$&read_cycle targ v(xdut.wwl1) val=$&low_limit fall=1 td=$&read_cycle
meas tran rwl_rise trig v(CLK) val=$&half fall=1 td=$&read_cycle targ v(xdut.rwl1) val=$&half rise=1 td=$&read_cycle
meas tran rwl_fall trig v(CLK) val=$&half rise=1 td=$&third_cycle targ v(xdut.rwl1) val=$&half fall=1 td=$&third_cycle
meas tran rwl_rise_slew trig v(xdut.rwl1) val=$&low_limit rise=1 td=$&read_cycle targ v(xdut.rwl1) val=$&high_limit rise=1 td=$&read_cycle
meas tran rwl_fall_slew trig v(xdut.rwl1) val=$&high_limit fall=1 td=$&third_cycle targ v(xdut.rwl1) val=$&low_limit fall=1 td=$&third_cycle

* Pointer clock at the write of edge 1
meas tran clock trig v(CLK) val=$&half rise=1 td=$&write_cycle targ v(xdut.clkpw) val=$&half rise=1 td=$&write_cycle

* Bit lines in the high phase after edge 3
meas tran precharge trig v(xdut.pchb) val=$&half fall=1 td=$&third_cycle targ v(xdut.rbl3) val=$&charged rise=1 td=$&third_cycle
meas tran write_settle trig v(xdut.xcolumn3.lbx) val=$&half rise=1 td=$&third_cycle targ v(xdut.wbl3) val=$&settled fall=1 td=$&third_cycle

* Take both bit lines' levels before edge 3, since a bit line that was not
* discharged (or not charged) would still cross and give a short time
meas tran rbl_start find v(xdut.rbl3) at=$&third_cycle
meas tran wbl_start find v(xdut.wbl3) at=$&third_cycle

let wwl_rise_ps = wwl_rise * 1e12
let wwl_fall_ps = wwl_fall * 1e12
let wwl_rise_slew_ps = wwl_rise_slew * 1e12
let wwl_fall_slew_ps = wwl_fall_slew * 1e12
let rwl_rise_ps = rwl_rise * 1e12
let rwl_fall_ps = rwl_fall * 1e12
let rwl_rise_slew_ps = rwl_rise_slew * 1e12
let rwl_fall_slew_ps = rwl_fall_slew * 1e12
let clock_ps = clock * 1e12
echo "wwl_rise_ps = $&wwl_rise_ps"
echo "wwl_fall_ps = $&wwl_fall_ps"
echo "wwl_rise_slew_ps = $&wwl_rise_slew_ps"
echo "wwl_fall_slew_ps = $&wwl_fall_slew_ps"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "rwl_fall_ps = $&rwl_fall_ps"
echo "rwl_rise_slew_ps = $&rwl_rise_slew_ps"
echo "rwl_fall_slew_ps = $&rwl_fall_slew_ps"
echo "clock_ps = $&clock_ps"

* Leave a figure out, with an error line, when its bit line started wrong
if rbl_start gt low_limit
  echo "Error: RBL3 is at $&rbl_start V before edge 3, not discharged"
else
  let precharge_ps = precharge * 1e12
  echo "precharge_ps = $&precharge_ps"
end
if wbl_start lt high_limit
  echo "Error: WBL3 is at $&wbl_start V before edge 3, not high"
else
  let write_settle_ps = write_settle * 1e12
  echo "write_settle_ps = $&write_settle_ps"
end
.endc
.end
