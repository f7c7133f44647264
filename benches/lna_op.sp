* lna_op: operating point of the signal-path devices of cells/lna.spice at tt, 1.2 V, 27 C, BAND low

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/lna.spice

* the chip's 20 uA reference, a pmos mirror output from its own supply
vbb vbb 0 1.2
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibias pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2

vdd vdd 0 1.2
ven en 0 1.2
vband band 0 0
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout en band ibias vdd 0 lna
.save v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.z) v(xdut.xcore.o)

.control
set num_threads=1
op
let x_v = v(xdut.xcore.x)
let y_v = v(xdut.xcore.y)
let z_v = v(xdut.z)
let o_v = v(xdut.xcore.o)
print x_v y_v z_v o_v
let m1_ma = abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]) * 1e3
let m1_margin_v = abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[vdss])
let m1_gm_ms = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm] * 1e3
print m1_ma m1_gm_ms m1_margin_v
let m2_ma = abs(@n.xdut.xcore.xm2.nsg13_lv_nmos[ids]) * 1e3
let m2_margin_v = abs(@n.xdut.xcore.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm2.nsg13_lv_nmos[vdss])
let m2_gm_ms = @n.xdut.xcore.xm2.nsg13_lv_nmos[gm] * 1e3
print m2_ma m2_gm_ms m2_margin_v
let m12_ma = abs(@n.xdut.xcore.xm12.nsg13_lv_pmos[ids]) * 1e3
let m12_margin_v = abs(@n.xdut.xcore.xm12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xm12.nsg13_lv_pmos[vdss])
let m12_gm_ms = @n.xdut.xcore.xm12.nsg13_lv_pmos[gm] * 1e3
print m12_ma m12_gm_ms m12_margin_v
let m3_ma = abs(@n.xdut.xcore.xm3.nsg13_lv_nmos[ids]) * 1e3
let m3_margin_v = abs(@n.xdut.xcore.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm3.nsg13_lv_nmos[vdss])
let m3_gm_ms = @n.xdut.xcore.xm3.nsg13_lv_nmos[gm] * 1e3
print m3_ma m3_gm_ms m3_margin_v
let m4_ma = abs(@n.xdut.xcore.xm4.nsg13_lv_nmos[ids]) * 1e3
let m4_margin_v = abs(@n.xdut.xcore.xm4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm4.nsg13_lv_nmos[vdss])
let m4_gm_ms = @n.xdut.xcore.xm4.nsg13_lv_nmos[gm] * 1e3
print m4_ma m4_gm_ms m4_margin_v
let m5_ma = abs(@n.xdut.xcore.xm5.nsg13_lv_nmos[ids]) * 1e3
let m5_margin_v = abs(@n.xdut.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm5.nsg13_lv_nmos[vdss])
let m5_gm_ms = @n.xdut.xcore.xm5.nsg13_lv_nmos[gm] * 1e3
print m5_ma m5_gm_ms m5_margin_v
let m6_ma = abs(@n.xdut.xcore.xm6.nsg13_lv_pmos[ids]) * 1e3
let m6_margin_v = abs(@n.xdut.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xm6.nsg13_lv_pmos[vdss])
let m6_gm_ms = @n.xdut.xcore.xm6.nsg13_lv_pmos[gm] * 1e3
print m6_ma m6_gm_ms m6_margin_v
let m10_ma = abs(@n.xdut.xcore.xm10.nsg13_lv_nmos[ids]) * 1e3
let m10_margin_v = abs(@n.xdut.xcore.xm10.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm10.nsg13_lv_nmos[vdss])
let m10_gm_ms = @n.xdut.xcore.xm10.nsg13_lv_nmos[gm] * 1e3
print m10_ma m10_gm_ms m10_margin_v
let m11_ma = abs(@n.xdut.xcore.xm11.nsg13_lv_nmos[ids]) * 1e3
let m11_margin_v = abs(@n.xdut.xcore.xm11.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm11.nsg13_lv_nmos[vdss])
let m11_gm_ms = @n.xdut.xcore.xm11.nsg13_lv_nmos[gm] * 1e3
print m11_ma m11_gm_ms m11_margin_v
let m7_ma = abs(@n.xdut.xcore.xm7.nsg13_lv_nmos[ids]) * 1e3
let m7_margin_v = abs(@n.xdut.xcore.xm7.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm7.nsg13_lv_nmos[vdss])
let m7_gm_ms = @n.xdut.xcore.xm7.nsg13_lv_nmos[gm] * 1e3
print m7_ma m7_gm_ms m7_margin_v
let m8_ma = abs(@n.xdut.xcore.xm8.nsg13_lv_nmos[ids]) * 1e3
let m8_margin_v = abs(@n.xdut.xcore.xm8.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm8.nsg13_lv_nmos[vdss])
let m8_gm_ms = @n.xdut.xcore.xm8.nsg13_lv_nmos[gm] * 1e3
print m8_ma m8_gm_ms m8_margin_v
.endc
.end
