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

While p is high the transmission gate passes dd onto the storage node m. dd is D delayed by two long-L inverters, so that D must stay a little longer after the edge but the hold still ends before the clock-to-Q of the cell that drives it. mb = !m drives the output inverter (Q = !mb = m) and a clocked keeper back onto m. The keeper is a tristate inverter whose pFET is gated by p and whose nFET is gated by pb, so it is off while the transmission gate writes m and holds m between pulses.

The chain, the NAND, the pulse inverter and the D delay use L 0.18 um or longer (role pulse in the CDL), and the keeper L 0.18 um (role keeper), so that the template check holds them to the keeper lengths. The chain's devices are 0.84/0.22 um rather than the smallest long-L inverter, because the spread of the pulse width over mismatch samples fell from about 4% to 2% of its mean with them (see Pulse budget).

### Devices

| Device | Type | W (um) | L (um) | Fingers | Function |
|---|---|---|---|---|---|
| XCBN, XCBP | n, p | 0.42, 0.84 | 0.15 | 1 each | ckb = !CLK |
| XCKN, XCKP | n, p | 0.64, 1.26 | 0.15 | 1 each | ck = !ckb |
| XC1N, XC1P, XC2N, XC2P, XC3N, XC3P | n, p | 0.84 | 0.22 | 1 each | chain, ck to c1, c2 and ckd = !ck |
| XNA, XNB | n | 0.84 | 0.18 | 1 each | pb = !(ck & ckd), pull-down stack, ck next to pb |
| XPA, XPB | p | 0.42, 0.84 | 0.18 | 1 each | pb pull-ups, gates ck and ckd |
| XPN, XPP | n, p | 0.64, 1.0 | 0.18 | 1 each | p = !pb |
| XDAN, XDAP | n, p | 0.64, 0.84 | 0.18 | 1 each | da = !D |
| XDBN, XDBP | n, p | 0.84, 1.26 | 0.18 | 1 each | dd = !da |
| XTN, XTP | n, p | 0.64 | 0.15 | 1 each | transmission gate from dd to m, gates p and pb |
| XMN, XMP | n, p | 0.84, 1.26 | 0.15 | 1 each | mb = !m |
| XKP1, XKP2 | p | 0.42 | 0.18 | 1 each | keeper pull-up of m, gates mb and p |
| XKN1, XKN2 | n | 0.42 | 0.18 | 1 each | keeper pull-down of m, gates mb and pb |
| XON, XOP | n, p | 1.26, 1.68 | 0.15 | 2 each | output, Q = !mb |

## Sizing study

`benches/dffpl_4_sizing.py` runs our cell beside the kit's sky130_fd_sc_hd__dfxtp_4 in one ngspice session (libngspice, one thread) with the three-edge fixture of the first flop's study, so that setup (10% push-out), hold (the S1 rule) and D-to-Q are measured the same way for both flops. It also prints the pulse (p at VDD/2), the crossings of the inner nodes after CLK and the D delay, and with `--samples N` it reruns the pulse figures over N mismatch samples (the kit's `_mm` corners, seeds 1 to N, one process each).

Figures of the schematics at 0.1 ns slews and 20 fF, from `python3 benches/dffpl_4_sizing.py` and the same with `--corner ss` at commit d1496d3:

| Figure (ps) | jotal_dffpl_4 tt | dfxtp_4 tt | jotal_dffpl_4 ss | dfxtp_4 ss |
|---|---|---|---|---|
| clock-to-Q, Q rising | 287.1 | 274.7 | 416.6 | 429.3 |
| clock-to-Q, Q falling | 272.0 | 263.7 | 395.2 | 405.4 |
| setup, D rising | -99.3 | 43.9 | -141.4 | 77.0 |
| setup, D falling | -73.2 | 95.0 | -129.3 | 149.7 |
| hold, captured 1 | 155.0 | -59.0 | 235.0 | -74.0 |
| hold, captured 0 | 168.3 | -33.0 | 246.8 | -55.1 |
| D-to-Q | 198.8 | 358.7 | 275.2 | 555.1 |
| shift margin (clock-to-Q at 20 fF less the larger hold) | 103.8 | 296.8 | 148.4 | 460.5 |

The D-to-Q ratio of the schematics is 0.554 at tt and 0.496 at ss. A pulsed latch has a negative setup, because D can still arrive while the pulse is open, so its D-to-Q is close to the transparent path from D to Q (D delay, transmission gate, mb and the output) rather than to its clock-to-Q.

The first sizing had the smallest long-L devices (0.42/0.18 um) in the chain and pull-ups of 0.42 um in the NAND. Its pulse was 170 to 181 ps wide at tt, because pb rose slowly through the 0.42 um pFET, and its D delay took 106 ps for a falling D. Widening the pFET that ends the pulse (XPB) and the pulse inverter's nFET closed the pulse 50 ps earlier, and with wider D delay devices as well the D-to-Q went from 230 to 203 ps. These trials were run with `--w` overrides on that first CDL.

Mismatch then set the chain. With `--samples 24` and `--l`/`--w` overrides on the committed CDL, chain devices of 0.42/0.18 um gave a pulse spread (sigma over mean) of 2.9 to 4.6% and a least pulse width less write time of 27.3 ps. Chain devices of 0.64/0.18 um gave a 103 ps pulse, 2.6 to 4.0% spread and 10.5 ps (seed 6). A run of that second trial made before the study fixed its seeds had one sample in which the latch did not capture, and it could not be repeated, because its seeds were not recorded. The committed chain of 0.84/0.22 um devices gives a 134 ps pulse with 2.0 to 2.7% spread (see Pulse budget).

A trial with the first D inverter's pull-up at 1.0 um and its pull-down at 0.42 um moved its switching point to VDD/2, which made the setup of a falling D with a 1.5 ns data slew 203 ps instead of 259 ps. It also raised the largest hold by 8 ps, so it was not taken, because the shift margin matters more to a capture register than setup at a slow data slew.

## Pulse budget

The pulse must outlast the latch's write time, which is the time from p rising to mb crossing VDD/2, after which the keeper holds the new value. In a shift register the pulse must also close before the new value of the cell before it has passed its output stage, the next cell's D delay and that cell's own write time, or the next cell would take the value a cycle early. Both bounds include the mismatch spread, taken as three times the sigma of the pulse width plus three times the sigma of the write time over 50 samples.

- lower bound: write time + spread
- upper bound: write time of this cell + write time of the next + output delay + D delay - spread

The budget uses the slower write time and the larger sigmas of the two captured values for the lower bound, and the faster write time, the faster output delay (mb to Q at 2 fF, about a D pin) and the shorter D delay for the upper bound. Figures of the schematic at commit d1496d3, from `python3 benches/dffpl_4_sizing.py --pulse-only --load 2` (and `--corner ss`) and `python3 benches/dffpl_4_sizing.py --samples 50` (and `--corner ss`):

| Figure (ps) | tt, 0.1 ns clock | tt, 1.5 ns clock | ss, 0.1 ns clock | ss, 1.5 ns clock |
|---|---|---|---|---|
| pulse width, capturing 1 / 0 | 133.5 / 135.6 | 132.8 / 135.1 | 184.5 / 188.0 | 183.9 / 187.7 |
| write time, capturing 1 / 0 | 81.6 / 77.2 | 81.4 / 77.2 | 123.1 / 108.9 | 123.0 / 109.0 |
| output delay, mb to Q at 2 fF, Q rising / falling | 23.7 / 18.2 | 23.7 / 18.2 | 33.8 / 32.3 | 33.9 / 32.3 |
| D delay, D rising / falling | 64.2 / 94.1 | 64.2 / 94.1 | 88.0 / 115.4 | 88.0 / 115.4 |
| sigma of the pulse width, 50 samples | 2.80 | 3.55 | 4.62 | 5.54 |
| sigma of the write time, 50 samples | 1.99 | 2.01 | 3.46 | 3.46 |
| spread | 14.4 | 16.7 | 24.2 | 27.0 |
| lower bound | 96.0 | 98.1 | 147.3 | 150.0 |
| upper bound | 222.4 | 220.1 | 313.9 | 311.3 |
| least pulse width less write time, 50 samples | 44.4 | 42.4 | 50.0 | 47.2 |

The pulse sits 34 to 38 ps above its lower bound at every corner and clock slew, and 85 to 126 ps below its upper bound. The internal clock buffer keeps the pulse within 1 ps of its width at a 0.1 ns clock slew when CLK has a 1.5 ns slew, where the schematic trial of the plan lost 40% of its pulse. The pulse and the write time both grow by 38 to 51% from tt to ss, because both are made of the same long-L devices.

The upper bound is looser than the shift margin that the flops bench measures, because a partly written latch can already move Q by more than the 10% that the S1 rule allows. The sizing study's shift margin at tt (clock-to-Q at 20 fF less the larger hold) is 103.8 ps, and with Q at 2 fF, which is about the next cell's D pin, the clock-to-Q is 245.3 ps and the margin 77.0 ps.
