* output fingers of another length than the reference's
.subckt nmos_mirror IN OUT S VSS
XMR IN IN S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMO OUT IN S VSS sg13_lv_nmos w=16u l=0.6u ng=8
.ends
