* nmos_pair: two 20 um halves of 10 fingers, ABBA by finger, in a ptap ring
.subckt nmos_pair DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XMB DB GB S VSS sg13_lv_nmos w=20u l=0.13u ng=10
* the outer strips belong to A's drain, so both dummies sit on DA
XD1 DA VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2 DA VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
