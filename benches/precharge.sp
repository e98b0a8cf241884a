* precharge: jotal_dfftspc_4 captures a bit sequence while y must precharge in every low phase

* Two registers take the sequence 0 1 0 1 1 0 1, one bit at each rising edge, and Q is read
* 1.8 ns after each edge. A 1 after a 0 needs y, discharged by the 0, to precharge in the low
* phase between them.
* clkbuf: CLK from sky130_fd_sc_hd__clkbuf_4, fed by an ideal source with 20 ps edges and a 4 ns
*   period at 50% duty. D from sky130_fd_sc_hd__buf_1, moving 1 ns before each rising edge at
*   the source. Q drives one sky130_fd_sc_hd__inv_1.
* min_low: ideal CLK with 0.01 ns slews, a 3 ns high phase and the low phase at the Liberty
*   min_pulse_width of the low phase at that slew, which the corner's parameters carry. D moves
*   with a 50 ps slew 0.3 ns before each rising edge, and Q carries 4 fF.
* Slews are 20% to 80%, so each ramp is the slew over 0.6.
.param ramp_c = 20p
.param period_c = 4n
.param first_c = 2n
.param ramp_m = {0.01n/0.6}
.param dramp_m = {50p/0.6}
.param high_m = 3n
.param low_m = {dfftspc_4_min_low_10ps}
.param period_m = {high_m + low_m}
.param first_m = 1n
.csparam stopv = {max(first_c + 6*period_c, first_m + 6*period_m) + 2n}
.csparam vddv = {vdd}
.csparam first_clkbuf = {first_c}
.csparam period_clkbuf = {period_c}
.csparam first_min_low = {first_m}
.csparam period_min_low = {period_m}

* SUPPLY
vpwr vpwr 0 {vdd}

* CLOCKS
vc1 nc1 0 pulse(0 {vdd} {first_c - ramp_c/2} {ramp_c} {ramp_c} {period_c/2 - ramp_c} {period_c})
xclkbuf nc1 0 0 vpwr vpwr clk_clkbuf sky130_fd_sc_hd__clkbuf_4
vm1 clk_min_low 0 pulse(0 {vdd} {first_m - ramp_m/2} {ramp_m} {ramp_m} {high_m - ramp_m} {period_m})

* DATA
* Bit k is set 1 ns (clkbuf) or 0.3 ns (min_low) before edge k; the first bit, 0, is there from the start.
vdc nd_c 0 pwl(0 0
+ {first_c + 1*period_c - 1n - ramp_c/2} 0 {first_c + 1*period_c - 1n + ramp_c/2} {vdd}
+ {first_c + 2*period_c - 1n - ramp_c/2} {vdd} {first_c + 2*period_c - 1n + ramp_c/2} 0
+ {first_c + 3*period_c - 1n - ramp_c/2} 0 {first_c + 3*period_c - 1n + ramp_c/2} {vdd}
+ {first_c + 5*period_c - 1n - ramp_c/2} {vdd} {first_c + 5*period_c - 1n + ramp_c/2} 0
+ {first_c + 6*period_c - 1n - ramp_c/2} 0 {first_c + 6*period_c - 1n + ramp_c/2} {vdd})
xdbuf nd_c 0 0 vpwr vpwr d_clkbuf sky130_fd_sc_hd__buf_1
vdm d_min_low 0 pwl(0 0
+ {first_m + 1*period_m - 0.3n - dramp_m/2} 0 {first_m + 1*period_m - 0.3n + dramp_m/2} {vdd}
+ {first_m + 2*period_m - 0.3n - dramp_m/2} {vdd} {first_m + 2*period_m - 0.3n + dramp_m/2} 0
+ {first_m + 3*period_m - 0.3n - dramp_m/2} 0 {first_m + 3*period_m - 0.3n + dramp_m/2} {vdd}
+ {first_m + 5*period_m - 0.3n - dramp_m/2} {vdd} {first_m + 5*period_m - 0.3n + dramp_m/2} 0
+ {first_m + 6*period_m - 0.3n - dramp_m/2} 0 {first_m + 6*period_m - 0.3n + dramp_m/2} {vdd})

* CELLS UNDER TEST
x_clkbuf clk_clkbuf d_clkbuf q_clkbuf 0 0 vpwr vpwr jotal_dfftspc_4
xqload q_clkbuf 0 0 vpwr vpwr qb_load sky130_fd_sc_hd__inv_1
x_min_low clk_min_low d_min_low q_min_low 0 0 vpwr vpwr jotal_dfftspc_4
cq q_min_low 0 4f

.control
set num_threads=1
tran 1p $&stopv 0 10p

* WRONG BITS
* A bit is wrong where Q, 1.8 ns after its edge, is on the other side of VDD/2. y is read where
* the cell's CLK crosses VDD/2 rising, for each edge after the first.
let half = vddv/2
compose bits values 0 1 0 1 1 0 1
foreach reg clkbuf min_low
  let first = first_{$reg}
  let period = period_{$reg}
  let wrong = 0
  let least_y = vddv
  let k = 0
  while k < 7
    let edge = first + k*period
    let read = edge + 1.8n
    meas tran q_read find v(q_{$reg}) at=$&read
    let got = 0
    if q_read > half
      let got = 1
    end
    let want = bits[k]
    if got <> want
      let wrong = wrong + 1
    end
    if k > 0
      let from = edge - 0.3n
      meas tran clk_rise when v(clk_{$reg})=$&half rise=1 td=$&from
      meas tran y_edge find v(x_{$reg}.y) at=$&clk_rise
      let least_y = (least_y + y_edge - abs(least_y - y_edge))/2
    end
    let k = k + 1
  end
  echo "dfftspc_4_wrong_bits_{$reg} = $&wrong"
  echo "dfftspc_4_least_y_{$reg} = $&least_y"
end
.endc

.end
