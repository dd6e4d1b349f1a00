pointer hold bench: CLK stopped low with the keepers holding
* EN rises, then three write-enabled and two read-enabled cycles and one
* idle cycle follow, and CLK stays low for 100 us.  The three enabled cycles
* after the stop must select the next words of each side.  Run it at 85 C
* (--at temp=85).

* benches/pointer_hold_post.py repeats stop and resume
.param period=20n en_at=10n
.param first={en_at+3*period}
.param stop={first+3*period+period/2}
.param resume={stop+100u}
.csparam period={period}
.csparam stop={stop}
.csparam resume={resume}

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

* Four edges, the stop after the fourth, then four more edges.  The two
* sources are in series: with a B source that summed them, the tile with its
* power switch took about 30 Newton iterations a time point and did not end
* within signoff's 30 minutes.
Vclk_before CLK CLK_AFTER pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period} 4)
Vclk_after CLK_AFTER 0 pulse(0 {vdd} {resume-0.1n} 0.2n 0.2n {period/2-0.2n} {period} 4)

* Raise EN once VDD has settled, three cycles before the first edge, so that
* the wake has ended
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

* WE: edges 1-3 and 5-7; RE: edges 1-2 and 5-7; both rise again during the stop
Vwe WE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd} {first+2*period+1n} {vdd} {first+2*period+1.2n} 0
+ {first+3*period+1n} 0 {first+3*period+1.2n} {vdd}
+ {resume+2*period+1n} {vdd} {resume+2*period+1.2n} 0)
Vre RE 0 pwl(0 0 {first-period+1n} 0 {first-period+1.2n} {vdd} {first+period+1n} {vdd} {first+period+1.2n} 0
+ {first+3*period+1n} 0 {first+3*period+1.2n} {vdd}
+ {resume+2*period+1n} {vdd} {resume+2*period+1.2n} 0)

.save v(VDD) v(CLK) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4)
+ v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11)
+ v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.rwl0) v(xdut.rwl1)
+ v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8)
+ v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14)
+ v(xdut.rwl15) v(xdut.pw3) v(xdut.xffw3.qb) v(xdut.xffw3.y1) v(xdut.pw4)
+ v(xdut.xffw4.qb) v(xdut.xffw4.y2)

* A tstep of 1 us sets the step limit, so the stop runs on steps of up to
* 1 us; the sources' breakpoints set the steps at the edges
.tran 1u {resume+4*period} uic

.control
run
let supply = vecmax(v(VDD))
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply

* Every word line stays low through the stop
let errors = 0
let k = 0
while k < 16
  meas tran peak max v(xdut.wwl$&k) from=$&stop to=$&resume
  if peak gt low_limit
    let errors = errors + 1
  end
  meas tran peak max v(xdut.rwl$&k) from=$&stop to=$&resume
  if peak gt low_limit
    let errors = errors + 1
  end
  let k = k + 1
end

* After the stop: write words 4, 5, 6 and read words 3, 4, 5, then an idle cycle
let write_previous = -1
let read_previous = -1
let n = 1
while n <= 4
  let edge = resume + (n - 1) * period
  let sample = edge + 17e-9
  let cycle_end = edge + period
  let write_selected = -1
  let read_selected = -1
  if n le 3
    let write_selected = 3 + n
    let read_selected = 2 + n
  end
  let k = 0
  while k < 16
    meas tran level find v(xdut.wwl$&k) at=$&sample
    meas tran peak max v(xdut.wwl$&k) from=$&edge to=$&cycle_end
    if k eq write_selected
      if level lt high_limit
        let errors = errors + 1
      end
    else
      if (k ne write_previous) and (peak gt low_limit)
        let errors = errors + 1
      end
    end
    meas tran level find v(xdut.rwl$&k) at=$&sample
    meas tran peak max v(xdut.rwl$&k) from=$&edge to=$&cycle_end
    if k eq read_selected
      if level lt high_limit
        let errors = errors + 1
      end
    else
      if (k ne read_previous) and (peak gt low_limit)
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  let write_previous = write_selected
  let read_previous = read_selected
  let n = n + 1
end
echo "hold_errors = $&errors"

* Write the kept nodes into the run folder.  benches/pointer_hold_post.py
* picks the lowest kept high and the highest kept low through the stop.
set wr_singlescale
set wr_vecnames
wrdata pointer_hold.txt xdut.pw3 xdut.xffw3.y1 xdut.xffw4.qb xdut.pw4 xdut.xffw4.y2 xdut.xffw3.qb
.endc
.end
