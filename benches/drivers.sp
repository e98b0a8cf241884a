* drivers: jotal_inv_8 beside sky130_fd_sc_hd__inv_8

* The slew is 20% to 80%, so the full ramp is 0.1 ns / 0.6.
.param slew = 0.1n
.param ramp = {slew/0.6}
.param cload = 50f

* SUPPLY AND INPUT
vpwr vpwr 0 {vdd}
vin a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* CELLS UNDER TEST
xjotal a y_jotal 0 0 vpwr vpwr jotal_inv_8
xkit a 0 0 vpwr vpwr y_kit sky130_fd_sc_hd__inv_8
cjotal y_jotal 0 {cload}
ckit y_kit 0 {cload}

.tran 1p 5n

* 50% DELAYS
.meas tran jotal_fall trig v(a) val={vdd/2} rise=1 targ v(y_jotal) val={vdd/2} fall=1
.meas tran jotal_rise trig v(a) val={vdd/2} fall=1 targ v(y_jotal) val={vdd/2} rise=1
.meas tran kit_fall trig v(a) val={vdd/2} rise=1 targ v(y_kit) val={vdd/2} fall=1
.meas tran kit_rise trig v(a) val={vdd/2} fall=1 targ v(y_kit) val={vdd/2} rise=1

* FIGURES
.meas tran jotal_inv_8_rise_ps param='jotal_rise*1e12'
.meas tran jotal_inv_8_fall_ps param='jotal_fall*1e12'
.meas tran kit_inv_8_rise_ps param='kit_rise*1e12'
.meas tran kit_inv_8_fall_ps param='kit_fall*1e12'
.meas tran inv_8_delay_ratio param='(jotal_rise+jotal_fall)/(kit_rise+kit_fall)'

* ngspice built with OpenMP runs two threads unless told otherwise. One is set here to keep runs repeatable
* and to leave the other cores to runs side by side. Batch mode still runs the .tran, so the block has no run.
.control
set num_threads=1
.endc

.end
