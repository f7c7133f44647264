* nmos_device: 20 um in 10 fingers with a dummy finger at each end, in a ptap ring
.subckt nmos_device D G S VSS
XM1 D G S VSS sg13_lv_nmos w=20u l=0.13u ng=10
* dummies share the outer source strips; gate and outer strip on the ring
XD1 S VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2 S VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
