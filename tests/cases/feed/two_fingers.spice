* test case: a gate pin feeding two fingers through a shared 2 ohm and 4 ohm each
.subckt two D G S B
R1 G G__n1 2
R2 G__n1 G__g1 4
R3 G__n1 G__g2 4
X1 D G__g1 S B sg13_lv_nmos w=2u l=0.13u ng=1
X2 D G__g2 S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
