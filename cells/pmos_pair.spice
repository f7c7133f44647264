* pmos_pair: two 20 um halves of 10 fingers, ABBA by finger, in an NWell with an ntap ring
.subckt pmos_pair DA DB GA GB S VDD
XMA DA GA S VDD sg13_lv_pmos w=20u l=0.13u ng=10
XMB DB GB S VDD sg13_lv_pmos w=20u l=0.13u ng=10
XD1 DA VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2 DA VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
