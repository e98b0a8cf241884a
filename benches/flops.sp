* flops: clock-to-Q, setup, hold and D-to-Q of jotal_dfftspc_4 beside sky130_fd_sc_hd__dfxtp_4

* Slews are 20% to 80%, so the full ramp is the slew over 0.6. Three rising edges: the first stores
* the old value, the second captures the new one and is measured, and Q must keep it up to the third.
* The high phase is 2 ns, so that a half-written node has time to move Q before it is judged.
.param slew = 0.1n
.param ramp = {slew/0.6}
.param cload = 20f
.param e1 = 0.3n high = 2n low = 1.5n
.param e2 = {e1+high+low}
.param e3 = {e2+high+low}
.param stop = {e3+ramp}
.csparam e2v = {e2}
.csparam e3v = {e3}
.csparam stopv = {stop}
.csparam rampv = {ramp}
.csparam vddv = {vdd}

* SUPPLY AND CLOCK
vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {e1-ramp/2} 0 {e1+ramp/2} {vdd} {e1+high-ramp/2} {vdd} {e1+high+ramp/2} 0
+ {e2-ramp/2} 0 {e2+ramp/2} {vdd} {e2+high-ramp/2} {vdd} {e2+high+ramp/2} 0 {e3-ramp/2} 0 {e3+ramp/2} {vdd})

* DATA, ONE SOURCE PER CELL
* D starts at d0, moves to d1 at t1 and to d2 at t2 (50% points).
.param d0_dfftspc_4 = 0 d1_dfftspc_4 = 0 d2_dfftspc_4 = 0 t1_dfftspc_4 = 1 t2_dfftspc_4 = 2
.param d0_dfxtp_4 = 0 d1_dfxtp_4 = 0 d2_dfxtp_4 = 0 t1_dfxtp_4 = 1 t2_dfxtp_4 = 2
vd_dfftspc_4 d_dfftspc_4 0 pwl(0 {d0_dfftspc_4} {t1_dfftspc_4-ramp/2} {d0_dfftspc_4} {t1_dfftspc_4+ramp/2} {d1_dfftspc_4} {t2_dfftspc_4-ramp/2} {d1_dfftspc_4} {t2_dfftspc_4+ramp/2} {d2_dfftspc_4})
vd_dfxtp_4 d_dfxtp_4 0 pwl(0 {d0_dfxtp_4} {t1_dfxtp_4-ramp/2} {d0_dfxtp_4} {t1_dfxtp_4+ramp/2} {d1_dfxtp_4} {t2_dfxtp_4-ramp/2} {d1_dfxtp_4} {t2_dfxtp_4+ramp/2} {d2_dfxtp_4})

* CELLS UNDER TEST
* Each cell drives 20 fF, and a copy of it drives the D pin of a third, for the shift margin.
xj clk d_dfftspc_4 q_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
cj q_dfftspc_4 0 {cload}
xj1 clk d_dfftspc_4 own_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
xj2 clk own_dfftspc_4 next_dfftspc_4 0 0 vpwr vpwr jotal_dfftspc_4
xk clk d_dfxtp_4 0 0 vpwr vpwr q_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
ck q_dfxtp_4 0 {cload}
xk1 clk d_dfxtp_4 0 0 vpwr vpwr own_dfxtp_4 sky130_fd_sc_hd__dfxtp_4
xk2 clk own_dfxtp_4 0 0 vpwr vpwr next_dfxtp_4 sky130_fd_sc_hd__dfxtp_4

.control
set num_threads=1

* Vectors that must outlive a transient are kept in the const plot, because each run opens a plot of
* its own, and are made there before the first run, because let const.name only sets one that exists.
* The names put the cell last, where the control language substitutes it.
let half = vddv/2
let band = 0.1*vddv
let push = 1.1
let steps = 10
let settled = 0.55e-9
let tstart = e2v - rampv/2
let bad = 0
let done = 0
let n = 0
let new = 0
let old = 0
let entry = 0
foreach c dfftspc_4 dfxtp_4
  foreach name ref lo hi point found_1 found_2 found_3 d_to_q shift_margin
    let {$name}_$c = 0
  end
  foreach name cq own setup hold
    let {$name}_rise_$c = 0
    let {$name}_fall_$c = 0
  end
end

foreach nv 1 0
  if $nv = 1
    set dir = rise
    set other = fall
  else
    set dir = fall
    set other = rise
  end
  let const.new = $nv*vddv
  let const.old = (1 - $nv)*vddv
  let const.entry = $nv*(vddv - band) + (1 - $nv)*band

  * REFERENCE CLOCK-TO-Q, D 0.8 ns AHEAD OF THE EDGE
  foreach c dfftspc_4 dfxtp_4
    alterparam d0_{$c} = $&old
    alterparam d1_{$c} = $&new
    alterparam d2_{$c} = $&new
    let t = e2v - 0.8e-9
    alterparam t1_{$c} = $&t
    alterparam t2_{$c} = 1
  end
  reset
  tran 1p $&stopv 0 10p
  foreach c dfftspc_4 dfxtp_4
    meas tran ref when v(q_$c)=$&half $dir=1 td=$&tstart
    let const.ref_$c = ref - e2v
    let const.cq_{$dir}_$c = ref - e2v
    meas tran own when v(own_$c)=$&half $dir=1 td=$&tstart
    let const.own_{$dir}_$c = own - e2v
  end

  * SEARCHES
  * Kind 1 is setup by 10% push-out, kind 2 the hold of a capture that moves Q, and kind 3 the hold
  * with D equal to the old Q. The first two points are the ends of the range, which must fail and
  * pass. Kind 3 starts at the hold of kind 2 and is only searched for a cell that fails there.
  foreach kind 1 2 3
    let const.done = 0
    foreach c dfftspc_4 dfxtp_4
      let const.hi_$c = 1.0e-9
      if $kind = 1
        let const.lo_$c = -0.4e-9
        let const.hi_$c = 0.6e-9
      end
      if $kind = 2
        let const.lo_$c = -0.35e-9
      end
      if $kind = 3
        let const.lo_$c = found_2_$c
      end
    end
    let const.n = -2
    while n < steps
      foreach c dfftspc_4 dfxtp_4
        if n = -2
          let const.point_$c = lo_$c
        else
          if n = -1
            let const.point_$c = hi_$c
          else
            let const.point_$c = (lo_$c + hi_$c)/2
          end
        end
        if $kind = 1
          alterparam d0_{$c} = $&old
          alterparam d2_{$c} = $&new
          let t = e2v - point_$c
          alterparam t1_{$c} = $&t
          alterparam t2_{$c} = 1
        else
          if $kind = 2
            alterparam d0_{$c} = $&old
          else
            alterparam d0_{$c} = $&new
          end
          alterparam d2_{$c} = $&old
          let t = e2v - settled
          alterparam t1_{$c} = $&t
          let t = e2v + point_$c
          alterparam t2_{$c} = $&t
        end
      end
      reset
      tran 1p $&stopv 0 10p

      * JUDGE EACH CELL
      * Q must reach the new value and stay within 10% of VDD of it up to the next rising edge, and
      * where it moves, do so within 10% of the reference clock-to-Q.
      foreach c dfftspc_4 dfxtp_4
        let ok = 0
        if $kind = 3
          meas tran low_q min v(q_$c) from=$&tstart to=$&e3v
          meas tran high_q max v(q_$c) from=$&tstart to=$&e3v
          let moved = $nv*(vddv - low_q) + (1 - $nv)*high_q
          if moved <= band
            let ok = 1
          end
        else
          let tq = -1
          meas tran tq when v(q_$c)=$&half $dir=1 td=$&tstart
          if tq > 0
            let tb = -1
            meas tran tb when v(q_$c)=$&entry $dir=1 td=$&tq
            if tb > 0
              meas tran low_q min v(q_$c) from=$&tb to=$&e3v
              meas tran high_q max v(q_$c) from=$&tb to=$&e3v
              let moved = $nv*(vddv - low_q) + (1 - $nv)*high_q
              if (moved <= band) & (tq - e2v <= push*ref_$c)
                let ok = 1
              end
            end
          end
        end
        if n = -2
          if ok = 1
            if $kind = 3
              let const.hi_$c = lo_$c
              let const.done = done + 1
            else
              let const.bad = bad + 1
            end
          end
        else
          if n = -1
            if ok = 0
              let const.bad = bad + 1
            end
          else
            if ok = 1
              let const.hi_$c = point_$c
            else
              let const.lo_$c = point_$c
            end
          end
        end
      end
      let const.n = n + 1
      if done = 2
        break
      end
    end
    foreach c dfftspc_4 dfxtp_4
      let const.found_{$kind}_$c = hi_$c
    end
  end

  * Setup is of D moving to the new value, and hold of D leaving it
  foreach c dfftspc_4 dfxtp_4
    let const.setup_{$dir}_$c = found_1_$c
    let const.hold_{$other}_$c = (found_2_$c + found_3_$c + abs(found_2_$c - found_3_$c))/2
  end
end

* A search whose range did not hold its boundary voids the run through a measure that cannot succeed.
if bad > 0
  echo "flops: $&bad search ranges did not hold their boundary"
  meas tran search_range_missed when v(vpwr)=-1
end

* FIGURES
foreach c dfftspc_4 dfxtp_4
  let rise = setup_rise_$c + cq_rise_$c
  let fall = setup_fall_$c + cq_fall_$c
  let const.d_to_q_$c = (rise + fall + abs(rise - fall))/2
  let own = (own_rise_$c + own_fall_$c - abs(own_rise_$c - own_fall_$c))/2
  let hold = (hold_rise_$c + hold_fall_$c + abs(hold_rise_$c - hold_fall_$c))/2
  let const.shift_margin_$c = own - hold
  foreach figure cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall own_rise own_fall d_to_q shift_margin
    let ps = {$figure}_$c*1e12
    echo "{$c}_{$figure}_ps = $&ps"
  end
end
let ratio = d_to_q_dfftspc_4/d_to_q_dfxtp_4
echo "dfftspc_4_d_to_q_ratio = $&ratio"
.endc

.end
