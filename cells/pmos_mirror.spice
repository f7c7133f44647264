* pmos_mirror: 1:4 mirror of 2-finger units, the diode-connected reference in the centre, in an NWell with an ntap ring
.subckt pmos_mirror IN OUT S VDD
XMR IN IN S VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMO OUT IN S VDD sg13_lv_pmos w=16u l=0.5u ng=8
XD1 S VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XD2 S VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends
