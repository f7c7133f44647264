.subckt open A B
XM1 A B A A sg13_lv_nmos w=1u l=0.13u ng=1
