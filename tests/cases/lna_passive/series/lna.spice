* test case: a 50 ohm series resistor in place of the LNA, for a noise figure known in closed form
* F = 1 + T / 290 K with the resistor at the circuit temperature T

.subckt lna RFIN RFOUT EN BAND IBIAS VDD VSS
rseries RFIN RFOUT 50
rpin IBIAS VSS 10k
.ends lna
