* lna_kick: ring-down at the output and at Z after a 5 fC current pulse into Z

* the chip's 20 uA reference, a pmos mirror output from its own supply
vbb vbb 0 {vdd}
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibias pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2

.param band=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 {band*vdd}
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout en band ibias vdd 0 lna

* 50 uA for 100 ps at 10 ns, and an ideal 50 MHz low-pass on the probe of Z
ikick 0 xdut.z pulse(0 50u 10n 10p 10p 90p 1)
vkick kickref 0 pulse(0 50u 10n 10p 10p 90p 1)
bprobe zb 0 v = v(xdut.z)
rprobe zb zf 1k
cprobe zf 0 3.183p

.save v(rfout) v(zf) v(kickref)

* a short record at the fine step for the output, and 5 us at 1 ns for Z through its 50 MHz low-pass
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 20p 70n 0 20p
linearize
let out = v(rfout)
let kick = v(kickref)
wrdata kick_b1.txt out kick
tran 1n 5.02u 0 1n
linearize
let zf = v(zf)
wrdata kickz_b1.txt zf

alterparam band=1
reset
tran 20p 70n 0 20p
linearize
let out = v(rfout)
let kick = v(kickref)
wrdata kick_b2.txt out kick
tran 1n 5.02u 0 1n
linearize
let zf = v(zf)
wrdata kickz_b2.txt zf
.endc
.end
