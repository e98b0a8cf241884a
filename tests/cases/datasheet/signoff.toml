include = "tests/cases/datasheet/signoff.limits.toml"

[[spec]]
name = "tap_rail_current"
figure = "tap.tap_rail_current_na"
max = 1
unit = "nA"
