* lna_p1db: input-referred 1 dB compression point, a tone at band centre rising in power by steps

* the chip's 20 uA reference, a pmos mirror output from its own supply
vbb vbb 0 {vdd}
iref pg 0 20u
xpd pg pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2
xpm ibias pg vbb vbb sg13_lv_pmos w=8u l=1u ng=2

.param band=0 tone=1.84e9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 {band*vdd}
rs src rfin 50
rl rfout 0 50
xdut rfin rfout en band ibias vdd 0 lna

* open-circuit amplitude of the 50 ohm source for an available power in dBm, sqrt(8 x 50 ohm x P)
.func amplitude(dbm) {sqrt(0.4 * pow(10, dbm / 10))}

* the steps rise at 1 ps ramps; once the tone compresses, the bias follows with a time constant near 56 ns
* (at tt), so the steps from -31 dBm last 150 ns
vlevel level 0 pwl(
+ 0         {amplitude(-43)}   30n    {amplitude(-43)}
+ 30.001n   {amplitude(-40)}   60n    {amplitude(-40)}
+ 60.001n   {amplitude(-37)}   90n    {amplitude(-37)}
+ 90.001n   {amplitude(-34)}   120n   {amplitude(-34)}
+ 120.001n  {amplitude(-31)}   270n   {amplitude(-31)}
+ 270.001n  {amplitude(-28.5)} 420n   {amplitude(-28.5)}
+ 420.001n  {amplitude(-26)}   570n   {amplitude(-26)}
+ 570.001n  {amplitude(-23.5)} 720n   {amplitude(-23.5)}
+ 720.001n  {amplitude(-21)}   870n   {amplitude(-21)}
+ 870.001n  {amplitude(-18.5)} 1020n  {amplitude(-18.5)})
bsrc src 0 v = v(level) * sin(2 * pi * tone * time)
.save v(rfout) v(src) v(level)

* 20 steps a period, and no linearize: interpolating between the simulator's own points lowers the tone's
* amplitude by about 0.06 dB at this step
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 27.17p 1020n 0 27.17p
let out = v(rfout)
let src = v(src)
let level = v(level)
wrdata p1db_b1.txt out src level

alterparam band=1
alterparam tone=2.44e9
reset
tran 20.49p 1020n 0 20.49p
let out = v(rfout)
let src = v(src)
let level = v(level)
wrdata p1db_b2.txt out src level
.endc
.end
