idle bench: supply energy of the clock alone, with no word written or read
* Reset, then CLK runs with WE and RE low.  The energy of three whole cycles
* and of each edge of the fourth is printed, so that the energy of the
* pattern can be split into the cost of the clock and that of the accesses.

.param period=20n first=40n
* The control block holds the same times as numbers, at 50 MHz

* Tile under test, with D low and 10 fF on each Q as in the pattern bench
Xdut CLK WE RE RST D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD 0 hub16x8
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f

* Power up from 0 V with reset held, through a stepped ramp as the pattern bench does
Vdd VDD 0 pwl(0 0 0.5n {vdd*1/20} 1n {vdd*2/20} 1.5n {vdd*3/20} 2n {vdd*4/20} 2.5n
+ {vdd*5/20} 3n {vdd*6/20} 3.5n {vdd*7/20} 4n {vdd*8/20} 4.5n {vdd*9/20} 5n {vdd*10/20}
+ 5.5n {vdd*11/20} 6n {vdd*12/20} 6.5n {vdd*13/20} 7n {vdd*14/20} 7.5n {vdd*15/20} 8n
+ {vdd*16/20} 8.5n {vdd*17/20} 9n {vdd*18/20} 9.5n {vdd*19/20} 10n {vdd*20/20})
Vclk CLK 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
Vrst RST 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
Vwe WE 0 0
Vre RE 0 0
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
Vd5 D5 0 0
Vd6 D6 0 0
Vd7 D7 0 0

.save v(VDD) i(Vdd) v(CLK)
.tran 5n 160n uic

.control
run
let power = -v(VDD)*i(Vdd)

* Skip two cycles after reset, take three whole cycles, then each edge of
* the cycle from 140 ns on its own
meas tran cycles integ power from=79.5n to=139.5n
meas tran rising integ power from=139.5n to=145n
meas tran falling integ power from=149.5n to=155n
let cycle_pj = cycles/3*1e12
let rising_edge_pj = rising*1e12
let falling_edge_pj = falling*1e12
echo "cycle_pj = $&cycle_pj"
echo "rising_edge_pj = $&rising_edge_pj"
echo "falling_edge_pj = $&falling_edge_pj"
.endc
.end
