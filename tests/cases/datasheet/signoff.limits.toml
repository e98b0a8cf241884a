[[spec]]
name = "dfftspc_4_d_to_q_ratio"
figure = "flops.dfftspc_4_d_to_q_ratio"
max = 1.0

[[spec]]
name = "dfftspc_4_shift_margin"
figure = "flops.dfftspc_4_shift_margin_ps"
min = 0
unit = "ps"

[[spec]]
name = "dffpl_4_shift_margin"
figure = "flops.dffpl_4_shift_margin_ps"
min = 0
unit = "ps"

[[spec]]
name = "dfftspc_4_retention"
figure = "retention.dfftspc_4_droop_pct"
max = 10
unit = "%"
at = {temp = [25, 125]}

[[spec]]
name = "dfftspc_4_capture_at_max_slew"
figure = "clock_slew.dfftspc_4_capture"
min = 1

[[spec]]
name = "dfftspc_4_glitch_at_max_slew"
figure = "clock_slew.dfftspc_4_glitch_pct"
max = 10
unit = "%"

[[spec]]
name = "dfftspc_4_energy_ratio"
figure = "energy.dfftspc_4_energy_ratio"
max = 1.0
stretch = true

[[spec]]
name = "inv_8_delay_ratio"
figure = "drivers.inv_8_delay_ratio"
max = 1.0

[[spec]]
name = "dfftspc_4_area"
figure = "jotal_dfftspc_4.area_um2"
max = 47.6
unit = "um2"
