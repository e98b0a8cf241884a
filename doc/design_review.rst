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
     - Not built yet. Margins rows dfftspc_4_capture_margin and dfrtspc_4_capture_margin over 50 samples, and signoff's arcs on min_pulse_width.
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
     - Not built yet. The shortened pulse chain [[fault]], which must fail spec:dffpl_4_capture_margin.
   * - R5
     - ``tapcell -distance 28`` placed taps 55.7 um apart inside rows and none in the first 27.6 um of a row, so Magic reports LU.2 and LU.3 in the routed block.
     - high
     - tapcell.tcl passes half the pitch (14 um) and uses jotal_tap as the end cap. taps.py measures the distance from every cell to the nearest tap of its well, row ends included.
     - Not built yet. The routed block in signoff (Magic LU rules) and pytest of taps.py at 14.9 and 15.0 um.
   * - R6
     - A flop as wide as dfxtp_4 takes 19 sites, which is 47.5456 um2 and above the stated 47.5 um2. A flop with reset, keepers and a clock buffer does not fit in 19 sites with one device row.
     - medium
     - The limit is 47.6 um2 (19 sites). Flops use two device rows per well, and a floorplan is drawn before the layout.
     - Partly built. The template check refuses a flop wider than 19 sites (``tests/test_template.py``). The spec rows \*_area wait for the flops.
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
     - Not built yet. flops.dffpl_4_shift_margin and the margins rows.
   * - R10
     - Plain bisection for setup, hold, recovery and removal takes about 1,900 transients a corner, or 27 minutes against a budget of 15.
     - medium
     - A secant search warm-started from the neighbouring grid point, with one reference clock-to-Q per slew pair, needs about 700 transients. The characteriser prints its counts and times.
     - Partly built. The warm-started secant search and its pytest cases are in place, and the characteriser prints its transients and time per cell and corner. The flops' constraint budget is measured when they are characterised.
   * - R11
     - Signoff's own simulations (mismatch samples, fault copies, logic and arcs) add up to about 34 core-minutes, and a 2-core machine would run past 60 minutes.
     - high
     - The budget is counted for 8 and for 2 cores. One margins bench holds all flops, fault builds never characterise, and CI is timed on 2 cores at every issue that changes it.
     - Partly built. ``.ci/run`` prints the time of every stage, and it was run once on two cores with taskset. The characterisation and mismatch stages come later.
   * - R12
     - The retention cross-check (leakage times time over capacitance) predicts volts of droop on a node that a keeper holds within millivolts. It could never catch a factor of two.
     - medium
     - The droop is compared with a second run with the keeper removed, and with the keeper's on-resistance times the leakage with the keeper in.
     - Not built yet. The retention cross-check test.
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
     - Not built yet. Listed in ``signoff/pending``.
   * - S2
     - The race margin of jotal_dffpl_4 has no mismatch allowance and no mismatch test. A nominal +17 ps against a sigma of 8 ps on a 164 ps pulse (5% spread) is about 2 sigma. About 2% of stages would race, which is one stage in a 50-stage register. Only the lower pulse bound includes spread, and the margins bench favours a long pulse.
     - high
     - The upper pulse bound includes the mismatch spread. The margins bench simulates two chained jotal_dffpl_4 cells with independent mismatch, and a binding row in the project's own configuration requires a positive race margin in all 50 samples.
     - Not built yet. Listed in ``signoff/pending``.
   * - S3
     - The capture margin can be positive in a sample that does not capture. The storage node crosses VDD/2 3 ps before the pulse ends, the inverter it drives has not switched yet, the keeper restores the old value, and the bench prints +3 ps.
     - high
     - Every sample also reads Q and the storage node just before the next rising edge. If either is wrong, the figure is minus the window width whatever the crossing time.
     - Not built yet. Listed in ``signoff/pending``.
   * - S4
     - The retention bench never changes D, so some floating TSPC nodes are not exercised. After a 1 is captured with CLK held high, a D that stays at 1 keeps the input nFET holding the first-stage node low. If D falls after the hold time, that node floats. With a keeper that is missing or holds one level only, 10 pA on 2 fF over 50 us moves it by 0.25 V, and more when hot. Capturing 0 has the mirror case.
     - medium (needs a missing or one-sided keeper)
     - Each held clock phase is run once with D unchanged and once with D inverted after the hold time. Every node is compared with the level it must have for that D.
     - Not built yet. Listed in ``signoff/pending``.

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
