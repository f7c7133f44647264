* pair_rf: gate impedance of each half of nmos_pair at VGS = VDS = 0.6 V

* half A driven, B held at its bias
xa d d ga gbias 0 0 nmos_pair
vga ga 0 dc 0.6 ac 1

* half B driven, A held at its bias
xb d d gbias gb 0 0 nmos_pair
vgb gb 0 dc 0.6 ac 1

* the kit model alone, one half's size
xm d gm 0 0 sg13_lv_nmos w=24u l=0.13u ng=12
vgm gm 0 dc 0.6 ac 1

vbias gbias 0 dc 0.6
vd d 0 dc 0.6

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let rg_a_ohm = real(-1/i(vga))
let rg_b_ohm = real(-1/i(vgb))
let rg_model_ohm = real(-1/i(vgm))
print rg_a_ohm rg_b_ohm rg_model_ohm

ac lin 1 100e6 100e6
let cgg_a_ff = imag(-i(vga)) / (2 * pi * 100e6) * 1e15
let cgg_b_ff = imag(-i(vgb)) / (2 * pi * 100e6) * 1e15
let cgg_model_ff = imag(-i(vgm)) / (2 * pi * 100e6) * 1e15
let cgg_mismatch_pct = 200 * abs(cgg_a_ff - cgg_b_ff) / (cgg_a_ff + cgg_b_ff)
let cgg_wiring_pct = 100 * (cgg_a_ff / cgg_model_ff - 1)
print cgg_a_ff cgg_b_ff cgg_model_ff cgg_mismatch_pct cgg_wiring_pct
.endc
.end
