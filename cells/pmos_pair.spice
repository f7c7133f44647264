* pmos_pair: two 24 um halves of 12 fingers, ABBA in units of 2 fingers, in an NWell with an ntap ring
.subckt pmos_pair DA DB GA GB S VDD
XMA DA GA S VDD sg13_lv_pmos w=24u l=0.13u ng=12
XMB DB GB S VDD sg13_lv_pmos w=24u l=0.13u ng=12
* the outer strips of the active fingers are sources, so both dummies sit on S
XD1 S VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2 S VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
