* common-gate stage with an ideal current sink and a noiseless load, for the noise model

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 dc 1.2
vbias2 g2 0 dc 0.75
vsource src 0 dc 0 ac 1

* source resistor held at 290 K by dtemp; temp=16.85 gave 317 K of noise in ngspice 45
rs src rfin 50 dtemp=-10.15
cblock rfin x 100p
i1 x 0 dc 2m
xm2 y g2 x 0 sg13_lv_nmos w=160u l=0.13u ng=80
rload vdd y 300 noisy=0

.control
set num_threads=1
op
let m2_gm = @n.xm2.nsg13_lv_nmos[gm]
let m2_gmb = @n.xm2.nsg13_lv_nmos[gmb]
let m2_gds = @n.xm2.nsg13_lv_nmos[gds]
let m2_id = @n.xm2.nsg13_lv_nmos[ids]
let m2_vd = v(y)
let m2_vg = v(g2)
let m2_vs = v(x)
let m2_vb = 0
print m2_gm m2_gmb m2_gds m2_id m2_vd m2_vg m2_vs m2_vb
noise v(y) vsource lin 1 1.84e9 1.84e9
let input_noise = inoise_spectrum
let output_noise = onoise_spectrum
print input_noise output_noise
.endc
.end
