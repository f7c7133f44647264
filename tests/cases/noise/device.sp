* drain noise of one sg13_lv_nmos alone, its terminals held at a circuit's operating point

.lib cornerMOSlv.lib mos_tt
.temp 27
.include bias.inc

vdrain supply 0 dc {drain}
vsense supply d dc 0
vgate g 0 dc {gate} ac 1
vsourcepin s 0 dc {source}
vbulk b 0 dc {bulk}
xdut d g s b sg13_lv_nmos w={width} l={length} ng={fingers}

* the sensed drain current as a voltage, 1 V per A, for .noise
hsense sensed 0 vsense 1

.control
set num_threads=1
op
let dut_gm = @n.xdut.nsg13_lv_nmos[gm]
let dut_id = @n.xdut.nsg13_lv_nmos[ids]
print dut_gm dut_id
noise v(sensed) vgate lin 1 1.84e9 1.84e9
let drain_noise = onoise_spectrum
print drain_noise
.endc
.end
