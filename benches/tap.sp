* tap: rail current and rail capacitance of jotal_tap

* SUPPLY AND CELL
vpwr vpwr 0 dc {vdd} ac 1
xtap 0 vpwr jotal_tap

.control
set num_threads=1

* DC PATH BETWEEN THE RAILS
* The magnitude is reported because a passive netlist can only draw current, and solver noise around zero
* may carry either sign.
op
let current_na = abs(i(vpwr)) * 1e9
echo "tap_rail_current_na = $&current_na"

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let cap_ff = abs(imag(i(vpwr))) / (2 * pi * 1e6) * 1e15
echo "tap_rail_cap_ff = $&cap_ff"
.endc

.end
