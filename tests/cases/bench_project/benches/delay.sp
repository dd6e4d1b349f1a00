delay bench: input edge to output edge through the pair
* The long form loads OUT with 40 fF in place of 5 fF
* long: load_ff=40

.param load_ff=5

* Pair under test, its load and its sources
Xdut IN OUT VDD 0 pair
Cload OUT 0 {load_ff*1f}
Vdd VDD 0 {vdd}
Vin IN 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)

.tran 5p 5n

.control
run
let half = vecmax(v(VDD)) / 2
meas tran rise_delay trig v(IN) val=$&half rise=1 targ v(OUT) val=$&half rise=1
meas tran fall_delay trig v(IN) val=$&half fall=1 targ v(OUT) val=$&half fall=1
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* Write OUT into the run folder for the post script
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(OUT)
.endc
.end
