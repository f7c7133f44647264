* model_gate: gate impedance of the kit model alone at VGS = VDS = 0.6 V, tt
* the real part scales as 1/(W L) and does not follow the finger count

.lib cornerMOSlv.lib mos_tt

vd d 0 dc 0.6
va a 0 dc 0.6 ac 1
xa d a 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
vb b 0 dc 0.6 ac 1
xb d b 0 0 sg13_lv_nmos w=20u l=0.13u ng=20
vc c 0 dc 0.6 ac 1
xc d c 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
ve e 0 dc 0.6 ac 1
xe d e 0 0 sg13_lv_nmos w=20u l=0.26u ng=10
vp p 0 dc 0.6 ac 1
xp d p 0 0 sg13_lv_nmos w=24u l=0.13u ng=12

* ten single fingers with the drain and source areas that the extraction gives
vf f 0 dc 0.6 ac 1
xf1 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf2 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf3 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf4 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf5 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf6 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf7 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf8 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf9 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
xf10 d f 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let rg_20u_ng10 = real(-1/i(va))
let rg_20u_ng20 = real(-1/i(vb))
let rg_40u_ng10 = real(-1/i(vc))
let rg_20u_l026 = real(-1/i(ve))
let rg_24u_ng12 = real(-1/i(vp))
let rg_fingers = real(-1/i(vf))
print rg_20u_ng10 rg_20u_ng20 rg_40u_ng10 rg_20u_l026 rg_24u_ng12 rg_fingers
ac lin 1 100e6 100e6
let cgg_20u_ng10_ff = imag(-i(va)) / (2 * pi * 100e6) * 1e15
let cgg_fingers_ff = imag(-i(vf)) / (2 * pi * 100e6) * 1e15
print cgg_20u_ng10_ff cgg_fingers_ff
.endc
.end
