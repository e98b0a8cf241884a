* energy: energy per clock cycle of jotal_dfftspc_4 beside sky130_fd_sc_hd__dfxtp_4

* 100 MHz clock and D toggling every cycle, 0.1 ns slews (20% to 80%), 20 fF on Q. Each cell has
* its own supply, clock and data sources. The energy of a cycle is the supply's plus the charge
* drawn into CLK and D, taken at VDD, as a CMOS driver would draw it from its own supply.
.param ramp = {0.1n/0.6}
.param period = 10n
.param cload = 20f
.param first = 1n
.param cycles = 4
.param begin = {first + 2*period - period/4}
.param end = {begin + cycles*period}
.csparam beginv = {begin}
.csparam endv = {end}
.csparam cyclesv = {cycles}
.csparam vddv = {vdd}
.csparam stopv = {end + period/4}

* CELLS UNDER TEST AND THEIR SOURCES
* D moves in the middle of the low phase, so Q toggles at every rising edge.
vpwr_dfftspc_4 vpwr_dfftspc_4 0 {vdd}
vpwr_dfxtp_4 vpwr_dfxtp_4 0 {vdd}
vclk_dfftspc_4 clk_dfftspc_4 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vclk_dfxtp_4 clk_dfxtp_4 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vd_dfftspc_4 d_dfftspc_4 0 pulse(0 {vdd} {first+3*period/4-ramp/2} {ramp} {ramp} {period-ramp} {2*period})
vd_dfxtp_4 d_dfxtp_4 0 pulse(0 {vdd} {first+3*period/4-ramp/2} {ramp} {ramp} {period-ramp} {2*period})
xdfftspc_4 clk_dfftspc_4 d_dfftspc_4 q_dfftspc_4 0 0 vpwr_dfftspc_4 vpwr_dfftspc_4 jotal_dfftspc_4
xdfxtp_4 clk_dfxtp_4 d_dfxtp_4 0 0 vpwr_dfxtp_4 vpwr_dfxtp_4 q_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
cq_dfftspc_4 q_dfftspc_4 0 {cload}
cq_dfxtp_4 q_dfxtp_4 0 {cload}

* CHARGE DRAWN INTO EACH INPUT
* A source delivering current into a pin reads a negative current.
bclk_dfftspc_4 in_clk_dfftspc_4 0 v = max(-i(vclk_dfftspc_4), 0)
bclk_dfxtp_4 in_clk_dfxtp_4 0 v = max(-i(vclk_dfxtp_4), 0)
bd_dfftspc_4 in_d_dfftspc_4 0 v = max(-i(vd_dfftspc_4), 0)
bd_dfxtp_4 in_d_dfxtp_4 0 v = max(-i(vd_dfxtp_4), 0)

.control
set num_threads=1
tran 1p $&stopv 0 10p

foreach c dfftspc_4 dfxtp_4
  meas tran supply integ i(vpwr_$c) from=$&beginv to=$&endv
  meas tran clock integ v(in_clk_$c) from=$&beginv to=$&endv
  meas tran data integ v(in_d_$c) from=$&beginv to=$&endv
  let supply_fj = -supply*vddv/cyclesv*1e15
  let pins_fj = (clock + data)*vddv/cyclesv*1e15
  let total_$c = supply_fj + pins_fj
  let total = total_$c
  echo "{$c}_supply_fj = $&supply_fj"
  echo "{$c}_pins_fj = $&pins_fj"
  echo "{$c}_energy_fj = $&total"
end
let ratio = total_dfftspc_4/total_dfxtp_4
echo "dfftspc_4_energy_ratio = $&ratio"
.endc

.end
