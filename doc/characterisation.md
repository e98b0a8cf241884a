# Characterisation grid

Every combinational table is characterised on one grid of input slew and load, and
the flip-flops' clock-to-Q tables will use the same grid. Both axes are geometric,
as in the kit's own libraries.

| Axis | Points | Range |
|---|---|---|
| input slew (20% to 80%) | 10 | 0.01 to 1.5 ns |
| load | 12 | 0.5 fF to the cell's max_capacitance |

The counts live in `characterise/settings.toml`. They were chosen by the error that
OpenSTA's interpolation leaves between the points, not by a count.

## Interpolation check

Signoff's arcs check compares each table with ngspice at one grid point, so it cannot
see a table that is exact at its points and wrong between them. The characteriser
therefore also simulates every cell at the geometric midpoint of each pair of
neighbouring grid points, in the same ngspice session as the grid so that the models
are loaded once. `make interpolation` then runs OpenSTA on a one-instance netlist of
each cell, with `set_input_transition`, `set_load` and `report_dcalc` at each midpoint,
and compares its delay and transition with ngspice. A value misses when it is off by
more than 5% and by more than 2 ps, the arcs tolerance of the requirements. The check
prints the worst point of every table and fails on any miss.

A miss that a finer grid does not remove may be listed in `signoff/pending` as
`interpolation:CELL/CORNER/TABLE` with its figure. The check then reports it as a
listed miss without failing, and it fails on a listed row whose table no longer misses.
No such row is listed now.

## Sizing runs

Each run below is `make characterise liberty interpolation` on the code of commit
6e60460 with only the two point counts changed. The make run stops at the first
corner that fails, so ss was checked only for the two grids that passed at tt.

| Slew points | Load points | Tables missed at tt | Worst point at tt |
|---|---|---|---|
| 7 | 7 | 4 of 4 | cell_fall at 0.988 ns and 11.87 fF, -12.13% (-4.16 ps) |
| 9 | 7 | 3 of 4 | cell_fall at 1.097 ns and 42.13 fF, -8.49% (-8.98 ps) |
| 10 | 7 | 3 of 4 | cell_fall at 1.136 ns and 42.13 fF, -8.18% (-8.66 ps) |
| 7 | 10 | 1 of 4 | cell_fall at 0.988 ns and 22.36 fF, -7.28% (-4.57 ps) |
| 8 | 12 | 1 of 4 | cell_fall at 1.049 ns and 11.20 fF, -7.10% (-2.17 ps) |
| 9 | 12 | none | cell_fall at 1.097 ns and 22.36 fF, -4.75% (-2.91 ps) |
| 10 | 12 | none | cell_fall at 1.136 ns and 22.36 fF, -4.29% (-2.60 ps) |

The error sits at slow input slews and small loads, where jotal_inv_8's output falls
while its input is still ramping and the fall delay turns negative at 1.5 ns. Adding
load points helped more than adding slews. We took 10 by 12 for its margin over 9 by
12. With it the worst point of ss is cell_rise at 1.136 ns and 177.7 fF, -2.76%
(-15.55 ps).

## Time

With 10 by 12 points a corner of jotal_inv_8 takes 120 grid transients and 99
midpoint transients. In the same run, with both corners side by side on 8 cores,
tt took 130 s and ss 134 s, model loading included, against a budget of 900 s a
corner.

## Flip-flops

A rising-edge flip-flop (jotal_dfftspc_4, jotal_dffpl_4) gets its CLK to Q tables on the same slew and load grid
as the combinational cells, with midpoints for the interpolation check, and its constraints on a
3 by 3 grid of clock and data slew (0.01, 0.5 and 1.5 ns) with 4 fF on Q.

Every characterisation session, the step check, the history check and the plain-deck cross-checks of the
tests run ngspice with the set lines of the kit's ngspice init (`set ngbehavior=hsa` and `set ng_nomodcheck`,
read from `$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`) and `set num_threads=1`, the mode in which signoff
runs its benches.

Every transient starts from the operating point with CLK low, D at its old level and Q set by `.ic`.
For our TSPC cell that fixes every stored node, because while CLK is low the p-latch drives x, the
precharge drives y and qb follows Q through its keeper. The measured rising edge is followed by a
falling edge and a second rising edge. Q must reach the new value and stay within 10% of its rail up
to the second rising edge, or the point fails whatever its clock-to-Q. The clock stays high for at least 2 ns
after the measured edge. A hold that returns D early can leave the precharged node half discharged,
and its weak keeper then settles it, either way, long after Q has first moved. A first run held the
clock high for the ramp and 0.5 ns only, and gave a hold (ss, 0.5 ns clock slew, D rising) of 357.1
ps that signoff's arcs check, whose clock stays high for 2 ns, found still failing at 375 ps.

| Figure | How it is found |
|---|---|
| clock-to-Q and transition | one transient a grid point: Q rises at the first rising edge and falls at the second, and D moves inside the low phase between them |
| reference clock-to-Q | D settled 1.5 data ramps plus 0.3 ns before the edge, one run for each slew pair, D edge and start |
| setup | secant search (`search.constraint`) for the offset at which clock-to-Q is 10% over the reference, to 1 ps. The clocked start then runs its own reference and one capture at that offset, and is searched only where that capture fails |
| hold | the same search on the time at which D returns after the edge. One more run then holds D at the old Q before the edge and moves it at that hold (S1). If Q keeps its value the hold stands, otherwise a pass/fail search above it gives the larger hold. The clocked start then runs its reference and both captures at that hold, and is searched only where one of them fails |
| min_pulse_width | 1.25 (`pulse_guard`) times the shortest high phase after the capturing edge, and the shortest low phase before it, that captures both values |
| Q edge energy | charge from VPWR over the clock's high phase, less leakage and, for a rising Q, the load's C V² |
| CLK and D energy | a clock pulse with D and Q at rest, for each level of D, and a D pulse with CLK low, at the three constraint slews |
| capacitance | charge over swing of CLK and D at 0.01 ns |
| leakage | the operating point of each of the eight states of CLK, D and Q |

jotal_dffpl_4 is characterised the same way, with its storage nodes and pulse nets (m, mb, p, pb, dd) as
`state_nodes`. Its entry also sets `settle_ns = 1.0` and `low_ns = 0.6`, which replace the 0.5 ns that
Q is given to settle after a clock ramp and the 0.3 ns of a low phase. Its clock-to-Q at ss with no
load is about 0.57 ns, and its pulse chain needs about 0.4 ns after a falling clock before the next
rising edge makes a pulse. With the defaults, the first run stopped at the first ss grid point because
Q had not risen within the high phase.

The clock's energy carries a `when` for each level of D, because while D is 0 the precharged node
discharges on every rising edge (123.1 fJ a cycle at tt and 0.01 ns, against 53.3 fJ with D at 1).

Leakage is read from operating points, because a weakly held stack node settles for tens of ns after
an edge and a transient's supply current carries errors as large as the leakage. Q and the inner nets
of `state_nodes` are given as nodesets at the level that clocking would leave, and are checked after
the operating point. A state that draws more than 20 times the least one is refused, since an inner
node between the rails can leave every pin on its rail.

Searches are warm-started from the neighbouring grid point (R10):
- the grid is walked a clock slew at a time, in alternating direction;
- a point starts from the point one clock slew back, moved by as much as the last finished point of its row moved;
- along the first row, a point starts from a straight line in data ramp through the two nearest points;
- a pulse-width search starts from the previous clock slew's result plus half the difference of the clock ramps;
- the hold with D steady and the second value of a pulse width are searched only where they fail at the figure already found.

Each setup and hold in the Liberty is the larger of two searches, one from the long-idle operating point
and one after a rising edge 4 ns earlier at 50% duty (`PERIOD` in `jotal/characterise/sequential.py`).

### History check

`python3 -m jotal.characterise.historycheck build/characterise/CORNER/results.json CELL` searches every
setup and hold of a flop again, once from each start, in the kit's mode and with the search step, and
fails where the results (which the Liberty holds) lie below a search by more than 5% and more than 2 ps.
On the results of commit 074b76f it made 72 searches for each flop at each corner, 288 in all, and none
lay above the results; the four runs took 5 to 6.5 minutes side by side. Run on a copy of the ss results
of jotal_dfftspc_4 with the hold of a rising D at 0.01 ns clock and 1.5 ns data set back to -67.6 ps (the
Liberty of commit 9b59ea6), it reported that point as a miss from both starts (-32.9 and -34.9 ps) and
exited with 1. It takes about 400 transients a flop and corner, so it is run by hand after a change to
the searches or the cell, not in `make`.

### Search step

The searches run with a step limit of 5 ps (`max_step_ps`) instead of the tables' 0.99 ps.
`python3 -m jotal.characterise.stepcheck build/characterise/CORNER/results.json jotal_dfftspc_4`
searches every constraint of a corner again to 0.1 ps, once with each step limit, and fails when any
of them moves by the search tolerance (1 ps) or more.

It searches each setup and hold from the start that gave its value. On the results of commit 074b76f,
none of the 42 constraints of a corner moved by more than 0.34 ps at tt or 0.35 ps at ss for
jotal_dfftspc_4, or 0.40 and 0.35 ps for jotal_dffpl_4. The four checks ran side by side and took 511 to
565 transients and 14 to 18 minutes each, so the check is run by hand after a change to the searches or
the cell, not in `make`.

### Table step

The flop's clock-to-Q tables, input pins and midpoints run with a step limit of 2.99 ps, and jotal_inv_8's tables keep 0.99 ps. Q's fastest edge takes about 19 ps, while the inverter's smallest transitions are near 4 ps. A trial at both corners with 2.99 ps moved no value of the flop's tables, pins or midpoints by more than 0.17 ps (a fall transition of 20 ps, 0.8%) against the results of 0.99 ps, and no delay by more than 0.07 ps. The constraints do not use this step and came out the same. A trial of the inverter at 1.99 ps moved a fall transition of 4.1 ps by 0.2 ps (5%), so the inverter keeps 0.99 ps. Like 0.99 ps, 2.99 ps is no whole picosecond (B7).

In `make characterise` at the commit that made the change, run under `taskset -c 2-7` beside other work, the flop's grid took 141 and 144 s and its midpoints 100 and 117 s at tt and ss, against 288, 281, 200 and 230 s with 0.99 ps in `make` at commit 3b05566 on eight cores. The eight parts of both corners took 1557 core-seconds together, against 2041. In CI's clean-clone run of commit 60d20a3 under `taskset -c 0,1`, the stage took 914 s, against 1102 s at commit 9a65b9e, which is still over the plan's 900 s.

### Counts and time

Each corner has an ngspice process for every part: jotal_inv_8 whole, and each flop's grid, constraint
searches and midpoints apart, seven parts in all. `make characterise` starts both corners side by side
with four processes each (`CHARACTERISE_JOBS`). In a single process the flop alone would take 14 minutes at tt and 16 at ss,
the sum of its parts below, which is why the parts are split.

The figures below are from `python3 -m jotal.characterise CORNER jotal_dfftspc_4 --jobs 2`, one corner
at a time, on the netlist that Magic extracted just after commit a0de439 (the first layout of
jotal_dfftspc_4 clean in DRC and LVS). Each part ran on a core of its own.

| Part | tt transients | tt time (s) | ss transients | ss time (s) |
|---|---|---|---|---|
| grid (leakage, input pins, 120 grid points) | 129 | 278 | 129 | 323 |
| constraint searches | 430 | 355 | 469 | 453 |
| midpoints | 99 | 205 | 99 | 204 |

The constraint searches took 18 reference runs at both corners, and 124 and 156 runs for setup, 207
and 206 for hold and 81 and 89 for the pulse widths at tt and ss. That is well inside the 700
transients and 12 minutes a corner of R10. The hold with D steady was searched at 7 of the 18 hold
points at tt and at 4 at ss. Every other one passed at the hold found with D changing.

For the whole characterisation stage, both corners ran side by side under `taskset -c 0-2` with
`python3 -m jotal.characterise CORNER jotal_inv_8 jotal_dfftspc_4 --jobs 4`, followed by the Makefile's
Liberty, interpolation, Verilog and datasheet commands. On those three cores the stage took 870 s, of
which 864 s were the characterisation. Eight cores can only shorten it, and not below its longest part,
the constraint searches at ss (453 s). The results of this run are the same, figure for figure, as those
of the run in the table.

The 2 ns high phase came after these runs. In CI's clean-clone run of commit 8498c57 on 8 cores, the
constraint searches took 429 transients in 415 s at tt and 487 in 469 s at ss, and the stage took
475 s.

The clocked start came later. In `make characterise` at commit 074b76f on 8 cores, the constraint
searches of jotal_dfftspc_4 took 554 transients in 482 s at tt and 615 in 577 s at ss. The clocked start
added 36 reference runs a corner, 47 and 45 captures at the idle values, and its own searches where those
captures failed. For jotal_dffpl_4 they took 466 transients in 393 s and 509 in 428 s. The whole stage took 591 s.

### Output load

The kit's sky130_fd_sc_hd__dfxtp_4 states a max_capacitance of 0.547 pF at tt and 0.345 pF at ss,
each about where its Q rise transition reaches its max_transition of 1.5 ns. We keep one load grid for
both corners, so max_capacitance is 0.4 pF. At that load our Q rise transition is 1.01 ns at tt and
1.30 ns at ss. A first run at 0.5 pF gave 1.59 ns at ss on an earlier schematic.
