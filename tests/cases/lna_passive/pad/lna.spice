* test case: a matched 6 dB T pad in place of the LNA, for a stability factor and a noise figure known in closed form
* S21 = 0.5 and S11 = 0 give mu = 1 / 0.25 = 4; F = 1 + 3 T / 290 K with the pad at the circuit temperature T

.subckt lna RFIN RFOUT EN BAND IBIAS VDD VSS
rin RFIN mid 16.667
rout mid RFOUT 16.667
rshunt mid VSS 66.667
rpin IBIAS VSS 10k
.ends lna
