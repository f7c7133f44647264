* lna: inductorless tunable LNA, 1.80 to 1.88 GHz (BAND low) and 2.40 to 2.48 GHz (BAND high)
* sizes of xm1 xm12 xm2 xm3 xm4 xm5 xm6 xmnl12 xmpl1 xmpl10 xmpl4 xmpl4b xr1 xr12 xrb1 xrb12 xrf xrx xrzb were written by slatik.sizing.optimise from study lna-corners-local, trial 177

.subckt lna RFIN RFOUT EN BAND IBIAS VDD VSS
* Z is lna's own net, so that the benches' probes v(xdut.z) reach it; only ZS crosses to lna_bias
xcore RFIN RFOUT Z ZS VB1 VB2 VB12 VB4 VB10 VB8 ZR VG6 ENH ENB FAST FASTB VDD VSS lna_core
xbias EN BAND IBIAS ZS VB1 VB2 VB12 VB4 VB10 VB8 ZR VG6 ENH ENB FAST FASTB VDD VSS lna_bias
.ends lna

* lna_core: the signal path from RFIN to RFOUT with its couplings, switches, the servo's sense low-pass and the
* decoupling of its bias lines
.subckt lna_core RFIN RFOUT Z ZS VB1 VB2 VB12 VB4 VB10 VB8 ZR VG6 ENH ENB FAST FASTB VDD VSS

* input: DC block, M1 with R1, common-gate M2
* the DC blocks as drawn: two MIM units in parallel, each within the kit's largest single MIM
xcin_1 RFIN X cap_cmim w=38.25u l=76.5u
xcin_2 RFIN X cap_cmim w=38.25u l=76.5u
xm1 X G1 s1 VSS sg13_lv_nmos w=270u l=0.2u ng=135
* R1 as drawn: 4 rppd units of w=2u in parallel
xr1_1 s1 VSS VSS rppd w=2u l=0.705u
xr1_2 s1 VSS VSS rppd w=2u l=0.705u
xr1_3 s1 VSS VSS rppd w=2u l=0.705u
xr1_4 s1 VSS VSS rppd w=2u l=0.705u
xm2 Y G2 X VSS sg13_lv_nmos w=196u l=0.13u ng=98

* M12 into Y; R12 as drawn: 2 rppd units of w=2u in parallel
xm12 Y G12 s12 VDD sg13_lv_pmos w=130u l=0.3u ng=65
xr12_1 VDD s12 VSS rppd w=2u l=2.335u
xr12_2 VDD s12 VSS rppd w=2u l=2.335u

* active inductor: M3 with Rf, M4 and M5, M6 from its own header; Rf as drawn: 2 rppd units of w=2u in parallel
xc3 Z G3 cap_cmim w=25.68u l=25.68u
xr3 ENH G3 VSS rppd w=0.5u l=19.42u
xm3 VDD G3 s3 VSS sg13_lv_nmos w=54u l=0.13u ng=27
xrf_1 s3 Y VSS rppd w=2u l=4.56u
xrf_2 s3 Y VSS rppd w=2u l=4.56u
xc4 Y G4 cap_cmim w=25.68u l=25.68u
xr4 VB4 G4 VSS rppd w=0.5u l=78u
xmf4 VB4 FAST G4 VSS sg13_lv_nmos w=8u l=0.13u ng=4
xmf4p VB4 FASTB G4 VDD sg13_lv_pmos w=16u l=0.13u ng=8
xm4 D4 G4 VSS VSS sg13_lv_nmos w=166u l=0.13u ng=83
xm5 Z VCAS D4 VSS sg13_lv_nmos w=100u l=0.13u ng=50
xms11 s6 ENB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=50
xm6 Z VG6 s6 VDD sg13_lv_pmos w=100u l=0.235u ng=50
xms12 Z ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* noise-cancelling branch into Z
xc10 X G10 cap_cmim w=25.68u l=25.68u
xr10 VB10 G10 VSS rppd w=0.5u l=78u
xmf10 VB10 FAST G10 VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmf10p VB10 FASTB G10 VDD sg13_lv_pmos w=8u l=0.13u ng=4
xm10 D10 G10 VSS VSS sg13_lv_nmos w=94u l=0.13u ng=47
xm11 Z VCAS D10 VSS sg13_lv_nmos w=24u l=0.13u ng=12

* output follower, its gate coupled from Z and biased from ZR, and DC block
xc7 Z G7 cap_cmim w=18.16u l=18.16u
xr7 ZR G7 VSS rppd w=0.5u l=38.8u
xm7 VDD G7 O VSS sg13_lv_nmos w=64u l=0.13u ng=32
xm8 O G8 VSS VSS sg13_lv_nmos w=142u l=0.13u ng=71
xcout_1 O RFOUT cap_cmim w=38.25u l=76.5u
xcout_2 O RFOUT cap_cmim w=38.25u l=76.5u

* the servo's sense divider and low-pass beside Z, so that only ZS leaves; xrzb as drawn: 4 rppd units in series
xrzs Z ZS VSS rppd w=0.5u l=20u
xrzb_1 ZS zb1 VSS rppd w=0.5u l=71.03u
xrzb_2 zb1 zb2 VSS rppd w=0.5u l=71.03u
xrzb_3 zb2 zb3 VSS rppd w=0.5u l=71.03u
xrzb_4 zb3 VSS VSS rppd w=0.5u l=71.03u
xczs ZS VSS cap_cmim w=5u l=5u

* bias lines: the filter resistor from lna_bias and the decoupling at the devices they serve
xri1 VB1 G1 VSS rppd w=0.5u l=3.66u
xcd1 G1 VSS cap_cmim w=25.68u l=25.68u
xri2 VB2 G2 VSS rppd w=0.5u l=3.66u
xcd2 G2 VSS cap_cmim w=36.32u l=36.32u
xri12 VB12 G12 VSS rppd w=0.5u l=3.66u
xcd12 G12 VDD cap_cmim w=18.16u l=18.16u
xri8 VB8 G8 VSS rppd w=0.5u l=3.66u
xcd8 G8 VSS cap_cmim w=18.16u l=18.16u
xric ZR VCAS VSS rppd w=0.5u l=3.66u
xcdc VCAS VSS cap_cmim w=25.68u l=25.68u
* M6's gate: the servo's compensation capacitor
xcc VG6 VDD cap_cmim w=25.68u l=25.68u

.ends lna_core

* lna_bias: enable logic, fast start, reference, mirrors, replicas and the Z servo
.subckt lna_bias EN BAND IBIAS ZS VB1 VB2 VB12 VB4 VB10 VB8 ZR VG6 ENH ENB FAST FASTB VDD VSS

* enable logic, two devices in series on each side
xmi1p enbm EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi1q ENB EN enbm VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi1n ENB EN enbn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi1m enbn EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi2p enhm ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmi2q ENH ENB enhm VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmi2n ENH ENB enhn VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmi2m enhn ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* BAND inverted for the pmos switch of M4's second bias leg
xmi6p bandp BAND VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi6q BANDB BAND bandp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi6n BANDB BAND bandn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi6m bandn BAND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* fast start: FAST rises with EN and falls once ZS has stayed within 40 mV of ZREF for the dwell time, or at the
* upper bound. Both timers discharge pmos gate capacitors with reference current from NREF, so that neither
* follows the rppd or MIM corner, and both capacitors hold 0 V while disabled.
* window comparators on ZS against ZRH and ZRL; their outputs are held high, outside, until the tails are biased
xmwt wt NREF VSSB VSS sg13_lv_nmos w=1u l=1u ng=1
xmwa wd ZS wt VSS sg13_lv_nmos w=2u l=1u ng=1
xmwb WH ZRH wt VSS sg13_lv_nmos w=2u l=1u ng=1
xmwc wd wd VDDB VDD sg13_lv_pmos w=2u l=1u ng=1
xmwd WH wd VDDB VDD sg13_lv_pmos w=2u l=1u ng=1
xmwe WH ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmxt xt NREF VSSB VSS sg13_lv_nmos w=1u l=1u ng=1
xmxa xd ZRL xt VSS sg13_lv_nmos w=2u l=1u ng=1
xmxb WL ZS xt VSS sg13_lv_nmos w=2u l=1u ng=1
xmxc xd xd VDDB VDD sg13_lv_pmos w=2u l=1u ng=1
xmxd WL xd VDDB VDD sg13_lv_pmos w=2u l=1u ng=1
xmxe WL ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi7p whp WH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi7q WHB WH whp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi7n WHB WH whn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi7m whn WH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi8p wlp WL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi8q WLB WL wlp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi8n WLB WL wln VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi8m wln WL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* dwell timer, held at VDD while disabled and, during FAST, while ZS is outside its window
xmtr TD ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmtf tdr FASTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmth TD WHB tdr VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmtl TD WLB tdr VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmtd TD NREF VSSB VSS sg13_lv_nmos w=1u l=1u ng=1
xctd VDD TD VDD VDD sg13_lv_pmos w=8.5u l=8.5u ng=1
* upper bound
xmur TM ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmud TM NREF VSSB VSS sg13_lv_nmos w=1u l=1u ng=1
xctm VDD TM VDD VDD sg13_lv_pmos w=14u l=14u ng=1
* FASTB = not (ENH and TD and TM), with ENH twice in series so that a disabled path holds two off devices
xmi4p FASTB ENH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi4r FASTB TD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi4s FASTB TM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi4n FASTB ENH fbn VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmi4m fbn ENH fbm VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmi4k fbm TD fbk VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmi4j fbk TM VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmi5p fastp FASTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi5q FAST FASTB fastp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmi5n FAST FASTB fastn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmi5m fastn FASTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reference: IBIAS through its series switch into the master diode
xms1n IBIAS ENH NREF VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms1p IBIAS ENB NREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
xms2 NREF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmb0 NREF NREF VSSB VSS sg13_lv_nmos w=4u l=1u ng=1

* bias rails of the mirror legs, opened while disabled
xmsh VDDB ENB VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
xmsf VSSB ENH VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* pmos master
xmnp PREF NREF VSSB VSS sg13_lv_nmos w=4u l=1u ng=1
xmp0 PREF PREF VDDB VDD sg13_lv_pmos w=8u l=1u ng=2

* M1 bias: replica of two fingers with their share of R1, so that G1 comes up with the other lines
xmpl1 VB1 PREF VDDB VDD sg13_lv_pmos w=9.695u l=1u ng=2
xmb1 VB1 VB1 sb1 VSS sg13_lv_nmos w=4u l=0.2u ng=2
xrb1 sb1 VSS VSS rppd w=1u l=7.7u
xms3 VB1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* M2 gate: replica of two fingers on a 0.24 V drop
xmpl2 VB2 PREF VDDB VDD sg13_lv_pmos w=17.77u l=1u ng=4
xmb2 VB2 VB2 xrep VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrx xrep VSS VSS rppd w=1u l=20.97u
xms4 VB2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* M12 bias: pmos replica of one finger with its degeneration
xmnl12 VB12 NREF VSSB VSS sg13_lv_nmos w=4.095u l=1u ng=1
xmb12 VB12 VB12 sb12 VDD sg13_lv_pmos w=2u l=0.3u ng=1
xrb12 VDD sb12 VSS rppd w=1u l=38.65u
xms5 VB12 ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* M4 bias: a replica of four fingers; BAND high adds the second leg through a pmos switch on VDDB
xmpl4 VB4 PREF VDDB VDD sg13_lv_pmos w=20.815u l=1u ng=4
xmsb sb4 BANDB VDDB VDD sg13_lv_pmos w=48u l=0.13u ng=12
xmpl4b VB4 PREF sb4 VDD sg13_lv_pmos w=38.54u l=1u ng=8
xmb4 VB4 VB4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xms6 VB4 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* M10 bias
xmpl10 VB10 PREF VDDB VDD sg13_lv_pmos w=3.265u l=1u ng=2
xmb10 VB10 VB10 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms7 VB10 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* M8 bias
xmpl8 VB8 PREF VDDB VDD sg13_lv_pmos w=13u l=1u ng=3
xmb8 VB8 VB8 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms8 VB8 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Z reference: replica of one finger of M7 on a 0.28 V drop, which also biases M7's gate; ZREF is 0.645 of ZR with
* taps 40 mV above and below it for the fast start's window
xmplz ZR PREF VDDB VDD sg13_lv_pmos w=17.86u l=1u ng=4
xmr7 ZR ZR sr7 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrzr sr7 VSS VSS rppd w=1u l=23.95u
xms9 ZR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrrt ZR ZRH VSS rppd w=0.5u l=246.1u
xrrh ZRH ZREF VSS rppd w=0.5u l=33.3u
xrrl ZREF ZRL VSS rppd w=0.5u l=33.3u
xrrb ZRL VSS VSS rppd w=0.5u l=474.4u

* Z servo: ZS, 0.93 of Z through the low-pass in lna_core, against ZREF, driving M6's gate, so that Z sits at
* 0.69 of ZR; its compensation capacitor xcc sits at M6's gate in lna_core
xmsa sd ZS stail VSS sg13_lv_nmos w=8u l=1u ng=2
xmsb2 VG6 ZREF stail VSS sg13_lv_nmos w=8u l=1u ng=2
xmla sd sd VDDB VDD sg13_lv_pmos w=8u l=1u ng=2
xmlb VG6 sd VDDB VDD sg13_lv_pmos w=8u l=1u ng=2
xmst stail NREF VSSB VSS sg13_lv_nmos w=16u l=1u ng=4
xms10 VG6 ENH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends lna_bias
