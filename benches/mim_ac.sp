* mim_ac: capacitance of mim_cap between its plates and from each plate to the substrate, biased at half the supply

xc top 0 mim_cap
vt top 0 dc {vdd/2} ac 1

xb 0 bottom mim_cap
vb bottom 0 dc {vdd/2} ac 1

.control
set num_threads=1
ac lin 1 100e6 100e6
let c_top_pf = imag(-i(vt)) / (2 * pi * 100e6) * 1e12
let c_bottom_pf = imag(-i(vb)) / (2 * pi * 100e6) * 1e12
print c_top_pf c_bottom_pf
.endc
.end
