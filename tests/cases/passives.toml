# the datasheet benches of the passive cells on copies drawn into build/cases/passives/ by tests/test_passive_values.py
kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/cases/passives/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "rppd_ladder"
ports = "T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS"

[[cell]]
name = "mim_cap"
ports = "TOP BOTTOM"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[bench]]
name = "ladder_dc"
deck = "benches/ladder_dc.sp"

[[bench]]
name = "mim_ac"
deck = "benches/mim_ac.sp"
