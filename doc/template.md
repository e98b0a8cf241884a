# Cell template

Every row cell is drawn on the template of `tech/jotal.toml` by `jotal/frame.py`, and `make template` holds each built cell to it with `jotal/checks/template.py`. The check reads the GDS and the cell's CDL.

| Item | Held to |
|---|---|
| outline | prBoundary from the origin, a whole number of 0.46 um sites, 5.44 um high; at most 19 sites for a flip-flop |
| rails | met1 0.96 um and li1 0.48 um, centred on the bottom and top edges, an mcon on every site |
| nwell | from the nwell edge (2.72 um) to 0.19 um above the top, 0.19 um beyond each side |
| implants | nsdm from 0.19 um below the bottom to the implant edge (2.72 um), psdm from there to 0.19 um above the top; the tap cell swaps them round each tap and keeps the row's implant at both rails |
| marker | areaid.sc over the outline |
| pins | li1, each with a piece at least 0.17 um wide over x = 0.23 + 0.46 k um |
| devices | every nFET and pFET of the CDL and every gate in the layout at least 0.42 um wide, L at least 0.15 um |

Keeper, pulse-generator and dynamic-node devices are marked in the CDL by a comment line inside the subcircuit, which netgen ignores:

```
*.ROLES XK1:keeper XP2:pulse XN3:dynamic
```

A marked device must have L from 0.18 to 0.50 um. An unknown role word or instance name stops the check with an error.
