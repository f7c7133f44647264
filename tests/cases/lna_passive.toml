# the LNA's sp and noise benches on a passive two-port in place of the LNA:
# a 50 ohm series resistor (series) or a matched 6 dB T pad (pad), from tests/cases/lna_passive/VARIANT/
kind = "analog"
kit = "ihp-sg13g2"

[vars]
variant = "series"

[library]
layout = ""
schematic = "tests/cases/lna_passive/$variant/{cell}.spice"

[[cell]]
name = "lna"
ports = "RFIN RFOUT EN BAND IBIAS VDD VSS"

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
name = "sp"
deck = "benches/lna_sp.sp"

[[bench]]
name = "noise"
deck = "benches/lna_noise.sp"
