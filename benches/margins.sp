* margins: write window and capture margin of jotal_dfftspc_4 at its Liberty min_pulse_width

* Two clocks, one with a 0.1 ns slew and one with clk_slew_max (20% to 80%). Each stores the old
* value at e1 and then drives the capturing pulse at e2 with the Liberty min_pulse_width of the
* high phase at that slew, which the corner's parameters carry. Every clock edge is a ramp of its
* own in a series stack, so that a pulse narrower than its ramp keeps its 50% width.
.param cload = 20f
.param dramp = {0.1n/0.6}
.param ramp_f = {0.1n/0.6}
.param ramp_s = {clk_slew_max/0.6}
.param width_f = {dfftspc_4_min_high_100ps}
.param width_s = {dfftspc_4_min_high_max_slew}
.param e1_f = {ramp_f/2 + 0.2n} f1_f = {e1_f + ramp_f + 1n} e2_f = {f1_f + ramp_f + 2n} e3_f = {e2_f + width_f + ramp_f + 2n}
.param e1_s = {ramp_s/2 + 0.2n} f1_s = {e1_s + ramp_s + 1n} e2_s = {f1_s + ramp_s + 2n} e3_s = {e2_s + width_s + ramp_s + 2n}
.param move_f = {e2_f - ramp_f/2 - 0.5n}
.param move_s = {e2_s - ramp_s/2 - 0.5n}
.csparam stopv = {e3_s}
.csparam vddv = {vdd}
.csparam start_f = {e2_f - ramp_f/2}
.csparam start_s = {e2_s - ramp_s/2}
.csparam judge_f = {e3_f - ramp_f/2}
.csparam judge_s = {e3_s - ramp_s/2}
.csparam width_fv = {width_f}
.csparam width_sv = {width_s}

* SUPPLY
vpwr vpwr 0 {vdd}

* CLOCKS
vf1 nf1 0 pwl(0 0 {e1_f-ramp_f/2} 0 {e1_f+ramp_f/2} {vdd})
vf2 nf2 nf1 pwl(0 0 {f1_f-ramp_f/2} 0 {f1_f+ramp_f/2} {-vdd})
vf3 nf3 nf2 pwl(0 0 {e2_f-ramp_f/2} 0 {e2_f+ramp_f/2} {vdd})
vf4 nf4 nf3 pwl(0 0 {e2_f+width_f-ramp_f/2} 0 {e2_f+width_f+ramp_f/2} {-vdd})
vf5 clk_f nf4 pwl(0 0 {e3_f-ramp_f/2} 0 {e3_f+ramp_f/2} {vdd})
vs1 ns1 0 pwl(0 0 {e1_s-ramp_s/2} 0 {e1_s+ramp_s/2} {vdd})
vs2 ns2 ns1 pwl(0 0 {f1_s-ramp_s/2} 0 {f1_s+ramp_s/2} {-vdd})
vs3 ns3 ns2 pwl(0 0 {e2_s-ramp_s/2} 0 {e2_s+ramp_s/2} {vdd})
vs4 ns4 ns3 pwl(0 0 {e2_s+width_s-ramp_s/2} 0 {e2_s+width_s+ramp_s/2} {-vdd})
vs5 clk_s ns4 pwl(0 0 {e3_s-ramp_s/2} 0 {e3_s+ramp_s/2} {vdd})

* DATA
* d1 captures 1 after 0 and d0 0 after 1; D moves 0.5 ns before the capturing edge starts.
vd1_f d1_f 0 pwl(0 0 {move_f-dramp/2} 0 {move_f+dramp/2} {vdd})
vd0_f d0_f 0 pwl(0 {vdd} {move_f-dramp/2} {vdd} {move_f+dramp/2} 0)
vd1_s d1_s 0 pwl(0 0 {move_s-dramp/2} 0 {move_s+dramp/2} {vdd})
vd0_s d0_s 0 pwl(0 {vdd} {move_s-dramp/2} {vdd} {move_s+dramp/2} 0)

* CELLS UNDER TEST
x1_f clk_f d1_f q1_f 0 0 vpwr vpwr jotal_dfftspc_4
x0_f clk_f d0_f q0_f 0 0 vpwr vpwr jotal_dfftspc_4
x1_s clk_s d1_s q1_s 0 0 vpwr vpwr jotal_dfftspc_4
x0_s clk_s d0_s q0_s 0 0 vpwr vpwr jotal_dfftspc_4
c1_f q1_f 0 {cload}
c0_f q0_f 0 {cload}
c1_s q1_s 0 {cload}
c0_s q0_s 0 {cload}

.control
set num_threads=1
tran 1p $&stopv 0 10p

* WINDOW AND MARGIN OF EACH COPY
* The window is the high phase of the internal clock ck at VDD/2, and the margin its end less the
* time qb crosses VDD/2. Where ck or qb never crosses, or Q or qb is not at the captured level just
* before the next rising edge, the margin is minus the window width (minus the CLK width where ck
* never rose), so that a failed capture prints a negative figure rather than none.
let half = vddv/2
let band = 0.1*vddv
let least_margin = 1
let least_width = 1
foreach slew f s
  foreach v 1 0
    if $v = 1
      set qb_edge = fall
    else
      set qb_edge = rise
    end
    let start = start_$slew
    let judge = judge_$slew
    let window_rise = -1
    let window_fall = -1
    let written = -1
    meas tran window_rise when v(x{$v}_{$slew}.ck)=$&half rise=1 td=$&start
    if window_rise > 0
      meas tran window_fall when v(x{$v}_{$slew}.ck)=$&half fall=1 td=$&window_rise
    end
    meas tran written when v(x{$v}_{$slew}.qb)=$&half $qb_edge=1 td=$&start
    meas tran q_end find v(q{$v}_{$slew}) at=$&judge
    meas tran qb_end find v(x{$v}_{$slew}.qb) at=$&judge
    let wrong = 0
    if abs(q_end - $v*vddv) > band
      let wrong = 1
    end
    if abs(qb_end - (1 - $v)*vddv) > band
      let wrong = 1
    end
    let width = 0
    if (window_rise > 0) & (window_fall > 0)
      let width = window_fall - window_rise
      let margin = window_fall - written
      if (written < 0) | (wrong = 1)
        let margin = -width
      end
    else
      let margin = -width_{$slew}v
    end
    let ps = margin*1e12
    echo "dfftspc_4_margin_{$v}_{$slew}_ps = $&ps"
    let ps = width*1e12
    echo "dfftspc_4_window_{$v}_{$slew}_ps = $&ps"
    let least_margin = (least_margin + margin - abs(least_margin - margin))/2
    let least_width = (least_width + width - abs(least_width - width))/2
  end
end
let ps = least_margin*1e12
echo "dfftspc_4_capture_margin_ps = $&ps"
let ps = least_width*1e12
echo "dfftspc_4_pulse_width_ps = $&ps"
.endc

.end
