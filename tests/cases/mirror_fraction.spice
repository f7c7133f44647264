* 4 reference fingers against 6 output fingers
.subckt nmos_mirror IN OUT S VSS
XMR IN IN S VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMO OUT IN S VSS sg13_lv_nmos w=12u l=0.5u ng=6
.ends
