# Jotal

Jotal is a SKY130 standard-cell library of 16-track cells (5.44 um high, on a 0.46 um site) built from our own device PCells. Its central cells are fast capture registers for sensor readout, a TSPC flip-flop and a pulsed latch at drive 4, with an inverter and a well tap beside them. The inverter and the tap are built now, and the flip-flops are on the pending list. Every cell is generated from Python with klayout.db, checked by `signoff`, and characterised by our own ngspice runs on the extracted netlist.

## Getting started

On a fresh machine, from the project's root:

```
make setup     # Python packages of requirements.txt
make           # cells, LEF, extracted netlists, Liberty and Verilog under build/
make test      # the library, pytest, signoff, and the list of open items
```

Only a last line of `SIGNOFF PASS` from `signoff run signoff/jotal.toml` (the library) or `signoff run signoff/pcells.toml` (the PCell sweep) is signed off. Until then the run ends in `SIGNOFF OPEN`, and every item that still fails is listed, with its reason, in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of DRC, LVS, extraction, LEF, logic, Liberty, arcs, benches and rebuilt views |
| Magic 8.3 and Netgen | extraction and LVS inside `signoff` |
| KLayout 0.30 (Python module `klayout`) | PCells, cell layouts and the kit's DRC deck |
| ngspice 45 and libngspice | characterisation (through ctypes, one session a corner) and benches |
| Yosys, OpenROAD with OpenSTA | Liberty reading and the routed block |
| Python 3.11 with jinja2 and pytest | generators and tests |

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
| `benches/` | signoff benches (drivers beside the kit, the tap's rail current) |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design notes, the contact rules and the design review table |
| `tests/` | pytest; `tests/cases` holds inputs we wrote, `tests/fixtures` files taken from elsewhere |

Other targets:

| Target | Does |
|---|---|
| `make characterise` | runs our characteriser at tt and ss side by side on the netlists that `signoff extract` writes |
| `make liberty`, `make verilog` | Liberty of each corner and Verilog models with specify delays from the tt Liberty |
| `make sweep` | the PCell sweep layouts and their schematics, both from the parameter list in `jotal/sweep.py` |
| `make rules` | compares every value of the rule table with the Magic tech file, the kit's KLayout deck and our own deck |
| `make extra-drc` | runs our own deck, `tech/jotal_extra.drc`, on every built cell and the sweep |
| `make fault-patches` | remakes the rule-table fault patches in `tests/cases/faults` after the table changes |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed views |

`make lock` copies the locked specification from the shared folder beside the project. CI never does this; `signoff` compares the copy with the lock itself.
