* test case: one finger's gate piece has no resistor to the pin
.subckt cut D G S B
R1 G G__g1 1
X1 D G__g1 S B sg13_lv_nmos w=2u l=0.13u ng=1
X2 D G__g2 S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
