* retention: jotal_dfftspc_4 holding its state with the clock stopped for half a period of fclk_min

* Eight copies store 0 or 1 at the rising edge e1, then hold CLK high (from e1) or low (from the
* falling edge f1) for half a period of fclk_min. In half of them D moves to the other value 1 ns
* after the edge that starts the hold, which is past the hold time at every corner.
.param ramp = {0.1n/0.6}
.param cload = 20f
.param e1 = 1n
.param f1 = {e1 + 2n}
.param hold = {0.5/fclk_min}
.param stop = {f1 + hold}
.csparam stopv = {stop}
.csparam holdv = {hold}
.csparam e1v = {e1}
.csparam f1v = {f1}
.csparam vddv = {vdd}

* SUPPLY AND CLOCKS
* ck1 stays high after e1 and ck0 low after f1.
vpwr vpwr 0 {vdd}
vck1 ck1 0 pwl(0 0 {e1-ramp/2} 0 {e1+ramp/2} {vdd})
vck0 ck0 0 pwl(0 0 {e1-ramp/2} 0 {e1+ramp/2} {vdd} {f1-ramp/2} {vdd} {f1+ramp/2} 0)

* DATA
* d<phase><stored><moved>: D stores the value, and when moved inverts 1 ns into the held phase.
vd100 d100 0 0
vd110 d110 0 {vdd}
vd000 d000 0 0
vd010 d010 0 {vdd}
vd101 d101 0 pwl(0 0 {e1+1n-ramp/2} 0 {e1+1n+ramp/2} {vdd})
vd111 d111 0 pwl(0 {vdd} {e1+1n-ramp/2} {vdd} {e1+1n+ramp/2} 0)
vd001 d001 0 pwl(0 0 {f1+1n-ramp/2} 0 {f1+1n+ramp/2} {vdd})
vd011 d011 0 pwl(0 {vdd} {f1+1n-ramp/2} {vdd} {f1+1n+ramp/2} 0)

* CELLS UNDER TEST
x100 ck1 d100 q100 0 0 vpwr vpwr jotal_dfftspc_4
x110 ck1 d110 q110 0 0 vpwr vpwr jotal_dfftspc_4
x101 ck1 d101 q101 0 0 vpwr vpwr jotal_dfftspc_4
x111 ck1 d111 q111 0 0 vpwr vpwr jotal_dfftspc_4
x000 ck0 d000 q000 0 0 vpwr vpwr jotal_dfftspc_4
x010 ck0 d010 q010 0 0 vpwr vpwr jotal_dfftspc_4
x001 ck0 d001 q001 0 0 vpwr vpwr jotal_dfftspc_4
x011 ck0 d011 q011 0 0 vpwr vpwr jotal_dfftspc_4
c100 q100 0 {cload}
c110 q110 0 {cload}
c101 q101 0 {cload}
c111 q111 0 {cload}
c000 q000 0 {cload}
c010 q010 0 {cload}
c001 q001 0 {cload}
c011 q011 0 {cload}

* Gear integration, because the trapezoidal rule rang on x at the long steps of the hold, by up to
* 18 mV on either side of its rail, and hid the keepers' offsets of tens of microvolts.
.option method=gear

.control
set num_threads=1
tran 1n $&stopv 0 20n

* LEVEL OF EVERY NODE IN THE HELD STATE
* With clock level c, stored value v and D at d: x = !d & (!c | !v), y = !c | v, qb = !v and Q = v.
* Each node is judged from 10 ns after the clock edge that starts its copy's hold (9 ns after D
* moves) to the end of the hold.
let worst = 0
let worst_x = 0
let worst_y = 0
let worst_qb = 0
let worst_q = 0
foreach c 1 0
  foreach v 0 1
    foreach m 0 1
      let d = $v + $m - 2*$v*$m
      let level_x = (1 - d)*(1 - $c*$v)
      let level_y = 1 - $c*(1 - $v)
      let level_qb = 1 - $v
      let level_q = $v
      let from = $c*(e1v + 10e-9) + (1 - $c)*(f1v + 10e-9)
      let to = from + holdv - 10e-9
      foreach node x y qb
        meas tran low min v(x{$c}{$v}{$m}.$node) from=$&from to=$&to
        meas tran high max v(x{$c}{$v}{$m}.$node) from=$&from to=$&to
        let level = level_$node
        let moved = level*(vddv - low) + (1 - level)*high
        let worst_{$node} = (worst_$node + moved + abs(worst_$node - moved))/2
      end
      meas tran low min v(q{$c}{$v}{$m}) from=$&from to=$&to
      meas tran high max v(q{$c}{$v}{$m}) from=$&from to=$&to
      let moved = level_q*(vddv - low) + (1 - level_q)*high
      let worst_q = (worst_q + moved + abs(worst_q - moved))/2
    end
  end
end
foreach node x y qb q
  let droop = worst_$node/vddv*100
  echo "dfftspc_4_droop_{$node}_pct = $&droop"
  let worst = (worst + worst_$node + abs(worst - worst_$node))/2
end
let droop = worst/vddv*100
echo "dfftspc_4_droop_pct = $&droop"
.endc

.end
