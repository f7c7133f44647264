* device_rf: gate impedance of nmos_device at VGS = VDS = 0.6 V

xdut d g 0 0 nmos_device
vg g 0 dc 0.6 ac 1

* the kit model alone, the device's size
xm d gm 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
vgm gm 0 dc 0.6 ac 1

vd d 0 dc 0.6

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let rg_ohm = real(-1/i(vg))
let rg_model_ohm = real(-1/i(vgm))
print rg_ohm rg_model_ohm

ac lin 1 100e6 100e6
let cgg_ff = imag(-i(vg)) / (2 * pi * 100e6) * 1e15
let cgg_model_ff = imag(-i(vgm)) / (2 * pi * 100e6) * 1e15
let cgg_wiring_pct = 100 * (cgg_ff / cgg_model_ff - 1)
print cgg_ff cgg_model_ff cgg_wiring_pct
.endc
.end
