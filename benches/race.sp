race study: a pointer ring feeding a second register clocked late
* Ring A is a 16-bit pointer ring of the tile's flip-flops.  Register B
* takes its first D from ring A's last output and runs skew later, as in
* the race test of the Hybrid Josephson CMOS FIFO report (section 4.3.1).
* A race shows as B0 taking the output that A15 gets at the same edge.
* setup.sp, written for each corner by make race, gives the models, the
* temperature, vdd and the leaf netlists of build/hub16x8.

.include setup.sp
.param period=20n first=40n skew=0

Vdd VDD 0 {vdd}
Vrst RST 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
Vrstb RSTB 0 pwl(0 0 30n 0 30.2n {vdd})
Vclka CLKA 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
Vclkb CLKB 0 pulse(0 {vdd} {first-0.1n+skew*1p} 0.2n 0.2n {period/2-0.2n} {period})

* Ring A, flip-flop 0 set by reset
XA0 A15 CLKA RST RSTB A0 VDD 0 tspc_set_first
XA1 A0 CLKA RST RSTB A1 VDD 0 tspc_clear_first
XA2 A1 CLKA RST RSTB A2 VDD 0 tspc_clear_first
XA3 A2 CLKA RST RSTB A3 VDD 0 tspc_clear_first
XA4 A3 CLKA RST RSTB A4 VDD 0 tspc_clear_first
XA5 A4 CLKA RST RSTB A5 VDD 0 tspc_clear_first
XA6 A5 CLKA RST RSTB A6 VDD 0 tspc_clear_first
XA7 A6 CLKA RST RSTB A7 VDD 0 tspc_clear_first
XA8 A7 CLKA RST RSTB A8 VDD 0 tspc_clear_first
XA9 A8 CLKA RST RSTB A9 VDD 0 tspc_clear_first
XA10 A9 CLKA RST RSTB A10 VDD 0 tspc_clear_first
XA11 A10 CLKA RST RSTB A11 VDD 0 tspc_clear_first
XA12 A11 CLKA RST RSTB A12 VDD 0 tspc_clear_first
XA13 A12 CLKA RST RSTB A13 VDD 0 tspc_clear_first
XA14 A13 CLKA RST RSTB A14 VDD 0 tspc_clear_first
XA15 A14 CLKA RST RSTB A15 VDD 0 tspc_clear_first

* Register B, cleared by reset, fed from ring A
XB0 A15 CLKB RST RSTB B0 VDD 0 tspc_clear_first
XB1 B0 CLKB RST RSTB B1 VDD 0 tspc_clear_first
XB2 B1 CLKB RST RSTB B2 VDD 0 tspc_clear_first
XB3 B2 CLKB RST RSTB B3 VDD 0 tspc_clear_first
XB4 B3 CLKB RST RSTB B4 VDD 0 tspc_clear_first
XB5 B4 CLKB RST RSTB B5 VDD 0 tspc_clear_first
XB6 B5 CLKB RST RSTB B6 VDD 0 tspc_clear_first
XB7 B6 CLKB RST RSTB B7 VDD 0 tspc_clear_first
XB8 B7 CLKB RST RSTB B8 VDD 0 tspc_clear_first
XB9 B8 CLKB RST RSTB B9 VDD 0 tspc_clear_first
XB10 B9 CLKB RST RSTB B10 VDD 0 tspc_clear_first
XB11 B10 CLKB RST RSTB B11 VDD 0 tspc_clear_first
XB12 B11 CLKB RST RSTB B12 VDD 0 tspc_clear_first
XB13 B12 CLKB RST RSTB B13 VDD 0 tspc_clear_first
XB14 B13 CLKB RST RSTB B14 VDD 0 tspc_clear_first
XB15 B14 CLKB RST RSTB B15 VDD 0 tspc_clear_first

* Gate delay: a chain of inverters like the flip-flops' output inverter, fan-out 4
.subckt fo4_stage IN OUT VDD
XP OUT IN VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
XN OUT IN 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends
Vchain C0 0 pulse(0 {vdd} 5n 0.2n 0.2n 10n 20n)
Xc1 C0 C1 VDD fo4_stage
Xc2 C1 C2 VDD fo4_stage
Xc3 C2 C3 VDD fo4_stage
Xc2l1 C2 L21 VDD fo4_stage
Xc2l2 C2 L22 VDD fo4_stage
Xc2l3 C2 L23 VDD fo4_stage
Xc3l1 C3 L31 VDD fo4_stage
Xc3l2 C3 L32 VDD fo4_stage
Xc3l3 C3 L33 VDD fo4_stage
Xc4 C3 C4 VDD fo4_stage

.save v(VDD) v(A15) v(B0) v(B1) v(C2) v(C3)
.tran 1n 500n

.control
run
let half = v(VDD)[0] / 2
meas tran fo4_fall trig v(C2) val=$&half rise=1 targ v(C3) val=$&half fall=1
meas tran fo4_rise trig v(C2) val=$&half fall=1 targ v(C3) val=$&half rise=1
let gate_delay_ps = (fo4_fall + fo4_rise) / 2 * 1e12
echo "gate_delay_ps = $&gate_delay_ps"
set gate_delay = "$&gate_delay_ps"

* Run skews of 0 to 1.5 gate delays; plots change with every run, so the
* totals ride in variables
set worst = 0
foreach fraction 0 0.25 0.5 0.75 1 1.25 1.5
  let skew_now = $fraction * $gate_delay
  set skew_ps = "$&skew_now"
  alterparam skew = $skew_ps
  reset
  run
  let half = v(VDD)[0] / 2
  let errors = 0
  let n = 1
  while n <= 22
    let edge = 40e-9 + (n - 1) * 20e-9
    let before = edge - 1e-9
    let after = edge + 9e-9
    meas tran a_before find v(A15) at=$&before
    meas tran b0_before find v(B0) at=$&before
    meas tran b0_after find v(B0) at=$&after
    meas tran b1_after find v(B1) at=$&after
    if (b0_after gt half) ne (a_before gt half)
      let errors = errors + 1
    end
    if (b1_after gt half) ne (b0_before gt half)
      let errors = errors + 1
    end
    let n = n + 1
  end
  echo "race at $fraction gate delays, $skew_ps ps: $&errors errors"
  let within = ($fraction le 1) * errors
  let worst_now = max($worst, within)
  set worst = "$&worst_now"
end
echo "race_errors_within_gate_delay = $worst"
.endc
.end
