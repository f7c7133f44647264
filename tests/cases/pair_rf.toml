# the pair_rf bench on a pair drawn into build/cases/VARIANT/ by tests/test_pair_rf.py:
# the catalogue pair (double) or tests/cases/single_sided_pair.py (single)
kind = "analog"
kit = "ihp-sg13g2"

[vars]
variant = "double"

[library]
layout = "build/cases/$variant/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "nmos_pair"
ports = "DA DB GA GB S VSS"
parasitics = "rc"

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
name = "pair_rf"
deck = "benches/pair_rf.sp"
