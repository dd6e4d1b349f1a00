* run at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include cells.spice
Xdut IN OUT VDD 0 inverters
Vdd VDD 0 {vdd}
Vin IN 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
* Tolerances far below the kit's, so that the first step fails
.option reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25 trtol=1e-6
.tran 0.1n 20n uic
.control
run
.endc
.end
