# Jotal

Jotal is a SKY130 standard-cell library of 16-track cells (5.44 um high, on a 0.46 um site) built from our own device PCells. Its central cells are fast capture registers for sensor readout, a TSPC flip-flop and a pulsed latch at drive 4, with an inverter and a well tap beside them. The inverter, the tap, the TSPC flip-flop (jotal_dfftspc_4) and the pulsed latch (jotal_dffpl_4) are built now. Every cell is generated from Python with klayout.db, checked by `signoff`, and characterised by our own ngspice runs on the extracted netlist. The checks and benches run only at tt, 1.80 V, 25 C and ss, 1.60 V, 100 C, the retention rows also at 125 C and the precharge rows of jotal_dfftspc_4 also at ss transistors, 1.60 V and 25 C, so the library is verified over those points only, and not with fast transistors or below 25 C.

## Getting started

On a fresh machine, from the project's root:

```
make           # cells, LEF, extracted netlists, Liberty and Verilog under build/
make test      # the library, our own checks, pytest, signoff, and the list of open items
```

No other step is needed. Each command first installs the Python packages of `requirements.txt`, once, and leaves a stamp in `build/setup.mk`. The EDA tools listed below and the kit under `$PDK_ROOT` must already be on the machine.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/jotal.toml` (the library) or `signoff run signoff/pcells.toml` (the PCell sweep) is signed off. Until then the run ends in `SIGNOFF OPEN`, and every item that still fails is listed, with its reason, in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of DRC, LVS, extraction, LEF, logic, Liberty, arcs, benches and rebuilt views |
| Magic 8.3 and Netgen | extraction and LVS inside `signoff` |
| KLayout 0.30 (Python module `klayout`) | PCells, cell layouts and the kit's DRC deck |
| ngspice 45 and libngspice | characterisation (through ctypes, one session a corner) and benches |
| Yosys, OpenROAD with OpenSTA | Liberty reading, the interpolation check (`sta`) and the routed block |
| Python 3.11 with jinja2, numpy and pytest | generators, characterisation and tests |

The kit is sky130A under `$PDK_ROOT`. Every package named in the requirements is served here, so none is replaced.

## Layout of the repository

| Path | Contents |
|---|---|
| `tech/jotal.toml` | the rule and template table, read by `jotal/tech.py` |
| `tech/jotal_extra.drc` | our own KLayout deck for licon.12, licon.15 and licon.16 |
| `jotal/` | layers, PCells (library `jotal`), cell frame, PCell sweep, characteriser, view writers, templates and own checks |
| `cells/NAME/` | the schematic (`NAME.cdl`) and layout source (`layout.py`) of each cell |
| `lef/`, `lib/`, `verilog/` | committed views, each generated and marked so in its first line |
| `characterise/settings.toml` | thresholds, grids and search settings of the characteriser |
| `benches/` | signoff benches (flip-flop timing, retention, clock slew, mismatch margins and energy beside the kit's dfxtp_4, the precharge of the TSPC flip-flop's y in its low phase, drivers beside the kit, the tap's rail current, the guard_pair offset) and the sizing studies of both flip-flops |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design notes, the contact rules and the design review table |
| `tests/` | pytest; `tests/cases` holds inputs we wrote, `tests/fixtures` files taken from elsewhere |

Other targets:

| Target | Does |
|---|---|
| `make characterise` | runs our characteriser at tt and ss side by side on the netlists that `signoff extract` writes, with the midpoints of every grid |
| `make interpolation` | compares OpenSTA's reading of each corner's Liberty with ngspice at the midpoints between grid points |
| `make mismatch-study` | reads the margins samples of the last `signoff run signoff/jotal.toml` and writes each flop's least capture margin, pulse-width spread and failing samples to `build/mismatch.md` (`make mismatch-record` writes `doc/mismatch.md`) |
| `make retention-study` | compares the retention bench's worst node in the 125 C runs of the last `signoff run signoff/jotal.toml` with the keeper's on-resistance times the leakage, and with a run without the keeper |
| `make offset-study` | compares the guard_pair offset of the last `signoff run signoff/pcells.toml` with the hand estimate from the kit's mismatch model |
| `make liberty`, `make verilog` | Liberty of each corner and Verilog models with specify delays from the tt Liberty |
| `make sweep` | the PCell sweep layouts and their schematics, both from the parameter list in `jotal/sweep.py` |
| `make rules` | compares every value of the rule table with the Magic tech file, the kit's KLayout deck and our own deck |
| `make extra-drc` | runs our own deck, `tech/jotal_extra.drc`, on every built cell and the sweep |
| `make fault-patches` | remakes the rule-table fault patches in `tests/cases/faults` after the table changes |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed views |

## PCells in KLayout

The device PCells can be placed by hand in the KLayout editor. From the project's root, open KLayout with library `jotal` loaded:

```
klayout -e -rm jotal/editor.py
```

The PCells `fet`, `tap`, `guard_ring` and `via_stack` appear under library `jotal` in the library view below the cell hierarchy, and can be dragged from there into an open layout.

## Specification

`make lock` copies the locked specification from the shared folder beside the project. CI never does this; `signoff` compares the copy with the lock itself.
