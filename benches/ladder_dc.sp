* ladder_dc: rppd_ladder across the supply, tap voltages against the ideal division

xl vdd t1 t2 t3 t4 t5 t6 t7 0 0 rppd_ladder
vs vdd 0 dc {vdd}

.control
set num_threads=1
op
let i_ladder_ua = -i(vs) * 1e6
let r_unit_ohm = v(vdd) / 8 / (i_ladder_ua * 1e-6)
let taps = vector(7)
let taps[0] = v(t1)
let taps[1] = v(t2)
let taps[2] = v(t3)
let taps[3] = v(t4)
let taps[4] = v(t5)
let taps[5] = v(t6)
let taps[6] = v(t7)
let ideal = v(vdd) * (7 - vector(7)) / 8
let tap_error_uv = vecmax(abs(taps - ideal)) * 1e6
print i_ladder_ua r_unit_ohm tap_error_uv
.endc
.end
