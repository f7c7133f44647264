* lna_supply: current into VDD and IBIAS, enabled at both BAND settings and disabled

* the chip's 20 uA reference, a pmos mirror output from its own supply; vib reads the pin current
vbb vbb 0 {vdd}
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibsrc pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
vib ibsrc ibias 0

.param band=0 enable=1
vdd vdd 0 {vdd}
ven en 0 {enable*vdd}
vband band 0 {band*vdd}
rsrc rfin 0 50
rl rfout 0 50
xdut rfin rfout en band ibias vdd 0 lna
.save i(vdd) i(vib) v(xdut.z)

.control
set num_threads=1

op
let i_b1_ma = (-i(vdd) + i(vib)) * 1e3
let z_b1_v = v(xdut.z)
set i_b1_ma = "$&i_b1_ma"
print z_b1_v

alterparam band=1
reset
op
let i_b2_ma = (-i(vdd) + i(vib)) * 1e3
let z_b2_v = v(xdut.z)
let i_b1_ma = $i_b1_ma
let i_on_ma = i_b1_ma
if i_b2_ma > i_b1_ma
  let i_on_ma = i_b2_ma
end
print z_b2_v i_b1_ma i_b2_ma i_on_ma

* disabled, BAND at both settings
alterparam enable=0
alterparam band=0
reset
op
let i_off_b1_ua = (-i(vdd) + i(vib)) * 1e6
let z_off_v = v(xdut.z)
print z_off_v
set i_off_b1_ua = "$&i_off_b1_ua"
alterparam band=1
reset
op
let i_off_b2_ua = (-i(vdd) + i(vib)) * 1e6
let i_off_b1_ua = $i_off_b1_ua
let i_off_ua = i_off_b1_ua
if i_off_b2_ua > i_off_b1_ua
  let i_off_ua = i_off_b2_ua
end
print i_off_b1_ua i_off_b2_ua i_off_ua
.endc
.end
