* nmos_mirror: 1:4 mirror of 2-finger units, the diode-connected reference in the centre, in a ptap ring
.subckt nmos_mirror IN OUT S VSS
XMR IN IN S VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMO OUT IN S VSS sg13_lv_nmos w=16u l=0.5u ng=8
* dummies share the outer source strips; gate and outer strip on the ring
XD1 S VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XD2 S VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends
