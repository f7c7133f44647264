* pmos_device: 20 um in 10 fingers with a dummy finger at each end, in an NWell with an ntap ring
.subckt pmos_device D G S VDD
XM1 D G S VDD sg13_lv_pmos w=20u l=0.13u ng=10
XD1 S VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2 S VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
