* common-gate stage with an ideal current sink and a resistive load, for the input resistance against .sp

.lib cornerMOSlv.lib mos_tt
.temp 27

.param load=300 supply=1.2
vdd vdd 0 dc {supply}
vbias2 g2 0 dc 0.75
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
cblock rfin x 10n
i1 x 0 dc 2m
xm2 y g2 x 0 sg13_lv_nmos w=160u l=0.13u ng=80
rload vdd y {load}
* .sp needs a second port; it sits on a resistor of its own, so ZY is rload alone
vout out 0 dc 0 ac 0 portnum 2 z0 50
rdummy out 0 1k

.control
set num_threads=1
op
let m2_gm = @n.xm2.nsg13_lv_nmos[gm]
let m2_gmb = @n.xm2.nsg13_lv_nmos[gmb]
let m2_gds = @n.xm2.nsg13_lv_nmos[gds]
print m2_gm m2_gmb m2_gds
sp lin 1 100e6 100e6
let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
let rin = real(zin)
print rin
* Y is kept at 0.6 V, so M2 stays saturated
alterparam load=500
alterparam supply=1.6
reset
op
let m2_gm_500 = @n.xm2.nsg13_lv_nmos[gm]
let m2_gmb_500 = @n.xm2.nsg13_lv_nmos[gmb]
let m2_gds_500 = @n.xm2.nsg13_lv_nmos[gds]
print m2_gm_500 m2_gmb_500 m2_gds_500
sp lin 1 100e6 100e6
let rin_500 = real(50 * (1 + s_1_1) / (1 - s_1_1))
print rin_500
.endc
.end
