* a resistor line where only X instances belong
.subckt bad A B
R1 A B 1k
.ends
