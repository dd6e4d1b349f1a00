threshold bench: input level at which the pair's output crosses half the supply
Xdut IN OUT VDD 0 pair
Vdd VDD 0 {vdd}
Vin IN 0 0
.dc Vin 0 3.6 0.01

.control
run
let half = v(VDD)[0] / 2
meas dc switch_v find v(IN) when v(OUT)=$&half
.endc
.end
