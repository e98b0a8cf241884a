* clock_slew: capture and Q excursion of jotal_dfftspc_4 at the largest clock slew, beside dfxtp_4

* The clock slew is clk_slew_max (20% to 80%). D moves with a 0.1 ns slew late in the low phase,
* 2 ns before the capturing edge's 50% point. The first edge stores the old value.
.param ramp = {clk_slew_max/0.6}
.param dramp = {0.1n/0.6}
.param cload = 20f
.param phase = {ramp + 2n}
.param e1 = {ramp}
.param e2 = {e1 + 2*phase}
.param e3 = {e2 + 2*phase}
.param move = {e2 - 2n}
.param stop = {e3 + phase}
.csparam stopv = {stop}
.csparam fallv = {e1 + phase}
.csparam judgev = {e3 - ramp/2}
.csparam vddv = {vdd}

* SUPPLY AND CLOCK
vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {e1-ramp/2} 0 {e1+ramp/2} {vdd} {e1+phase-ramp/2} {vdd} {e1+phase+ramp/2} 0
+ {e2-ramp/2} 0 {e2+ramp/2} {vdd} {e2+phase-ramp/2} {vdd} {e2+phase+ramp/2} 0
+ {e3-ramp/2} 0 {e3+ramp/2} {vdd} {e3+phase-ramp/2} {vdd} {e3+phase+ramp/2} 0)

* DATA
* d01 captures 1 after 0 and d10 0 after 1. d00 and d11 never move.
vd01 d01 0 pwl(0 0 {move-dramp/2} 0 {move+dramp/2} {vdd})
vd10 d10 0 pwl(0 {vdd} {move-dramp/2} {vdd} {move+dramp/2} 0)
vd00 d00 0 0
vd11 d11 0 {vdd}

* CELLS UNDER TEST
x01_dfftspc_4 clk d01 q01_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
x10_dfftspc_4 clk d10 q10_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
x00_dfftspc_4 clk d00 q00_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
x11_dfftspc_4 clk d11 q11_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
x01_dfxtp_4 clk d01 0 0 vpwr vpwr q01_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
x10_dfxtp_4 clk d10 0 0 vpwr vpwr q10_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
x00_dfxtp_4 clk d00 0 0 vpwr vpwr q00_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
x11_dfxtp_4 clk d11 0 0 vpwr vpwr q11_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
c01_dfftspc_4 q01_dfftspc_4 0 {cload}
c10_dfftspc_4 q10_dfftspc_4 0 {cload}
c00_dfftspc_4 q00_dfftspc_4 0 {cload}
c11_dfftspc_4 q11_dfftspc_4 0 {cload}
c01_dfxtp_4 q01_dfxtp_4 0 {cload}
c10_dfxtp_4 q10_dfxtp_4 0 {cload}
c00_dfxtp_4 q00_dfxtp_4 0 {cload}
c11_dfxtp_4 q11_dfxtp_4 0 {cload}

.control
set num_threads=1
tran 1p $&stopv 0 10p

* CAPTURE
* Q must hold the old value just before the capturing edge and the new one just before the next.
foreach c dfftspc_4 dfxtp_4
  meas tran old01 find v(q01_$c) at=$&fallv
  meas tran old10 find v(q10_$c) at=$&fallv
  meas tran new01 find v(q01_$c) at=$&judgev
  meas tran new10 find v(q10_$c) at=$&judgev
  let captured = 1
  if (old01 > 0.1*vddv) | (new01 < 0.9*vddv) | (old10 < 0.9*vddv) | (new10 > 0.1*vddv)
    let captured = 0
  end
  echo "{$c}_capture = $&captured"

  * EXCURSION OF Q WITH D EQUAL TO Q, OVER THE SECOND AND THIRD EDGES
  meas tran high00 max v(q00_$c) from=$&fallv to=$&stopv
  meas tran low11 min v(q11_$c) from=$&fallv to=$&stopv
  let high = high00/vddv*100
  let low = (vddv - low11)/vddv*100
  let glitch = (high + low + abs(high - low))/2
  echo "{$c}_glitch_pct = $&glitch"
end

* DIP OF qb WHILE CAPTURING 0 AFTER 0
meas tran qb_low min v(x00_dfftspc_4.qb) from=$&fallv to=$&stopv
let dip = (vddv - qb_low)/vddv*100
echo "dfftspc_4_qb_dip_pct = $&dip"
.endc

.end
