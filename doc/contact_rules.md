# Contact rules

The `fet` PCell draws every licon from the rule table, in integer nanometres. Each source and drain strip holds as many licons as fit at a 0.340 um pitch, centred, with 0.060 um of diff beyond the end licons and 0.040 um across. The strip between two gates is 0.170 um plus twice the licon-to-gate spacing (0.050 um inside areaid.sc, 0.055 um outside). Gate contacts sit on a poly bar 0.190 um from an n diff and 0.235 um from a p diff, because Magic checks a poly licon against the psdm edge as well (licon.9 plus psdm.5a). An inner strip of a series stack can be left bare, up to the 5.700 um of licon.12.

The values, and the places where each engine checks them, stand once in `tech/jotal.toml`. `make rules` compares each value with the Magic tech file, the kit's KLayout deck and our own deck, and fails on any disagreement or on a place that the engine does not have.

## Where each rule is checked

The table was read from `tech/jotal.toml` and from the faults check of `signoff run signoff/pcells.toml` on 2026-12-19, which caught 18 of 18 faults. The last column is the item that the fault entry names, and that run failed it.

| Rule | Value (um) | Magic | Kit KLayout deck | Our deck | Fault just past the limit | Flagged by |
|---|---|---|---|---|---|---|
| licon.1 | 0.170 | drc licon.1 | licon.3 | | table at 0.165 | drc sweep_nfet/licon.1 (Magic) |
| licon.2 | 0.170 | drc licon.2 | licon.2 | | table at 0.165 | drc sweep_nfet/licon.2 |
| licon.5a | 0.040 | drc licon.5a | | | table at 0.035 | drc sweep_nfet/licon.5a (Magic) |
| licon.5c | 0.060 | drc licon.5c | | | table at 0.055, strips of 0.285 + 0.34 k um | drc sweep_nfet/licon.5c (Magic) |
| licon.7 | 0.120 | drc licon.7 | | | table at 0.115, lone taps of 0.745 and 1.085 um | drc sweep_nfet/licon.7 (Magic) |
| licon.8 | 0.050 | drc licon.8 | | | table at 0.045 | drc sweep_nfet/licon.8 (Magic) |
| licon.8a | 0.080 | drc licon.8a | | | table at 0.075 | drc sweep_nfet/licon.8a (Magic) |
| licon.11 | 0.055 | drc licon.11 | | | table at 0.050 | drc sweep_nfet/licon.11 (Magic) |
| licon.11, FET outside the marker | 0.055 | drc licon.11 | | | a sweep FET drawn at 0.050 without areaid.sc | drc sweep_nfet_sc/licon.11 (Magic) |
| licon.11a | 0.050 | drc licon.11, standard cell gate | | | table at 0.045 | drc sweep_nfet_sc/licon.11 (Magic) |
| licon.14 | 0.190 | drc licon.14 | | | table at 0.185 | drc sweep_nfet/licon.14 (Magic) |
| licon.15 | 0.100 | draws its own NPC | inside areaid.ce only | licon.15 | table at 0.095 | our deck, licon.15 |
| licon.13 | 0.090 | draws its own NPC | licon.4 | | structure, npc 0.085 from a diff licon | drc sweep_nfet/licon.4 (KLayout) |
| licon.16 | rule | taps only | | licon.16 | structure, outer source strip without licon | our deck, licon.16 |
| licon.16 | rule | taps only | | licon.16 | PCell patch, first source strip without licon | lvs sweep_nfet, and our deck, licon.16 |
| licon.17 | rule | | licon.5 | | structure, licon over poly and diff | drc sweep_nfet/licon.5 (KLayout) |
| licon.12 | 5.700 | | | licon.12 | structure, bare strip of 5.705 um | our deck, licon.12 |
| licon.9 | 0.110 | p diff at 0.235 only | | licon.9 | none | |

Neither engine holds a poly licon 0.110 um from psdm itself. Magic checks it only against a p diff (licon.9 plus psdm.5a), and a cell's template psdm covers the whole upper half, where a contact with no p diff near would pass both. Our deck checks it, and `tests/cases/rules/licon_9.py` draws a contact 0.105 and 0.110 um from psdm for its pytest cases. No fault moves licon.9, so the table above names no run for it.

Magic ignores drawn NPC and writes its own (grown 0.100 um round poly contacts, less diff contacts grown 0.090 um), so our drawn NPC is checked by the kit's KLayout deck and by our deck alone. The moved licon.1 and licon.14 values also break li1 width and spacing, because the li1 over the licons moves with them.

## The sweep

`make sweep` writes four cells (nFET and pFET, inside and outside areaid.sc), each with 31 FETs: widths from 0.42 to 5.70 um at two fingers, lengths from 0.15 to 1.0 um, and one to eight fingers, with gate contacts above and below. Every FET carries its own tap strip 0.50 um from the diff, and every pFET has its own nwell and ntap. The schematic is written from the same parameter list, never from the layout. Sources are joined on li1 and drains on met1, and every gate, source, drain and well is a port, so that a missing licon shows in LVS.

## Faults

A table fault moves one value 0.005 um past its limit, and only the sweep is rebuilt. The sweep holds the widths where one licon more or less fits (0.285 + 0.34 k and 0.29 + 0.34 k um), so the moves of licon.5c and licon.7 change the drawing. Rules that no table value draws are crossed by structures in `tests/cases/rules`, drawn with klayout.db past the PCell's guards. Each structure module also has a legal variant just inside the limit, which the pytest cases of our deck use. `make fault-patches` writes the table patches again after the table changes, and a pytest case fails while a committed patch is stale.
