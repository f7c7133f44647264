* test case: a resistor that joins the gate to the drain
.subckt crossed D G S B
R1 G G__g1 1
R2 G__g1 D 5
X1 D G__g1 S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
