* nmos_pair: two 24 um halves of 12 fingers, ABBA in units of 2 fingers, in a ptap ring
.subckt nmos_pair DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMB DB GB S VSS sg13_lv_nmos w=24u l=0.13u ng=12
* the outer strips of the active fingers are sources, so both dummies sit on S
XD1 S VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2 S VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
