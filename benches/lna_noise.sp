* lna_noise: noise figure from .noise against a 50 ohm source held at 290 K

* the chip's 20 uA reference, a pmos mirror output from its own supply
vbb vbb 0 {vdd}
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibias pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2

* the source resistor is set to 290 K by dtemp below; the load is noiseless
.param band=0 source_dtemp=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 {band*vdd}
vs src 0 dc 0 ac 1
rs src rfin 50 dtemp={source_dtemp}
rl rfout 0 50 noisy=0
xdut rfin rfout en band ibias vdd 0 lna

* inoise_total is not printed, but without it ngspice 45 stops the noise analysis for want of saved data
.save inoise_spectrum inoise_total

.control
set num_threads=1

* ngspice makes source noise at the circuit temperature, and a resistor's temp= counts from the nominal 27 C instead, so dtemp is used
let source_dtemp = 290 - 273.15 - $temp
alterparam source_dtemp = $&source_dtemp
reset

* F = inoise^2 / (4 k T0 Rs)
noise v(rfout) vs lin 3 1.80e9 1.88e9
setplot noise1
let nf_b1_db = vecmax(10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
print nf_b1_db

alterparam band=1
reset
noise v(rfout) vs lin 3 2.40e9 2.48e9
setplot noise3
let nf_b2_db = vecmax(10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
print nf_b2_db
.endc
.end
