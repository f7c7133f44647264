* reference alone
.subckt nmos_mirror IN OUT S VSS
XMR IN IN S VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends
