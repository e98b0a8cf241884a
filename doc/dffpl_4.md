# jotal_dffpl_4

jotal_dffpl_4 is a pulsed latch with a drive-4 output. A pulse generator inside the cell opens a latch for a short window after each rising edge of CLK, so Q takes D at the rising edge, and Liberty models the cell as a rising-edge flip-flop. The schematic is `cells/jotal_dffpl_4/jotal_dffpl_4.cdl`, written by hand, and the layout is `cells/jotal_dffpl_4/layout.py`.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| Q | output | D at the last rising edge of CLK, drive 4 |
| VGND, VNB, VPB, VPWR | supply | rails and bodies |

## Circuit

CLK is buffered by two inverters (ckb, then ck), so that the pulse generator sees a sharp edge when CLK has the specification's largest slew of 1.5 ns. Three long-L inverters delay ck to ckd, which is its complement. The NAND of ck and ckd (pb) is low from the rising edge of ck until ckd has fallen, and an inverter gives the pulse p. On a falling edge of ck the NAND stays high, so the cell makes one pulse for each rising edge.

While p is high the transmission gate passes dd onto the storage node m. dd is D delayed by two long-L inverters. A D that changes soon after the edge then reaches m only after the pulse has closed, so the hold stays below the clock-to-Q of the cell that drives D, at the cost of a longer setup. mb = !m drives the output inverter (Q = !mb = m) and a clocked keeper back onto m. The keeper is a tristate inverter whose pFET is gated by p and whose nFET is gated by pb, so it is off while the transmission gate writes m and holds m between pulses.

The chain, the NAND, the pulse inverter and the D delay use L 0.18 um or longer (role pulse in the CDL), and the keeper L 0.18 um (role keeper), so that the template check holds them to the keeper lengths. The chain's devices are 0.81 and 0.84 um wide with L 0.22 um rather than the smallest long-L inverter, because with them the spread of the pulse width over mismatch samples of the schematic fell from 2.9 to 4.6% of its mean to 2.0 to 2.7% (see Sizing study).

### Devices

| Device | Type | W (um) | L (um) | Fingers | Function |
|---|---|---|---|---|---|
| XCBN, XCBP | n, p | 0.52, 1.04 | 0.15 | 1 each | ckb = !CLK |
| XCKN, XCKP | n, p | 0.52, 1.04 | 0.15 | 1 each | ck = !ckb |
| XC1N, XC2N, XC3N | n | 0.81 | 0.22 | 1 each | chain, ck to c1, c2 and ckd = !ck |
| XC1P, XC2P, XC3P | p | 0.84 | 0.22 | 1 each | chain |
| XNA, XNB | n | 0.84 | 0.18 | 1 each | pb = !(ck & ckd), pull-down stack, ck next to pb |
| XPA, XPB | p | 0.42, 0.84 | 0.18 | 1 each | pb pull-ups, gates ck and ckd |
| XPN, XPP | n, p | 0.64, 0.86 | 0.18 | 1 each | p = !pb |
| XDAN, XDAP | n, p | 0.64, 0.86 | 0.18 | 1 each | da = !D |
| XDBN, XDBP | n, p | 0.84, 1.26 | 0.18 | 1 each | dd = !da |
| XTN, XTP | n, p | 0.64, 0.84 | 0.15 | 1 each | transmission gate from dd to m, gates p and pb |
| XMN, XMP | n, p | 0.84, 1.26 | 0.15 | 1 each | mb = !m |
| XKP1, XKP2 | p | 0.42 | 0.18 | 1 each | keeper pull-up of m, gates mb and p |
| XKN1, XKN2 | n | 0.42 | 0.18 | 1 each | keeper pull-down of m, gates mb and pb |
| XON, XOP | n, p | 1.26, 1.68 | 0.15 | 2 each | output, Q = !mb |

## Sizing study

`benches/dffpl_4_sizing.py` runs our cell beside the kit's sky130_fd_sc_hd__dfxtp_4 in one ngspice session (libngspice, one thread) with the three-edge fixture of the first flop's study, so that setup (10% push-out), hold (the S1 rule) and D-to-Q are measured the same way for both flops. It also prints the pulse (p at VDD/2), the crossings of the inner nodes after CLK and the D delay, and with `--samples N` it reruns the pulse figures over N mismatch samples (the kit's `_mm` corners, seeds 1 to N, one process each).

Figures at 0.1 ns slews and 20 fF at commit a31838e, from `python3 benches/dffpl_4_sizing.py` (schematics) and `python3 benches/dffpl_4_sizing.py --netlist build/extracted/jotal_dffpl_4.spice --kit-netlist build/extracted/sky130_fd_sc_hd__dfxtp_4.spice` (both cells extracted by `signoff extract`), each also with `--corner ss`:

| Figure (ps) | ours, schematic tt | dfxtp_4, schematic tt | ours, extracted tt | dfxtp_4, extracted tt | ours, extracted ss | dfxtp_4, extracted ss |
|---|---|---|---|---|---|---|
| clock-to-Q, Q rising | 277.6 | 274.7 | 396.8 | 380.9 | 581.8 | 606.2 |
| clock-to-Q, Q falling | 271.3 | 263.7 | 386.8 | 395.7 | 566.5 | 631.2 |
| setup, D rising | -95.4 | 43.9 | -90.4 | 68.6 | -115.2 | 135.6 |
| setup, D falling | -73.0 | 95.0 | -126.1 | 119.3 | -201.4 | 207.0 |
| hold, captured 1 (D falling after the edge) | 149.0 | -59.0 | 228.0 | -50.8 | 341.0 | -65.9 |
| hold, captured 0 (D rising after the edge) | 167.3 | -33.0 | 251.5 | -39.3 | 372.9 | -70.1 |
| D-to-Q | 198.3 | 358.7 | 306.4 | 515.0 | 466.5 | 838.2 |
| shift margin (clock-to-Q at 20 fF less the larger hold) | 104.0 | 296.8 | 135.3 | 420.2 | 193.6 | 672.1 |

The D-to-Q ratio is 0.553 between the schematics at tt (0.480 at ss), and 0.595 at tt and 0.557 at ss between the extracted cells, under the stretch bound of 0.7. These are the study's figures, and the flops bench will judge the rows. A pulsed latch has a negative setup, because D can still arrive while the pulse is open, so its D-to-Q is close to the transparent path from D to Q (D delay, transmission gate, mb and the output) rather than to its clock-to-Q. The worse sum is that of a rising D, whose Q rises through the output pFETs.

The extracted cell's clock-to-Q at tt is 43% above its schematic's (the mean of both edges), against 44% for dfxtp_4. The pulse rises 69 ps later (ck, pb and p carry long poly columns and met1 runs), and the write time grows from 74 to 76 ps to 109 to 114 ps, because m and mb run across the cell in met1 (see Floorplan).

The first sizing had the smallest long-L devices (0.42/0.18 um) in the chain and pull-ups of 0.42 um in the NAND. Its pulse was 170 to 181 ps wide at tt, because pb rose slowly through the 0.42 um pFET, and its D delay took 106 ps for a falling D. Widening the pFET that ends the pulse (XPB) and the pulse inverter's nFET closed the pulse 50 ps earlier, and with wider D delay devices as well the D-to-Q went from 230 to 203 ps. These trials were run with `--w` overrides on that first CDL.

Mismatch then set the chain. With `--samples 24` and `--l`/`--w` overrides on the committed CDL, chain devices of 0.42/0.18 um gave a pulse spread (sigma over mean) of 2.9 to 4.6% and a least pulse width less write time of 27.3 ps. Chain devices of 0.64/0.18 um gave a 103 ps pulse, 2.6 to 4.0% spread and 10.5 ps (seed 6). A run of that second trial made before the study fixed its seeds had one sample in which the latch did not capture, and it could not be repeated, because its seeds were not recorded. Chain devices of 0.84/0.22 um gave a 134 ps pulse with 2.0 to 2.7% spread in a 50-sample run of the schematic of commit d1496d3, and the layout then took the chain's nFETs down to 0.81 um (see Floorplan).

A characterisation of the schematic with the first D inverter's pull-up at 1.0 um and its pull-down at 0.42 um moved its switching point towards VDD/2, which made the setup of a falling D with a 1.5 ns data slew 203 ps instead of 259 ps. It also raised the largest hold by 8 ps, so it was not taken, because the shift margin matters more to a capture register than setup at a slow data slew.

The first layout (commit 130740d) had a transmission-gate pFET (XTP) of 0.64 um. In 50 mismatch samples of that extracted cell at ss, writing a 1 took 201 ps on average to move mb, with a sigma of 11 to 16 ps, and in seed 50 at a 1.5 ns clock slew mb crossed VDD/2 20 ps after the pulse had ended. The keeper then fought the write, and Q rose 1148 ps after CLK, against 900 ps without mismatch (20 fF on Q). m rises through the transmission gate's nFET, which passes a 1 poorly at 1.6 V, and through its pFET, which was the weaker half. Trials with `--w` overrides on that extracted netlist, 50 samples at ss each, gave these least pulse widths less write time at a 1.5 ns clock slew:

| Trial | Least pulse width less write time (ps) |
|---|---|
| first layout | -20.1 (seed 50) |
| MP 0.84 um | 28.8 |
| MN 1.26 um | 15.9 |
| XPB 0.64 um, a pulse 39 ps wider | 41.8 |
| XTP 0.84 um | 51.1 |

XTP at 0.84 um also made the write of a 0 as fast as that of a 1 (165 to 167 ps) and took 29.5 ps off the extracted D-to-Q at tt, so it was taken, and its island in row D grew downwards into the channel above row C.

## Pulse budget

The pulse must outlast the latch's write time, which is the time from p rising to mb crossing VDD/2, after which the keeper holds the new value. In a shift register the pulse must also close before the new value of the cell before it has passed its output stage, the next cell's D delay and that cell's own write time, or the next cell would take the value a cycle early. Both bounds include the mismatch spread, taken as three times the sigma of the pulse width plus three times the sigma of the write time over 50 samples.

- lower bound: write time + spread
- upper bound: write time of this cell + write time of the next + output delay + D delay - spread

The budget uses the slower write time and the larger sigmas of the two captured values for the lower bound, and the faster write time, the faster output delay (mb to Q at 2 fF, about a D pin) and the shorter D delay for the upper bound. Figures of the extracted cell at commit a31838e, from `python3 benches/dffpl_4_sizing.py --netlist build/extracted/jotal_dffpl_4.spice --pulse-only --load 2` and the same with `--samples 50` in place of `--pulse-only --load 2`, each also with `--corner ss`:

| Figure (ps) | tt, 0.1 ns clock | tt, 1.5 ns clock | ss, 0.1 ns clock | ss, 1.5 ns clock |
|---|---|---|---|---|
| pulse width, capturing 1 / 0 | 180.2 / 183.5 | 179.2 / 182.7 | 252.4 / 258.2 | 251.7 / 257.6 |
| write time, capturing 1 / 0 | 109.2 / 114.3 | 109.1 / 114.3 | 167.2 / 166.9 | 167.3 / 166.9 |
| output delay, mb to Q at 2 fF, Q rising / falling | 37.1 / 26.6 | 37.2 / 26.6 | 55.1 / 46.8 | 55.3 / 46.8 |
| D delay, D rising / falling | 92.8 / 121.0 | 92.8 / 121.0 | 126.8 / 156.0 | 126.8 / 156.0 |
| sigma of the pulse width, 50 samples | 5.20 | 6.02 | 8.67 | 10.07 |
| sigma of the write time, 50 samples | 4.06 | 3.37 | 7.49 | 6.25 |
| spread | 27.8 | 28.2 | 48.5 | 49.0 |
| lower bound | 142.1 | 142.5 | 215.7 | 216.3 |
| upper bound | 310.0 | 309.4 | 458.9 | 458.4 |
| least pulse width less write time, 50 samples | 56.8 (seed 20) | 47.8 (seed 34) | 65.9 (seed 9) | 54.7 (seed 34) |

The pulse sits 35 to 38 ps above its lower bound at every corner and clock slew, and 127 to 201 ps below its upper bound. The internal clock buffer keeps the pulse within 1 ps of its width at a 0.1 ns clock slew when CLK has a 1.5 ns slew, where the schematic trial of the plan lost 40% of its pulse. From tt to ss the pulse grows by 40% and the write time by 46 to 53%, because both are made of long-L devices, but the write time also carries the wires of m and mb.

The schematic gives the same picture with more room: at tt a 130 ps pulse against a write time of 74 to 76 ps, and in 50 samples of the schematic of commit d1496d3 (chain nFETs of 0.84 um, XTP of 0.64 um) the least pulse width less write time was 42.4 ps at tt and 47.2 ps at ss.

The upper bound is looser than the shift margin that the flops bench measures, because a partly written latch can already move Q by more than the 10% that the S1 rule allows. The extracted cell's larger hold at tt is 251.5 ps in the sizing study, and its clock-to-Q with Q at 2 fF, about the next cell's D pin, is 359.9 ps, so the margin is 108.4 ps.

## Floorplan

The cell is 19 sites (8.74 by 5.44 um, 47.546 um2), drawn by `cells/jotal_dffpl_4/layout.py` from our `fet` PCell with the island and builder classes of `jotal/cellbuild.py`, which the first flop's layout also uses. As in the first flop, each half of the cell holds two device rows.

| Row | Edge of diffusion (um) | Contents, west to east |
|---|---|---|
| D, next to VPWR | top 5.01 | KP1, TP, KP2, PA, PB |
| C, above the well edge | bottom 2.90 | OP (two fingers), MP, DBP, DAP with PP, CBP with CKP, C1P with C2P, C3P |
| B, below the well edge | top 2.25 | ON (two fingers), MN, DBN, DAN with PN, CBN with CKN, C1N with C2N, C3N |
| A, next to VGND | bottom 0.325 to 0.425 | KN1 with KN2, TN, NA, NB |

Every pFET gate reaches a contact by poly, because a poly licon must stay 0.110 um from the psdm above 2.72 um (licon.9). The inverter pairs of rows B and C share their gates and have contacts in the band between the rows (licon at 2.44 to 2.61 um). Single poly columns join gates of one net across rows: ck from NA through C1N and C1P to PA, ckd from NB to PB through a gap in row C, mb from KN1 to KP1, p from TN to KP2, and pb to KN2 from the contact of the pulse inverter. CLK, D and the p gate of TN have contacts below row B.

The layout draws li1 and met1 only, with no via and no met2. Q, mb, c2, m, s2, pb, dd and parts of VGND and VPWR run in met1. Two horizontal met1 tracks (at 0.85 and 4.25 um) stay free across the whole width. Freeing more would need a floorplan with shorter pb, m and dd wires. Two widths changed for the layout: CB and CK share one island of 0.52 and 1.04 um, and DAP and PP share one of 0.86 um. XTP later grew from 0.64 to 0.84 um (see Sizing study) downwards into the channel above row C, which left the wiring as it was.

The internal clock (ckb, ck), the delayed clock ckd, the pulse and its complement (p, pb), the delayed D (dd) and the storage nodes (m, mb) carry li1 labels in the top cell, so that benches can probe them on the extracted netlist and in every fault copy.

## Views

The Liberty tables come from our characteriser on the netlist that `signoff extract` writes (`make characterise liberty`), as for the first flop. The cell answers the clock later than the first flop, so its entry in `characterise/settings.toml` gives a settle time of 1.0 ns after a clock edge (Q at ss with no load crosses 50% about 0.57 ns after CLK) and a low phase of 0.6 ns (the chain needs about 0.4 ns after a falling clock before the next rising edge makes a pulse). With the default 0.5 ns the first run stopped at ss because Q had not risen within the high phase. Figures of the Liberty that `make characterise liberty` made at commit 074b76f, in the kit's ngspice mode, with 0.01 ns clock and data slews:

| Figure | tt | ss |
|---|---|---|
| setup, D rising / falling (ps) | -90.6 / -129.8 | -116.5 / -196.1 |
| hold, D rising / falling (ps) | 244.0 / 237.0 | 364.9 / 343.0 |
| min_pulse_width, CLK high / low (ps) | 162.5 / 246.2 | 249.4 / 367.5 |
| clock-to-Q into 4 fF, Q rising / falling (ps) | 337.7 / 334.7 | 504.0 / 498.6 |

The idle start gave the larger setup and hold at every point of both corners.

A CLK high phase shorter than the pulse cuts the pulse short, because ck falls and closes the NAND, so the shortest high phase that captures is close to the write time. A short low phase fails when the chain has not yet raised ckd at the next rising edge. The setup of a falling D grows with the data slew (to 246.1 ps at tt with a 1.5 ns data slew), because the first D inverter switches below VDD/2.

The characterisation took 466 constraint transients at tt and 509 at ss in the run behind the committed Liberty, with both starts, and the interpolation check passed on the clock-to-Q tables at both corners, the worst point being -0.46% (-2.25 ps) at tt and -0.40% (-3.13 ps) at ss. The Verilog model (`verilog/jotal_dffpl_4.v`) carries the tt delay and `$setuphold` at the grid point nearest 0.05 ns and 4 fF, and the datasheet is generated from the Liberty and LEF.

`tests/test_dffpl_4_crosscheck.py` checks the Liberty against a plain ngspice deck of its own on the extracted cell. At 0.053 ns and 19.2 fF, the deck's clock-to-Q was 381.2 ps rising and 371.6 ps falling, against 381.2 and 371.6 ps in the tt Liberty, and the test allows 1% where the two edges lie 2.6% apart. At the constraint point where the two D edges' holds differ most (1.5 ns clock, 1.5 ns data: 358.9 ps for D rising and 76.7 ps for D falling), it requires a capture that holds 5 ps above the Liberty hold, with D moving and with D steady, and one that fails 5 ps below it. Both edges passed. A copy of a Liberty from the schematic, with its D-rising hold table doubled, failed the same check on the schematic.

`signoff run signoff/jotal.toml` on the files of commit a31838e passed drc, abutment, lvs, pex, lef, original, liberty, logic, arcs (94 of 94), rebuilt and faults with jotal_dffpl_4 in the library, and netgen matched 37 devices and 21 nets. The spec rows of the cell stay pending until its benches come, and the area row stays pending with a 'tool:' reason, because signoff reads its figure as the 58.368 um2 bounding box of the layout rather than the 47.546 um2 outline.
