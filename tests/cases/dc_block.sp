* dc_block: capacitance of the LNA's DC blocks (xcin, xcout), each two MIM units in parallel, at cap_typ

.lib cornerCAP.lib cap_typ
xc_1 top 0 cap_cmim w=38.25u l=76.5u
xc_2 top 0 cap_cmim w=38.25u l=76.5u
vt top 0 dc 0.6 ac 1

.control
set num_threads=1
ac lin 1 100e6 100e6
let c_pf = imag(-i(vt)) / (2 * pi * 100e6) * 1e12
print c_pf
.endc
.end
