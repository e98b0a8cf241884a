Written by `python3 -m jotal.study.mismatch build/signoff/jotal/report.json doc/mismatch.md` from build/signoff/jotal/report.json.
The signoff run was of commit 9b59ea6.

# Capture margin under mismatch

The margins bench was run in 50 mismatch samples at tt. It places four copies of each flop, which capture 1 and 0 at a 0.1 ns clock slew and at clk_slew_max, with CLK high for the Liberty min_pulse_width. The capture margin of a copy is the end of its write window less the time its storage node crosses VDD/2, and a failed capture is given as minus the window width. A sample's capture margin and pulse width are the least of its four copies.

Every figure below was read from the sample logs. The least capture margin and the sigma/mean of the pulse width agree with values.csv. Sigma is the sample standard deviation (n - 1), as signoff uses for sigma/mean.

## jotal_dfftspc_4

| Row | Status | Signoff text |
|---|---|---|
| dfftspc_4_capture_margin | pass | 103.217 ps (at least 0) at tt sample 5; 50 values from 103.22 to 131.5 |
| dfftspc_4_pulse_width | met (stretch) | 0.01578925 (at most 0.05) at tt, sigma/mean of 50 samples |

| Figure | Value | Seed |
|---|---|---|
| Samples | 50 | |
| Least capture margin | 103.217 ps | 5 |
| Least window width | 242.252 ps | 5 |
| Capture margin mean | 119.28 ps | |
| Capture margin sigma | 5.83 ps | |
| Pulse width mean | 251.25 ps | |
| Pulse width sigma | 3.97 ps | |
| Pulse width sigma/mean | 0.01579 | |

No sample failed.

## Not measured

These flops have rows in the specification, but the margins bench does not drive them yet.

- jotal_dffpl_4: jotal_dffpl_4 is built, but the margins bench has no lines for it yet
- jotal_dfrtspc_4: jotal_dfrtspc_4 is not built yet, so the margins bench has no lines for it
