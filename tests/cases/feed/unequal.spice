* test case: two fingers behind 1 ohm and 3 ohm from the pin, and one on the pin itself
.subckt unequal D G S B
R1 G G__g1 1
R2 G G__g2 3
X1 D G__g1 S B sg13_lv_nmos w=2u l=0.13u ng=1
X2 D G__g2 S B sg13_lv_nmos w=2u l=0.13u ng=1
X3 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
