Kick into Z with the kit's M4: slow deviation against ngspice's tolerance

.lib cornerMOSlv.lib mos_tt
.param gm4=5m rz=3k cz=0.6p
.param tau4=30n tau3=2n taus=30n
vdd vdd 0 1.2
vzr zr 0 0.7
vb4 b4 0 0.633
* z node: m6 and m5 output resistance, m4 current, servo
rz z zr {rz}
cz z 0 {cz}
xm4 z g4 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
i0 vdd z 0.5m
* servo integrator into z
rs z zs 2k
cs zs 0 1p
bint 0 si i = 1u*(v(zs)-0.7)
ci si 0 1p
bsv z 0 i = {1p/(1u*rz*taus)}*v(si)
* m3 coupling and follower into y
cc3 z g3 1p
rb3 g3 vdd {tau3/1p}
by yv 0 v = v(g3) - 0.7 + 0.02*tanh((v(g3)-1.2)/0.2)
rf yv y 400
cy y 0 0.15p
* m4 coupling
cc4 y g4 1p
rb4 g4 b4 {tau4/1p}
* kick: 5 fC in 100 ps
ik 0 z pulse(0 50u 100n 1p 1p 100p 1)
.control
set num_threads=1
op
print v(z)
tran 20p 5.1u 0 20p
let dz = v(z) - op1.v(z)
let adz = abs(dz)
meas tran pk max adz from=100n to=102n
meas tran early max adz from=150.1n to=1.1u
meas tran late max adz from=4.1u to=5.1u
let r = 20*log10(late/early)
print r
.endc
.end
