Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
only faults they could show, each with the case that fails. The plan was then
fixed, and no requirement was eased. The tables below keep the result. A later
change to the architecture gets the same review and adds its rows here.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The TSPC margins bench clocked CLK at a min_pulse_width equal to the shortest width that still captures. The nominal margin was then close to zero, and about half of 50 mismatch samples would fail the binding rows.
     - high
     - min_pulse_width is 1.25 times the boundary found by the search, which stays below 1/0.7 so that a pulse 30% short still fails in signoff. The bench drives CLK at that width.
     - Built for jotal_dfftspc_4. The characteriser writes 1.25 times the shortest capturing phase as min_pulse_width, and the margins bench drives CLK at that width, read from the Liberty at a 0.1 ns clock slew and at clk_slew_max (``tests/test_benches.py`` holds the corner parameters to the Liberty). In ``signoff run signoff/jotal.toml`` at commit 9b59ea6, the least capture margin of 50 samples at tt was 103.2 ps (seed 5).
   * - R2
     - Moving a table value 0.005 um past its limit does not change the drawing for licon.12, licon.13 and licon.17, nor for centred licon.5c and licon.7 at most widths. For licon.15 the drawing and our deck's limit move together. Such faults cannot fire, and signoff's fault check fails.
     - high
     - Table-shift faults are used only where the value sets a drawn edge, and the sweep includes tight strip widths (0.29 + 0.34 k um). The other rules get structures drawn directly. Our deck takes its limits from SKY130 Process Design Rules, licon, and rule_sources.py compares them with the table.
     - Built. Eighteen [[fault]] entries in ``signoff/pcells.toml``, caught in the faults check of ``signoff run signoff/pcells.toml``, and ``tests/test_extra_drc.py`` on the structures of ``tests/cases/rules``.
   * - R3
     - In floating point, floor((0.63 - 0.12 - 0.17) / 0.34) is 0, so a 0.63 um strip got one licon instead of two. Widths of 0.97, 1.65, 3.01 and 5.39 um fail the same way.
     - high
     - All PCell arithmetic is done in integer database units.
     - Built. Pytest case of licon counts at W = 0.42, 0.62, 0.63, 0.97, 1.00, 1.31, 3.01 and 5.39 um in ``tests/test_fet.py``.
   * - R4
     - With the pulse chain shortened, the storage node never crosses VDD/2. The measure returns nothing and voids the run, and unlabelled inner nets cannot be probed in a layout fault. A crash does not count as a catch.
     - high
     - Every figure has a value in every run, and a failed capture prints minus the window width. P, its complement, the delayed D, the internal clock and the storage nodes are labelled in the top cell.
     - Partly built. The margins bench prints minus the window width for a failed capture of jotal_dfftspc_4, and minus the CLK width where the internal clock never rises. Nominal runs of ``signoff sim signoff/jotal.toml margins --corner tt --samples 0`` with ``--at dfftspc_4_min_high_100ps=0.06e-9`` and ``0.12e-9`` printed -60 and -107.9 ps, and neither run was void. ``tests/test_bench_decks.py`` repeats both, a run at 0.15 ns in which only the copy capturing 0 captures, and a capturing run at 0.16 ns. jotal_dffpl_4 carries li1 labels on ckb, ck, ckd, p, pb, dd, m and mb in its top cell, and ``signoff extract`` keeps each of them as a net name. The shortened pulse chain [[fault]], which must fail spec:dffpl_4_capture_margin, waits for the margins bench's lines for jotal_dffpl_4.
   * - R5
     - ``tapcell -distance 28`` placed taps 55.7 um apart inside rows and none in the first 27.6 um of a row, so Magic reports LU.2 and LU.3 in the routed block.
     - high
     - tapcell.tcl passes half the pitch (14 um) and uses jotal_tap as the end cap. taps.py measures the distance from every cell to the nearest tap of its well, row ends included.
     - Not built yet. The routed block in signoff (Magic LU rules) and pytest of taps.py at 14.9 and 15.0 um.
   * - R6
     - A flop as wide as dfxtp_4 takes 19 sites, which is 47.5456 um2 and above the stated 47.5 um2. A flop with reset, keepers and a clock buffer does not fit in 19 sites with one device row.
     - medium
     - The limit is 47.6 um2 (19 sites). Flops use two device rows per well, and a floorplan is drawn before the layout.
     - Partly built. The template check refuses a flop wider than 19 sites (``tests/test_template.py``), and jotal_dfftspc_4 and jotal_dffpl_4 are drawn in 19 sites with two device rows in each half. Their spec rows stay pending with a 'tool:' reason, because signoff measures the row's figure over the whole layout rather than the outline.
   * - R7
     - A passing removal leaves Q at its reset value. There is no clock-to-Q to push out, so the search has nothing to measure on its passing side.
     - high
     - Removal and the RESET_B pulse are searched as pass or fail.
     - Partly built. The pass-or-fail search is in ``jotal/characterise/search.py`` with pytest cases on a step in both directions (``tests/test_search.py``). Signoff's arcs on jotal_dfrtspc_4 wait for the cell.
   * - R8
     - Sweep FETs with no tap nearby trip LU.2, LU.3 and nwell.4 in Magic. Separate ground nets for bodies and ptaps are shorted by the substrate, and LVS cannot match.
     - high
     - The sweep has taps or guard rings within 14 um, one substrate net and an ntap in every nwell. The fet PCell gets a body-tie option.
     - Built. DRC in both engines and LVS of the sweep cells in ``signoff run signoff/pcells.toml``.
   * - R9
     - A trial pulsed latch with a three-inverter chain gave a 164 ps pulse, a hold near 210 ps and a least clock-to-Q near 197 ps, which is a shift margin of about -13 ps. A clock slew of 1.5 ns cut the pulse by 40%.
     - high
     - D is delayed by at least 30 ps inside the cell with long-L devices. The pulse width lies between the write time plus spread and the next cell's write and output time plus the D delay. The margins bench runs at both clock slews.
     - Partly built. jotal_dffpl_4 delays D by two long-L inverters (92 and 121 ps at tt in the extracted cell), and the design note budgets the pulse between both bounds at tt and ss and at both clock slews, from ``benches/dffpl_4_sizing.py`` at commit a31838e. The extracted cell's pulse was 179 to 184 ps at tt with both clock slews, and in 50 samples it outlasted the write time by at least 47.8 ps at tt and 54.7 ps at ss. The rows flops.dffpl_4_shift_margin and the margins rows wait for the benches' lines for the cell.
   * - R10
     - Plain bisection for setup, hold, recovery and removal takes about 1,900 transients a corner, or 27 minutes against a budget of 15.
     - medium
     - A secant search warm-started from the neighbouring grid point, with one reference clock-to-Q per slew pair, needs about 700 transients. The characteriser prints its counts and times.
     - Built for jotal_dfftspc_4. Its constraint searches took 429 transients in 399 s at tt and 487 in 466 s at ss, in ``make characterise`` on 8 cores on 2026-12-20.
   * - R11
     - Signoff's own simulations (mismatch samples, fault copies, logic and arcs) add up to about 34 core-minutes, and a 2-core machine would run past 60 minutes.
     - high
     - The budget is counted for 8 and for 2 cores. One margins bench holds all flops, fault builds never characterise, and CI is timed on 2 cores at every issue that changes it.
     - Partly built. ``.ci/run`` prints the time of every stage, and it was run once on two cores with taskset. The characterisation and mismatch stages come later.
   * - R12
     - The retention cross-check (leakage times time over capacitance) predicts volts of droop on a node that a keeper holds within millivolts. It could never catch a factor of two.
     - medium
     - The droop is compared with a second run with the keeper removed, and with the keeper's on-resistance times the leakage with the keeper in.
     - Built. ``jotal/study/retention.py`` (``make retention-study``, in CI after signoff) compares the bench's worst node with Ron times the leakage and, with the keeper removed, with the leakage times the time over the node's capacitance. On the run of commit 9b59ea6 at tt and ss, 125 C, the ratios were 0.999 with the keeper and 0.79 to 1.00 without it, inside the window of 0.707 to 1.414. The study also showed that the first retention bench printed integration ringing on a driven node, not a droop (see the design note of jotal_dfftspc_4).
   * - R13
     - The routed block must use every row cell but was planned ahead of most cells, and nothing stopped CI when the central cells failed.
     - medium
     - The block grows with the library. CI builds the central cells and the block first and stops if they fail. A cell joins the library only once the central cells pass.
     - Partly built. ``.ci/run`` runs the central cells first. The stop on a central-cell failure comes with later stages.

Second reading
--------------

A second reading of the plan and the specification found four more cases in
the sequential cells. They come from reading alone, and nothing was simulated.
None of the parts involved is built yet, so each fix is a rule that the part
must follow when it is written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Hold taken from clock-to-Q push-out misses the real hold failure of jotal_dffpl_4. In the trial (hold near 210 ps, clock-to-Q 197 ps), with Q at 0, D at 1 at the edge and D back to 0 at 180 ps, Q rises on time at 197 ps and then falls again because the latch is still open. The search accepts 180 ps, and shift_margin reads at least +17 ps where it is really -13 ps. The worse shift-register race, with D equal to Q at the edge and changing afterwards, gives no clock-to-Q at all.
     - high
     - A hold point passes only if Q also keeps the captured value until the next rising edge. The search includes D equal to the old Q before the edge, and the largest hold is kept. This applies to the characteriser and to the flops bench.
     - Built for jotal_dfftspc_4 and for dfxtp_4 beside it, in the characteriser and in searches 2 and 3 of ``benches/flops.sp``. In ``signoff run signoff/jotal.toml`` at commit 9b59ea6, the rising-D hold was 143.1 ps at tt and 212.9 ps at ss, and the shift margin 125.8 and 176.1 ps. The characteriser applies the same rule to jotal_dffpl_4, whose Liberty holds at commit 074b76f with 0.01 ns slews are 244.0 and 237.0 ps at tt and 364.9 and 343.0 ps at ss (D rising and falling). ``tests/test_dffpl_4_crosscheck.py`` brackets one hold of each D edge within 5 ps in a plain ngspice deck with both the moving and the steady D. The flops bench's lines for the cell come with its benches.
   * - S2
     - The race margin of jotal_dffpl_4 has no mismatch allowance and no mismatch test. A nominal +17 ps against a sigma of 8 ps on a 164 ps pulse (5% spread) is about 2 sigma. About 2% of stages would race, which is one stage in a 50-stage register. Only the lower pulse bound includes spread, and the margins bench favours a long pulse.
     - high
     - The upper pulse bound includes the mismatch spread. The margins bench simulates two chained jotal_dffpl_4 cells with independent mismatch, and a binding row in the project's own configuration requires a positive race margin in all 50 samples.
     - Partly built. The pulse budget in the design note of jotal_dffpl_4 takes three sigma of the pulse width and of the write time, over 50 samples, off the upper bound and adds them to the lower one. The chained margins bench and its row are listed in ``signoff/pending``.
   * - S3
     - The capture margin can be positive in a sample that does not capture. The storage node crosses VDD/2 3 ps before the pulse ends, the inverter it drives has not switched yet, the keeper restores the old value, and the bench prints +3 ps.
     - high
     - Every sample also reads Q and the storage node just before the next rising edge. If either is wrong, the figure is minus the window width whatever the crossing time.
     - Built for jotal_dfftspc_4 in ``benches/margins.sp`` (Q and qb within 10% of VDD of the captured level). In the nominal run with a 0.12 ns pulse of row R4, Q was at the old level before the next edge and the figure is minus the window width. A run in which qb crosses inside the window and its keeper then restores the old value has not been produced, and all 50 samples of the run of commit 9b59ea6 captured.
   * - S4
     - The retention bench never changes D, so some floating TSPC nodes are not exercised. After a 1 is captured with CLK held high, a D that stays at 1 keeps the input nFET holding the first-stage node low. If D falls after the hold time, that node floats. With a keeper that is missing or holds one level only, 10 pA on 2 fF over 50 us moves it by 0.25 V, and more when hot. Capturing 0 has the mirror case.
     - medium (needs a missing or one-sided keeper)
     - Each held clock phase is run once with D unchanged and once with D inverted after the hold time. Every node is compared with the level it must have for that D.
     - Built for jotal_dfftspc_4 in ``benches/retention.sp``, eight copies at 25 and 125 C. In ``signoff run signoff/jotal.toml`` at commit 9b59ea6 the largest excursion was 0.0128% of VDD (tt, 125 C, node qb with the clock low).

Second review of the plan
-------------------------

The plan changed after the first landings (finer Liberty grids with an
interpolation check, a specification row for the PCell sweep, the fills and
buffer ahead of the routed block, tap placement held by the routed check,
two-command set-up and a KLayout editor entry). One reviewer with only the
requirements and the changed plan worked cases through it, and the plan was
fixed. The rows below restate its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - OpenROAD staggers the taps of the two rows that share a well by half a pitch, so within a well a tap falls every ``-distance``. Doubling the distance to 28 um leaves the farthest diffusion 14.0 um from a tap licon, still inside Magic's 15.0 um reach, so a doubled-distance fault passes the routed DRC. A 39.6 um in-row pitch passes Magic as well, so nothing holds the table's 28 um.
     - high
     - ``jotal/checks/taps.py`` reads the routed DEF and fails where the in-row pitch exceeds ``tap_pitch_max`` or a row cell lies farther than ``tap_reach_max`` from a tap of its well. Magic's LU rules stay as an independent check of the reach. The tap fault stops the flow after tap insertion, and ``make rules`` treats Magic's reach as an upper bound on ``tap_reach_max``.
     - Not built yet. Pytest of taps.py just inside and just past each limit, and the tap-distance [[fault]].
   * - R15
     - With seven or more points on each axis, the flops' clock-to-Q tables, their pulse-width searches and the midpoint check, a corner takes 14 to 17 minutes, and the 2-core total reaches 73 to 82 minutes against CI's 60. The pair offset costs about 6 core-minutes a corner, and re-routing the block for the tap fault repeats the whole flow.
     - medium
     - The midpoint check runs inside each corner's characterisation session on a fixed list of midpoints. The offset row is judged at tt only. The tap fault stops after tap insertion. CI is timed once on two cores (``taskset -c 0,1``) at every issue that changes it, and an overrun becomes a pending row with its time.
     - Partly built. The midpoints are simulated in the corner's own session (``jotal/characterise/__main__.py``), the offset row has ``corners = ["tt"]``, and CI stage times on 8 and 2 cores are in the closing note of the issue that changed the grid. The flops and the tap fault come later.
   * - R16
     - The kit's sky130_fd_pr__nfet_01v8 multiplies its Vth mismatch by (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), which is 4.15 at 0.42 x 0.15 um and still 1.07 at 5.7 x 1 um, so a plain Pelgrom bound lies below the model's own 3 sigma. Each finger is extracted as its own device with its own draw. A 50-sample sigma has about 10% standard error, so a bound at the true 3 sigma fails about half of the seeds.
     - high
     - The hand estimate uses the model's expression with the finger's w and l, and the bound is 1.17 times it, the one-sided 95% limit of a 50-sample sigma. The row is judged at tt.
     - Built. Row guard_pair_offset in ``signoff/pcells.toml``, the estimate and its comparison with the bench in ``jotal/study/offset.py`` (``make offset-study``) and ``tests/test_offset.py``. The row is open in ``signoff/pending`` with its figure (see B6).
   * - R17
     - OpenROAD-flow-scripts maps constants to tie cells during synthesis and repairs tie fanout in the floorplan. ``TIEHI_CELL_AND_PORT`` and ``TIELO_CELL_AND_PORT`` have no default, so a block flow without a tie cell stops with a Tcl error.
     - medium
     - jotal_tiehilo is built together with the fills and the buffer, ahead of the block.
     - Not built yet. The routed check of the block.

Found while building
--------------------

These cases turned up in the first signoff runs of the PCells. They change details of the plan, not its structure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - With centred licons, a strip of 0.29 + 0.34 k um keeps its licon count when licon.5c drops from 0.060 to 0.055, so the drawing does not change and the fault could not fire. The count grows at 0.285 + 0.34 k um.
     - medium
     - The sweep holds both families of widths (0.625, 0.965, 1.305, 1.645 and 0.63, 0.97, 1.31, 1.65 um).
     - Built. Fault licon_5c_past_limit, caught by Magic's licon.5c in ``signoff run signoff/pcells.toml``.
   * - B2
     - A gate contact 0.190 um from a p diff fails Magic, which checks a poly licon against the psdm edge as well (0.235 um, licon.9 plus psdm.5a).
     - medium
     - The table carries licon.9 (0.110 um), and the fet PCell places a pFET's gate contact at the larger of licon.14 and psdm.5a plus licon.9.
     - Built. DRC of sweep_pfet and sweep_pfet_sc.
   * - B3
     - KLayout reports an error raised inside a PCell and goes on with an empty variant, so a refused parameter left a cell without its devices and the build still passed.
     - high
     - Every PCell keeps its error, and ``place()`` raises it again.
     - Built. ``tests/test_fet.py``, test_place_raises_what_the_pcell_refused.
   * - B4
     - The plan's tap bench measures the resistance from VPB to VPWR and from VNB to VGND, but signoff extracts the taps as wires, so the tap's netlist holds only VGND, VPWR and the capacitance between them.
     - low
     - The tap bench measures the DC current between the rails (a binding row of at most 1 nA, which a short would break) and prints the rail capacitance.
     - Built. Row tap_rail_current in ``signoff run signoff/jotal.toml``.
   * - B5
     - The 5 by 5 tables of jotal_inv_8 at commit 311c003 were exact at their own points but read low between them. At tt with a 1.2 ns input slew and 50 fF, ngspice gave a fall delay of 121.9 ps and the bilinear reading of the Liberty 100.2 ps (-17.8%). Every one of 48 off-grid delays read low, and signoff's arcs check compares one grid point, so it cannot see this.
     - high
     - Ten input slews from 0.01 to 1.5 ns and twelve loads from 0.5 fF to max_capacitance, both geometric. The grid was sized by the error it leaves, and a 7 by 7 grid still missed by 12% on cell_fall at slow input slews. ``jotal/checks/interpolation.py`` simulates every midpoint in the characterisation session and compares it with OpenSTA's ``report_dcalc`` on the Liberty.
     - Built. ``make interpolation`` in the characterisation stage of ``make test``, and ``tests/test_interpolation.py``.
   * - B6
     - ``signoff/pending`` held ``pcells:spec`` as a ``tool:`` row, saying that kind analog stops without a [[spec]] row. The command does what ``signoff help spec`` documents, so the sweep lacked a figure and the tool lacked nothing.
     - medium
     - The ``tool:`` row is gone. The guard-ringed pair carries an offset row (R16). Its 50-sample figure at tt misses the bound by 3 uV (mean minus 3 sigma -15.143 mV against -15.14 mV), so the row stays in ``signoff/pending`` with that figure and the bound is unchanged.
     - Built. ``signoff run signoff/pcells.toml``, item spec:guard_pair_offset.
   * - B7
     - With a 1 ps step limit, a transient whose second input edge fell on a whole picosecond (tt, 0.6507 ns slew, 1 pF) reached that breakpoint with a rounding error, and ngspice stopped with "timestep too small".
     - medium
     - The step limit is 0.99 ps, so a run of full-length steps no longer lands on an edge placed on a whole picosecond.
     - Built. Every grid point and midpoint of both corners runs in ``make characterise``.
   * - B8
     - The template's psdm covers the whole upper half of a logic cell, and a poly licon must stay 0.110 um from psdm (licon.9), so no gate can be contacted above 2.61 um. With two pFET rows, a gate of the row next to VPWR has no place for its contact, and no engine reports a contact drawn there anyway (the table notes that neither checks licon.9 against psdm).
     - high
     - In jotal_dfftspc_4 every gate of the upper pFET row joins a gate of the same net in the lower pFET row, which joins one in row B, and the contacts lie between rows B and C or between rows A and B. The rows are placed so that no two neighbouring columns both need a contact between rows B and C.
     - Built. ``signoff run signoff/jotal.toml``, drc and lvs of jotal_dfftspc_4.
   * - B9
     - jotal_dfftspc_4 lost 1s at ss, 1.60 V and 25 C under mismatch, because the keeper's pull-down of y out-pulled the precharge.
     - high
     - That pull-down has a foot gated by ck.
     - Built. The precharge rows of ``signoff/jotal.toml``.
   * - B10
     - Constraints came from ngspice without the kit's settings and an idle start only; a hold read 35 ps low at ss.
     - high
     - Kit settings in every characteriser session; the larger of two starts.
     - Built. ``tests/test_kit_mode.py``, the history check.
