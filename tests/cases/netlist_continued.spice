* a subcircuit with a continued line and an inline comment
.subckt two A B VSS
XM1 A B
+ VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ continued onto a second line
XM2 B A VSS VSS sg13_lv_nmos w=2e-6 l=130n ng=1
.ends
.subckt other A
.ends
