* test case: a resistor whose value cannot be read
.subckt garbled D G S B
R1 G G__g1 one
X1 D G__g1 S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
