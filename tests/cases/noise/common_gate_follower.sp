* common-gate stage loaded by a follower through Rf, for the noise model

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 dc 1.2
vbias2 g2 0 dc 0.75
vbias3 g3 0 dc 1.2
vsource src 0 dc 0 ac 1

* source resistor held at 290 K by dtemp; temp=16.85 gave 317 K of noise in ngspice 45
rs src rfin 50 dtemp=-10.15
cblock rfin x 100p
i1 x 0 dc 2m
xm2 y g2 x 0 sg13_lv_nmos w=160u l=0.13u ng=80

* M3 carries 0.5 mA of M2's 2 mA, the ideal source the rest
xm3 vdd g3 s3 0 sg13_lv_nmos w=40u l=0.13u ng=20
rf s3 y 250
irest vdd y dc 1.5m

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
let m3_gm = @n.xm3.nsg13_lv_nmos[gm]
let m3_gmb = @n.xm3.nsg13_lv_nmos[gmb]
let m3_gds = @n.xm3.nsg13_lv_nmos[gds]
let m3_id = @n.xm3.nsg13_lv_nmos[ids]
let m3_vd = v(vdd)
let m3_vg = v(g3)
let m3_vs = v(s3)
let m3_vb = 0
print m2_gm m2_gmb m2_gds m2_id m2_vd m2_vg m2_vs m2_vb
print m3_gm m3_gmb m3_gds m3_id m3_vd m3_vg m3_vs m3_vb
noise v(y) vsource lin 1 1.84e9 1.84e9
let input_noise = inoise_spectrum
let output_noise = onoise_spectrum
print input_noise output_noise
.endc
.end
