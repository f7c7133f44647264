* lna_enable: settling of the tone's own output component after EN rises

* the chip's 20 uA reference, a pmos mirror output from its own supply
vbb vbb 0 {vdd}
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibias pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2

* -40 dBm available from the 50 ohm source, EN rising at 5 ns
.param band=0 tone=1.84e9
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})
vband band 0 {band*vdd}
vs src 0 dc 0 sin(0 6.325m {tone})
rs src rfin 50
rl rfout 0 50
xdut rfin rfout en band ibias vdd 0 lna
.save v(en) v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 25p 600n 0 25p
linearize
let en = v(en)
let out = v(rfout)
wrdata enable_b1.txt en out

alterparam band=1
alterparam tone=2.44e9
reset
tran 25p 600n 0 25p
linearize
let en = v(en)
let out = v(rfout)
wrdata enable_b2.txt en out
.endc
.end
