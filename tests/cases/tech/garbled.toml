kit = "sky130A"
[[rule]
name = "licon.1"
value = 0.170
