# jotal_dfftspc_4

jotal_dfftspc_4 is a true single-phase clock flip-flop with a drive-4 output. Q takes D at the rising edge of CLK. The schematic is `cells/jotal_dfftspc_4/jotal_dfftspc_4.cdl`, written by hand, and the layout is `cells/jotal_dfftspc_4/layout.py`.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| Q | output | D at the last rising edge of CLK, drive 4 |
| VGND, VNB, VPB, VPWR | supply | rails and bodies |

## Circuit

CLK is buffered by two inverters inside the cell (ckb, then ck), so that the stages see a sharp clock when CLK has the specification's largest slew of 1.5 ns. Three clocked stages follow.

- The p-latch drives x = !D through two series pFETs (D, then ck) and one nFET while ck is low.
- The precharged stage holds y high while ck is low and pulls it low through x and ck in series while ck is high, so y = !x after the edge.
- The n-latch drives qb = !y through one pFET and two series nFETs (y, ck) while ck is high.
- The output inverter drives Q = !qb.

Each of x, y and qb floats in one clock phase, and each has a keeper that holds both of its levels. Every keeper is driven from the node's own inverse, so no keeper races the stage it holds at the clock edge.

| Node | Floats while | Keeper |
|---|---|---|
| x | ck high | xb = !x; pull-up through pFETs gated by D and xb; pull-down through nFETs gated by xb and ck |
| y | ck high | yb = !y; a pull-up from yb of 0.42/0.50 um, and a pull-down from yb with a foot gated by ck |
| qb | ck low | a weak inverter from Q |

The pull-up of x passes through a pFET gated by D, so it is off whenever D is high and never fights the p-latch's nFET. The pull-down of x has a clocked foot, so it is off while the p-latch drives x. The pull-down of y has a clocked foot too, so it is off while the precharge lifts y, and y floats low only while ck is high, when the foot is on. The pull-up of y fights the evaluate stack only while y falls.

Two earlier keepers failed in the study and were dropped. A weak inverter pair on x without the clocked foot held x at 0.5 V against the two series pFETs of the p-latch, so the cell did not capture a 0. Keepers gated by y (for x) and by qb (for y), with clocked feet, race the stage they hold at the rising edge. With L 0.18 um the pull-down of x, turned on by the still precharged y, discharged x before y had fallen, and the cell again missed a 0.

### Devices

| Device | Type | W (um) | L (um) | Fingers | Function |
|---|---|---|---|---|---|
| XCBN, XCBP | n, p | 0.62, 1.6 | 0.15 | 1 each | ckb = !CLK |
| XCKN, XCKP | n, p | 0.62, 1.6 | 0.15 | 1 each | ck = !ckb |
| XP1, XP2 | p | 1.0 | 0.15 | 1 each | p-latch, gates D and ck |
| XN1 | n | 0.42 | 0.18 | 1 | p-latch, gate D |
| XP3 | p | 0.84 | 0.18 | 1 | precharge of y, gate ck |
| XN2A, XN2B | n | 0.63 | 0.15 | 1 each | evaluate, gate x |
| XN3A, XN3B | n | 0.63 | 0.15 | 1 each | evaluate foot, gate ck |
| XP4 | p | 0.84 | 0.15 | 3 | n-latch pull-up, gate y |
| XN5, XN4 | n | 0.63 | 0.15 | 1 each | n-latch pull-down, gates y and ck |
| XON, XOP | n, p | 1.26, 1.68 | 0.15 | 2 each | output |
| XKXN, XKXP | n, p | 0.42 | 0.18 | 1 each | xb = !x |
| XKXU1, XKXU2 | p | 0.84, 0.42 | 0.18 | 1 each | keeper pull-up of x, gates D and xb |
| XKXD1, XKXD2 | n | 0.42 | 0.18 | 1 each | keeper pull-down of x, gates xb and ck |
| XKYBN, XKYBP | n, p | 0.42 | 0.18, 0.50 | 1 each | yb = !y |
| XKYP | p | 0.42 | 0.50 | 1 | keeper pull-up of y, gate yb |
| XKYN, XKYF | n | 0.42 | 0.18 | 1 each | keeper pull-down of y, gates yb and ck |
| XKQN, XKQP | n, p | 0.42 | 0.18 | 1 each | keeper of qb, gate Q |

XN1 and XP3 share an island with keeper devices, so they take the keepers' 0.18 um length. The evaluate stack is split into two halves to fit row A. All keeper devices are marked keeper in the CDL, so the template check holds them to L 0.18 to 0.50 um.

## Sizing study

`benches/dfftspc_4_sizing.py` runs our cell and the kit's sky130_fd_sc_hd__dfxtp_4 side by side in one ngspice session (libngspice, one thread) at tt, with 0.1 ns slews and 20 fF. It prints clock-to-Q, setup by 10% push-out, hold by the S1 rule (the largest of a capture that changes Q and one with D equal to the old Q, each passing only if Q keeps its value up to the next rising edge), D-to-Q (setup plus clock-to-Q of the worse data edge) and the shift margin.

Figures at tt, 0.1 ns slews and 20 fF, from `python3 benches/dfftspc_4_sizing.py --max-step 5` (schematics) and `python3 benches/dfftspc_4_sizing.py --max-step 5 --netlist build/extracted/jotal_dfftspc_4.spice --kit-netlist build/extracted/sky130_fd_sc_hd__dfxtp_4.spice` (both cells extracted by `signoff extract`), at commit 9b59ea6:

| Figure (ps) | jotal_dfftspc_4 schematic | dfxtp_4 schematic | jotal_dfftspc_4 extracted | dfxtp_4 extracted |
|---|---|---|---|---|
| clock-to-Q, Q rising | 241.8 | 274.8 | 316.8 | 381.0 |
| clock-to-Q, Q falling | 212.7 | 263.9 | 292.2 | 395.7 |
| setup, D rising | -32.8 | 44.0 | -49.5 | 68.6 |
| setup, D falling | 44.8 | 95.0 | 72.7 | 119.3 |
| hold, D falling | -30.5 | -59.0 | -45.0 | -50.8 |
| hold, D rising | 101.0 | -33.0 | 142.9 | -39.7 |
| D-to-Q | 257.5 | 358.9 | 364.9 | 515.0 |
| shift margin | 111.7 | 296.9 | 149.3 | 420.7 |

The D-to-Q ratio is 0.717 between the schematics and 0.708 between the extracted cells, under the binding bound of 1.0 and just over the stretch bound of 0.7. The worse data edge is D falling in both. The study printed each hold under the edge of the captured value, so the two hold rows were first written the wrong way round. They are named here by the edge of D, as in Liberty and in the flops bench, which agrees with them (see Benches).

The kit's figures are within 1 ps of the schematic trial in the plan (setup 44 and 94 ps, clock-to-Q 275 and 264 ps, D-to-Q 358 ps). The ratio is of schematics. The kit's own D-to-Q grows from 358 to about 525 ps when extracted, so the binding row (at most 1.0) is judged only on the extracted netlists.

### Where the time goes

The study's first sizing followed the plan's trial (clock inverters of 0.42/0.84 and 0.84/1.26 um, an n-latch pull-up of 1.26 um, evaluate and p-latch stacks of 1.0 and 0.84 um). It gave D-to-Q 362.7 ps against the kit's 358.7 ps, a ratio of 1.011. Q falling was the slow path. Its 50% crossings came 48 ps (ckb), 89 ps (ck), 123 ps (y), 228 ps (qb) and 297 ps (Q) after CLK, so 105 ps of it was qb rising through the 1.26 um pull-up into the output stage. Setup of a falling D was 66 ps, because x rises through two series pFETs of 0.84 um.

Trials with `--w` width overrides on that first CDL, run with `--no-kit --max-step 5` (a 5 ps step moved no figure by more than 0.5 ps against 1 ps), showed where the time could be bought back:

| Trial | D-to-Q (ps) | Q falling (ps) | Setup, D falling (ps) | ck after CLK (ps) | y after CLK (ps) |
|---|---|---|---|---|---|
| first sizing | 362.9 | 296.9 | 65.9 | 88.8 | 123.4 |
| n-latch pull-up 2.0 um, p-latch stack 1.26 um | 284.8 | 247.6 | 37.2 | 91.0 | 128.9 |
| and clock inverters 0.65/1.26 and 1.26/2.0 um | 278.1 | 232.1 | 46.0 | 80.8 | 113.9 |
| and pull-up 2.52 um, evaluate stack 1.26 um, output 4 x 0.65/0.84 um | 253.9 | 206.0 | 47.9 | 81.5 | 111.5 |

The layout then took fewer, taller fingers (the output stage as two fingers, P4 as three of 0.84 um, one CKN finger) and the race-free keepers. In the committed sizing, Q falling crosses 50% at 41 ps (ckb), 77 ps (ck), 117 ps (y), 167 ps (qb) and 213 ps (Q) after CLK in the schematic, and at 51, 103, 164, 237 and 292 ps in the extracted cell.

### Glitch on Q

On a rising edge that captures 0 after 0, ck turns on the n-latch's foot while y still holds its precharge, so qb dips until y has fallen. The output inverter filters the dip.

| Clock slew | qb dip, capturing 0 after 0 | Q excursion, 0 after 0 | Q excursion, 1 after 1 |
|---|---|---|---|
| 0.1 ns, schematic | 13.6% | 0.48% | 0.10% |
| 1.5 ns, schematic | 13.2% | 0.42% | 0.05% |
| 0.1 ns, extracted | 15.5% | 0.57% | 0.25% |
| 1.5 ns, extracted | 15.4% | 0.52% | 0.17% |

The figures are percentages of VDD, from the same two runs. The internal clock buffer keeps the dip nearly independent of the clock slew, and Q stays far inside the 10% of the glitch row.

## Views

The Liberty tables come from our characteriser on the extracted netlist (`make characterise liberty`), with the sequential part described in the characterisation note. The figures below are from the Liberty that `make characterise liberty` made at commit 074b76f, where every session runs in the kit's ngspice mode and each setup and hold is the larger of the idle and the clocked start. With 0.01 ns clock and data slews, the searches gave:

| Figure | tt | ss |
|---|---|---|
| setup, D rising / falling (ps) | -50.5 / 78.4 | -66.1 / 110.9 |
| hold, D rising / falling (ps) | 141.0 / -44.2 | 215.0 / -46.3 |
| min_pulse_width, CLK high / low (ps) | 178.8 / 212.5 | 305.0 / 305.0 |

The setup of a rising D comes from the clocked start at every point of both corners, 1.6 to 9.0 ps above the idle start's, and so does the hold of a falling D at 7 points at tt and 9 at ss, by 1.0 to 14.2 ps. The low phase must precharge y through a 0.18 um pFET and let x follow D through the p-latch. The hold of a rising D grows with the clock slew, to 295.5 ps at tt and 511.0 ps at ss with a 1.5 ns clock, because the internal clock reaches the p-latch later. The Verilog model (`verilog/jotal_dfftspc_4.v`) carries the tt delay and `$setuphold` at the grid point nearest 0.05 ns and 4 fF, and the datasheet is generated from the Liberty and LEF.

## Benches

The specification's rows for the cell are judged by six SPICE benches under `benches/`, which signoff runs on the extracted netlists of our cell and, in all but the precharge bench, of sky130_fd_sc_hd__dfxtp_4. The figures below are from `signoff run signoff/jotal.toml` at commit 9b59ea6 (OPEN, every failing row pending).

| Figure | jotal_dfftspc_4 tt | dfxtp_4 tt | jotal_dfftspc_4 ss | dfxtp_4 ss |
|---|---|---|---|---|
| clock-to-Q, Q rising / falling (ps) | 317.1 / 292.4 | 381.2 / 395.8 | 481.2 / 421.4 | 606.5 / 631.9 |
| setup, D rising / falling (ps) | -50.4 / 72.7 | 68.8 / 119.5 | -68.9 / 98.0 | 135.2 / 207.4 |
| hold, D rising / falling (ps) | 143.1 / -45.5 | -37.5 / -50.7 | 212.9 / -52.1 | -46.8 / -65.2 |
| clock-to-Q into its own D pin, rising / falling (ps) | 274.1 / 268.9 | 338.2 / 360.2 | 416.0 / 389.0 | 543.8 / 580.6 |
| D-to-Q (ps) | 365.0 | 515.3 | 519.5 | 839.3 |
| shift margin (ps) | 125.8 | 375.8 | 176.1 | 590.6 |
| Q excursion at a 1.5 ns clock slew, D equal to Q (% of VDD) | 0.20 | 0.005 | 0.17 | 0.007 |
| energy per cycle, 100 MHz, D toggling (fJ) | 208.3 | 135.5 | 165.2 | 107.3 |

| Row | tt | ss | Bound | Status |
|---|---|---|---|---|
| dfftspc_4_d_to_q_ratio | 0.708 | 0.619 | at most 1.0 | met |
| dfftspc_4_d_to_q_ratio_stretch | 0.708 | 0.619 | at most 0.7 | missed at tt (stretch) |
| dfftspc_4_shift_margin | 125.8 ps | 176.1 ps | at least 0 | met |
| dfftspc_4_retention, 25 / 125 C | 0.0006 / 0.0128% | 0.0008 / 0.0038% | at most 10% | met |
| dfftspc_4_capture_at_max_slew | 1 | 1 | at least 1 | met |
| dfftspc_4_glitch_at_max_slew | 0.20% | 0.17% | at most 10% | met |
| dfftspc_4_capture_margin, 50 samples | 103.2 ps (least, seed 5) | | at least 0 | met |
| dfftspc_4_pulse_width, 50 samples | 0.0158 (sigma/mean) | | at most 0.05 | met (stretch) |
| dfftspc_4_energy_ratio | 1.538 | 1.539 | at most 1.0 | missed (stretch) |
| dfftspc_4_precharge_clkbuf, 50 samples at ss transistors, 1.60 V, 25 C | | 0 bits | at most 0 | met |
| dfftspc_4_precharge_min_low, 50 samples | 0 bits | 0 bits | at most 0 | met |
| dfftspc_4_precharge_min_low_ss_25c, ss transistors, 1.60 V, 25 C | | 0 bits | at most 0 | met |

### flops

Each cell is clocked three times with 0.1 ns slews and 20 fF on Q. The first edge stores the old value, the second captures the new one, and Q must hold it up to the third. The high phase is 2 ns, as in the characteriser, so that a half-written node has time to move Q before it is judged. Both cells are searched side by side in one transient per step, by bisection over ten steps from a range whose ends are simulated first and must fail and pass.

- Setup is the D lead at which clock-to-Q has grown by 10%.
- Hold is the larger of two searches (S1). In the first, D returns after a capture that moves Q, and the point passes only if clock-to-Q is within 10% of the reference and Q stays within 10% of VDD of the new value up to the next rising edge. In the second, D equals the old Q before the edge and leaves after it, and Q must not move. The second search starts at the first one's hold and runs only for a cell that fails there.
- A copy of each cell drives the D pin of a third copy, and its clock-to-Q gives the shift margin.

The step limit is 10 ps, and `signoff sim signoff/jotal.toml flops --corner tt` takes about 2 minutes. The sizing study's extracted run gave a D-to-Q of 364.9 ps at tt, against the bench's 365.0 ps.

The ratio misses the stretch bound of 0.7 at tt by 0.008. The larger sum is that of a falling D, its setup (72.7 ps, x rising through the two series pFETs of the p-latch) plus clock-to-Q with Q falling (292.4 ps). The bound needs about 4 ps out of that sum, for example from a wider p-latch or n-latch pull-up.

### clock_slew

The clock_slew bench drives CLK with a 1.5 ns slew (clk_slew_max). D moves 2 ns before the capturing edge, and copies with D equal to Q measure Q's largest excursion over the next two edges. qb dips by 15.1% of VDD at tt while capturing 0 after 0, and the output inverter leaves 0.20% on Q. The sizing study gave 0.52% for the same excursion. On the cell before the keeper of y had its foot, a copy of the bench's tt deck with the study's 3.83 ns phase and the study with its first edge 2 ns later each kept its own figure, so the difference lies elsewhere in the two fixtures (the study, for one, reads the kit's models through sky130.lib.spice) and has not been traced. Both are far inside the 10% bound.

### retention

The retention bench stores 0 and 1 and holds CLK high or low for half a period of fclk_min (50 us). In half of the copies D moves to the other value 1 ns into the held phase (S4). Every labelled storage node and Q is compared with its level for that clock, stored value and D, which are those of the characteriser's state nodes (x = !D & (!CLK | !Q), y = !CLK | Q, qb = !Q), from 10 ns after the clock edge that starts the hold to its end.

A node that only its keeper holds sits off its rail by the keeper's on-resistance times the leakage of the off devices at the node. At 125 C the worst node is qb while the clock is low (230.8 uV at tt, 60.1 uV at ss), and x while the clock is high with a stored 1 and D moved to 0 comes next (204 and 51.7 uV). Each offset is settled within the first nanoseconds of the window and stays constant over the 50 us. At 25 C every offset is under 20 uV.

The first version of the bench used the trapezoidal rule and judged nodes from 3 ns after the edge. It printed 0.49 to 1.16% of VDD, all of it on x in clock-low cases with D moved, where the p-latch drives x and the keeper plays no part. That excursion was ringing of the integration at the long steps of the hold. It changed sign from one time point to the next, swung past the rail by as much as away from it (17 mV below ground at ss, 125 C), and fell to 0.19 mV when the same case was rerun with a 2 ps step. The bench now integrates with Gear's method and starts the window 10 ns after the edge.

`jotal/study/retention.py` compares the figure with a second simulation and with a hand calculation, tightly enough to catch a factor of 2 (R12). It reruns the bench deck of a signoff run folder and must reproduce its figure to 0.1%. For the worst node it then takes the case in which only the keeper holds that node, simulates it again with the keeper removed, and reads the leakage, the keeper's on-resistance and the node's capacitance from the operating point of the held state. `make retention-study` runs it on both 125 C folders of the last signoff run, in CI after signoff. At 25 C the offsets are within a few times ngspice's voltage tolerance (1 uV), and a rerun does not reproduce them to 0.1%.

| Figure, run of commit 9b59ea6 | qb, tt, 125 C | qb, ss, 125 C | x, tt, 125 C | x, ss, 125 C |
|---|---|---|---|---|
| bench offset (uV) | 230.8 | 60.1 | 204.0 | 51.7 |
| keeper on-resistance (kohm) | 3.46 | 4.76 | 6.92 | 9.51 |
| leakage with the keeper (nA) | 66.7 | 12.6 | 29.5 | 5.44 |
| on-resistance times leakage (uV) | 230.9 | 60.1 | 204.1 | 51.8 |
| simulated over hand, with the keeper | 0.999 | 0.999 | 0.999 | 0.999 |
| node capacitance, hand / AC (fF) | 10.43 / 12.14 | 10.46 / 12.24 | 4.54 / 4.54 | 4.58 / 4.60 |
| without the keeper, time to move 5% of VDD (ns) | 18.0 | 80.1 | 15.3 | 69.8 |
| leakage times that time over capacitance (mV) | 113.7 | 95.4 | 96.7 | 80.4 |
| simulated over hand, without the keeper | 0.791 | 0.839 | 0.931 | 0.996 |

The x columns are from `python3 -m jotal.study.retention FOLDER --node x`. The hand capacitance of qb is 14% below its AC value, which shows in the ratio without the keeper. It is the extracted capacitors plus the gate, overlap and junction capacitances of the devices at the node. It leaves out the coupling through the output stage, and the difference has not been traced further. Without its keeper, x would lose 5% of VDD within 15 ns at tt, 125 C, while with it x stays within 0.012% of VDD for 50 us.

### margins

Four copies are clocked at the Liberty min_pulse_width of the high phase, read at a 0.1 ns clock slew (244.9 ps at tt) and at clk_slew_max (1555.8 ps), as corner parameters in `signoff/jotal.toml` that `tests/test_benches.py` holds to the Liberty. The write window is the high phase of the internal clock ck at VDD/2, and the margin is its end less the time qb crosses VDD/2. Q and qb are read just before the next rising edge (S3), and a copy that is not at the captured level, or whose ck or qb never crosses, prints minus the window width (R4). `jotal/study/mismatch.py` reads the run and writes `doc/mismatch.md`.

Nominal runs with shorter pulses show the negative figures: `signoff sim signoff/jotal.toml margins --corner tt --samples 0 --at dfftspc_4_min_high_100ps=0.06e-9` printed -60 ps (ck never rose, so the CLK width is given), and the same at 0.12e-9 printed -107.9 ps (a 107.9 ps window that did not capture). At 0.15e-9 the copy capturing 0 had a margin of 20.4 ps and the copy capturing 1 printed minus its 156.9 ps window, and at 0.16e-9 both captured, with a least margin of 31.1 ps.

### precharge

Two registers take the sequence 0 1 0 1 1 0 1, and Q is read 1.8 ns after each rising edge. A 1 after a 0 needs y, discharged by the 0, to precharge in the low phase between them. One register is clocked through sky130_fd_sc_hd__clkbuf_4 at a 4 ns period, with D through sky130_fd_sc_hd__buf_1 and one sky130_fd_sc_hd__inv_1 on Q. The other has an ideal clock whose low phase is the Liberty min_pulse_width of the low phase at 0.01 ns (212.5 ps at tt, 306.2 ps at ss, corner parameters that `tests/test_benches.py` holds to the Liberty), with D moving 0.3 ns before each edge and 4 fF on Q. Each prints its wrong bits, and y where the cell's CLK crosses VDD/2 on each edge after the first.

The rows run the first register in 50 samples at ss transistors, 1.60 V and 25 C, inside the span of the two corners, and the second in 50 samples at tt and at ss and with nominal devices at ss transistors, 1.60 V and 25 C. In the run of commit 9b59ea6 no sample lost a bit. At the low phase of the Liberty, y had reached only 0.85 to 0.99 V at tt (0.75 to 0.91 V at ss) when CLK crossed VDD/2, and every bit was still right. With nominal devices, `signoff sim signoff/jotal.toml precharge --corner CORNER --samples 0 --at temp=T --at vdd=V` on the files of commit 5f4039d captured every bit of the clkbuf register at tt and ss transistors, 1.60 and 1.80 V, and -40, 0, 25, 100 and 125 C, with y within 0.3 mV of VDD at every edge. No other row was run at those points.

### energy

Each cell has its own supply and sources, and the energy of a cycle is the supply's plus the charge drawn into CLK and D, taken at VDD. Our cell spends 1.54 times the energy of dfxtp_4 at tt. The cost is in holding 0. With D held at 0 it took 138.8 fJ a cycle, against 63.1 fJ with D held at 1 (dfxtp_4: 45.7 fJ either way), from the bench deck of the tt run of commit 9b59ea6 with its D sources set to 0 and to VDD, in ngspice with the kit's settings. With x high, y is precharged in every low phase and discharged in every high phase, and qb dips at every rising edge while y falls, so y, its keeper and the three P4 fingers switch in every cycle. Meeting the stretch bound would need a stage that leaves y alone when the captured value does not change, such as a conditional precharge, which costs a device in the slow path.

## Floorplan

The cell is 19 sites (8.74 by 5.44 um, 47.546 um2), drawn by `cells/jotal_dfftspc_4/layout.py` from our `fet` PCell. The devices need about 14 um of diffusion in one row, so each half holds two device rows.

| Row | Bottom or top edge of diffusion (um) | Contents |
|---|---|---|
| D, next to VPWR | top 5.01 | P3 with the D-gated keeper pull-up, the three fingers of P4 |
| C, above the well edge | bottom 2.90 | clock inverters, P1 and P2, the keeper pFETs of x, y and qb, the output pFETs |
| B, below the well edge | top 2.235 | clock inverters, N1 with the keeper pull-down of x, the keeper nFETs of x, y and qb with the clocked foot of y's pull-down, the output nFETs |
| A, next to VGND | bottom 0.43 | the evaluate stack and the n-latch pull-down (N2, N3, N4, N5) |

A poly licon must stay 0.110 um from psdm (licon.9, SKY130 Process Design Rules, periphery rules, licon), and the template puts psdm over the whole upper half of every logic cell, so no gate can be contacted above 2.61 um. Every gate of rows C and D therefore reaches a contact by poly: row D gates join a row C gate of the same net across the channel between them (P3 to P2, the keeper pull-up to P1, P4 to the sense inverter of y), and row C gates join a row B gate of the same net across the band between rows B and C. The contacts lie in that band (licon at 2.44 to 2.61 um), in the channel between rows A and B, or, for the ck gate of the foot of y's pull-down, beside row A to the right of the evaluate stack (licon at 0.915 to 1.085 um). Row B stops at 2.235 um, so that its strips' li1 clears a band contact by 0.17 um, and two neighbouring columns never both carry a band contact. Row A's gates join row B's where the nets agree (the evaluate stack's x gates, N5's y gate), and have contacts of their own otherwise.

Sources of rows A and D run to the rails in li1. Sources of row B reach VGND through short met1 drops, and the p-latch's source in row C through met1 to the clock inverter's strip. Signals run in li1 where they can, in met1 in the band and over the rows, and in met2 for ck, y, Q and the keeper node su, which cross the cell. The LEF carries the met2 as obstruction.

The internal clock (ck, ckb), the stage outputs (x, y, qb) and the keeper nodes (xb, yb) carry li1 labels in the top cell.

`signoff run signoff/jotal.toml` on the files of commit 9b59ea6 passed drc, abutment, lvs, pex, lef, original, liberty, logic, arcs, rebuilt and faults with jotal_dfftspc_4 in the library, and netgen matched 37 devices and 21 nets. The `d_clk_swapped` fault, which exchanges D and CLK in a copy of the schematic and the layout, was caught by logic. The area row stays pending, with a 'tool:' reason in `signoff/pending`.
