pointer bench: ring pointers and word lines through the tile ports
* EN rises, then 20 write-enabled and 20 read-enabled cycles at 50 MHz.  WE
* drops for the cycle of edge 11 and RE for the cycle of edge 16, each
* 1 ns after the edge before.  After every edge, the word line of each side
* that the count of enabled edges selects must be the only one high.

.param period=20n en_at=10n
.param first={en_at+3*period}
.csparam period={period}
.csparam first={first}

* Tile under test; D is held low and Q left open, since the pointers use
* neither.  READY drives 10 fF, as in the write bench.
Xdut CLK WE RE EN D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8
Cready READY 0 10f

* Power up from 0 V with EN low, so that no operating point is needed.
* The ramp has a breakpoint every 0.5 ns: one long first step through
* the ramp left some runs of the tile without convergence at 2 ns.
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
Vd5 D5 0 0
Vd6 D6 0 0
Vd7 D7 0 0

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

* WE: enabled at edges 1-10 and 12-21; RE: edges 2-15 and 17-22
Vwe WE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd}
+ {first+9*period+1n} {vdd} {first+9*period+1.2n} 0
+ {first+10*period+1n} 0 {first+10*period+1.2n} {vdd}
+ {first+20*period+1n} {vdd} {first+20*period+1.2n} 0)
Vre RE 0 pwl(0 0 {first+1n} 0 {first+1.2n} {vdd}
+ {first+14*period+1n} {vdd} {first+14*period+1.2n} 0
+ {first+15*period+1n} 0 {first+15*period+1.2n} {vdd}
+ {first+21*period+1n} {vdd} {first+21*period+1.2n} 0)

.save v(VDD) v(CLK) v(xdut.clkpw) v(xdut.winw) v(xdut.clkpr) v(xdut.winr)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5)
+ v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11)
+ v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5)
+ v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11)
+ v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)

* Coarse step: the sources' breakpoints set the steps at the edges
.tran 1n {first+22*period+2n} uic

.control
run
let supply = vecmax(v(VDD))
let half = supply / 2
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply

* Walk the 22 cycles and judge every word line of both sides
let write_errors = 0
let read_errors = 0
let write_count = 0
let read_count = 0
let write_previous = -1
let read_previous = -1
let n = 1
while n <= 22
  let edge = first + (n - 1) * period
  let sample = edge + 17e-9
  let cycle_end = edge + period
  let write_selected = -1
  let read_selected = -1
  if (n le 21) and (n ne 11)
    let write_count = write_count + 1
    let write_selected = write_count - 16 * floor(write_count / 16)
  end
  if (n ge 2) and (n le 22) and (n ne 16)
    let read_count = read_count + 1
    let read_selected = read_count - 16 * floor(read_count / 16)
  end
  let k = 0
  while k < 16
    meas tran level find v(xdut.wwl$&k) at=$&sample
    meas tran peak max v(xdut.wwl$&k) from=$&edge to=$&cycle_end
    if k eq write_selected
      if level lt high_limit
        let write_errors = write_errors + 1
      end
    else
      if (k ne write_previous) and (peak gt low_limit)
        let write_errors = write_errors + 1
      end
    end
    meas tran level find v(xdut.rwl$&k) at=$&sample
    meas tran peak max v(xdut.rwl$&k) from=$&edge to=$&cycle_end
    if k eq read_selected
      if level lt high_limit
        let read_errors = read_errors + 1
      end
    else
      if (k ne read_previous) and (peak gt low_limit)
        let read_errors = read_errors + 1
      end
    end
    let k = k + 1
  end
  let write_previous = write_selected
  let read_previous = read_selected
  let n = n + 1
end
echo "wwl_errors = $&write_errors"
echo "rwl_errors = $&read_errors"

* Delay and slew on word 5 of each side: write cycle 5, read cycle 6.
* Each measure starts 1 ns before the cycle's rising edge, past any step of the
* word line while the supply ramps up.
let write_cycle = first + 4 * period - 1e-9
let read_cycle = write_cycle + period
meas tran wwl_rise_delay trig v(CLK) val=$&half fall=1 td=$&write_cycle targ v(xdut.wwl5) val=$&half rise=1 td=$&write_cycle
meas tran wwl_fall_delay trig v(CLK) val=$&half rise=2 td=$&write_cycle targ v(xdut.wwl5) val=$&half fall=1 td=$&write_cycle
meas tran wwl_rise trig v(xdut.wwl5) val=$&low_limit rise=1 td=$&write_cycle targ v(xdut.wwl5) val=$&high_limit rise=1 td=$&write_cycle
meas tran wwl_fall trig v(xdut.wwl5) val=$&high_limit fall=1 td=$&write_cycle targ v(xdut.wwl5) val=$&low_limit fall=1 td=$&write_cycle
meas tran rwl_rise_delay trig v(CLK) val=$&half fall=1 td=$&read_cycle targ v(xdut.rwl5) val=$&half rise=1 td=$&read_cycle
meas tran rwl_fall_delay trig v(CLK) val=$&half rise=2 td=$&read_cycle targ v(xdut.rwl5) val=$&half fall=1 td=$&read_cycle
meas tran rwl_rise trig v(xdut.rwl5) val=$&low_limit rise=1 td=$&read_cycle targ v(xdut.rwl5) val=$&high_limit rise=1 td=$&read_cycle
meas tran rwl_fall trig v(xdut.rwl5) val=$&high_limit fall=1 td=$&read_cycle targ v(xdut.rwl5) val=$&low_limit fall=1 td=$&read_cycle
meas tran clkp_delay trig v(CLK) val=$&half rise=1 td=$&write_cycle targ v(xdut.clkpw) val=$&half rise=1 td=$&write_cycle
meas tran window_delay trig v(CLK) val=$&half fall=1 td=$&write_cycle targ v(xdut.winw) val=$&half rise=1 td=$&write_cycle
let clkp_delay_ns = clkp_delay * 1e9
let window_delay_ns = window_delay * 1e9
echo "clkp_delay_ns = $&clkp_delay_ns"
echo "window_delay_ns = $&window_delay_ns"
let wwl_rise_delay_ns = wwl_rise_delay * 1e9
let wwl_fall_delay_ns = wwl_fall_delay * 1e9
let wwl_rise_ns = wwl_rise * 1e9
let wwl_fall_ns = wwl_fall * 1e9
let rwl_rise_delay_ns = rwl_rise_delay * 1e9
let rwl_fall_delay_ns = rwl_fall_delay * 1e9
let rwl_rise_ns = rwl_rise * 1e9
let rwl_fall_ns = rwl_fall * 1e9
echo "wwl_rise_delay_ns = $&wwl_rise_delay_ns"
echo "wwl_fall_delay_ns = $&wwl_fall_delay_ns"
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "rwl_rise_delay_ns = $&rwl_rise_delay_ns"
echo "rwl_fall_delay_ns = $&rwl_fall_delay_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
.endc
.end
