Gyrator loop gain gm4/gds6 and M2's reverse transfer at one corner

* corner.inc sets the MOS corner, .temp and the parameter vdd
.include corner.inc

* M4 20u/0.13u with its drain at 0.35 V; M6 80u/0.5u with its drain 0.35 V below VDD
vdd vdd 0 {vdd}
vd4 d4 0 0.35
vg4 g4 0 0.5
xm4 d4 g4 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
vd6 d6 0 {vdd-0.35}
vg6 g6 0 0.7
xm6 d6 g6 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=40

* M2 160u/0.13u at 2 mA, X at 0.2 V and Y at 0.4 V
vx x 0 0.2
vy y 0 0.4
vg2 g2 0 0.9
xm2 y g2 x 0 sg13_lv_nmos w=160u l=0.13u ng=80

.control
set num_threads=1
op
let v6 = v(d6)
let v6lo = v6 - 0.01
let v6hi = v6 + 0.01
set v6lo = $&v6lo
set v6hi = $&v6hi

* M4 at 0.5 mA
dc vg4 0.2 0.9 1m
let id4 = -i(vd4)
let gm = deriv(id4)
meas dc gm4 find gm when id4=0.5m

* M6 at 0.5 mA, then its output conductance
dc vg6 1.0 0.2 -1m
let id6 = i(vd6)
meas dc vg6set when id6=0.5m
alter vg6 = $&vg6set
dc vd6 $v6lo $v6hi 10m
let gds6 = abs(i(vd6)[2] - i(vd6)[0]) / 0.02
let gain_m4 = dc1.gm4 / gds6

* M2 at 2 mA: reverse transfer gds / (gm + gmb) from Y to X
dc vg2 0.4 1.2 1m
let id2 = -i(vy)
meas dc vg2set when id2=2m
alter vg2 = $&vg2set
dc vy 0.39 0.41 0.01
let gds2 = (-i(vy)[2] + i(vy)[0]) / 0.02
dc vx 0.19 0.21 0.01
let gms2 = (-i(vy)[0] + i(vy)[2]) / 0.02
let reverse_m2 = dc5.gds2 / gms2
let gain_m4 = dc3.gain_m4
print gain_m4 reverse_m2

.endc
.end
