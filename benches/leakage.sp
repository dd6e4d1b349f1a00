leakage bench: supply current with EN low, inputs low and then high
* The tile is powered up with EN low and EN is never raised, so the header
* stays off and VDDP starts at 0 V.  CLK, WE, RE and D are held low, then
* rise together at 100 us and stay high.  leakage_post.py averages the VDD
* current over 90-100 us for the low state and over 190-200 us for the high
* one, and prints off_ua, the larger of the two.  Run it at ff with
* --at temp=85.
*
* Both states share one run.  A row runs its bench once at each corner and
* sets no input state, and the second state needs only one more settling
* after the inputs move, not a second power-up.  The change itself is what
* a hub does to a tile that is off.
*
* Each window starts 90 us after its state begins.  On the extracted tile
* at ff and 85 C the VDD current outside the header fell from 2.4 nA at
* 5 us to 1.1 nA at 60 us after power-up.  From 90 us into each state on,
* the current moved by under 1 % in the next 200 us (1.5 % on the schematic
* tile), while VDDP crept down towards its DC level and the header's
* current rose with it.  The ramp lifts VDDP to about 0.44 V, and in both
* windows it sits near 0.14 V, so the header sees 96 % of the supply.

* The post script repeats the change and the windows
.param change=100u

* Tile under test; Q and READY are left open, since the clamps hold them low
Xdut CLK WE RE EN D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 hub16x8

* Power up from 0 V, so that no operating point is needed.
* The ramp has a breakpoint every 0.5 ns: one long first step through
* the ramp left some runs of the tile without convergence at 2 ns.
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})
Ven EN 0 0

* Inputs low, then high from the change on
Vclk CLK 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vwe WE 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vre RE 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd0 D0 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd1 D1 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd2 D2 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd3 D3 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd4 D4 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd5 D5 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd6 D6 0 pwl(0 0 {change} 0 {change+1n} {vdd})
Vd7 D7 0 pwl(0 0 {change} 0 {change+1n} {vdd})

.save v(VDD) i(Vdd) v(xdut.vddp) v(EN) v(CLK) v(WE) v(RE)
+ v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)

* Integrate by Gear's method.  Under the trapezoidal rule the VDD current
* of the settled schematic tile alternated between 2.9 and 11.7 nA from one
* step to the next.
.option method=gear

* A tstep of 4 us sets the step limit; the sources' breakpoints set the
* steps through the ramp and the change
.tran 4u {2*change} uic

.control
run

* Write every saved vector, on one time column, into the run folder
set wr_singlescale
set wr_vecnames
wrdata leakage.txt all
.endc
.end
