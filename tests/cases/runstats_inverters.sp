* run at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include cells.spice
Xdut IN OUT VDD 0 inverters
Vdd VDD 0 {vdd}
Vin IN 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
.tran 0.1n 20n
.control
run
meas tran delay trig v(IN) val=1.65 rise=1 targ v(OUT) val=1.65 rise=1
.endc
.end
