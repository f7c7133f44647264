p1db post-processing case: a memoryless stage y = 5 x - 2000 x^3 behind a matched 50 ohm source, 1 dB point -24.41 dBm

.func amplitude(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
vlevel level 0 pwl(
+ 0         {amplitude(-40)} 30n   {amplitude(-40)}
+ 30.001n   {amplitude(-37)} 60n   {amplitude(-37)}
+ 60.001n   {amplitude(-34)} 90n   {amplitude(-34)}
+ 90.001n   {amplitude(-31)} 120n  {amplitude(-31)}
+ 120.001n  {amplitude(-29)} 160n  {amplitude(-29)}
+ 160.001n  {amplitude(-27)} 200n  {amplitude(-27)}
+ 200.001n  {amplitude(-25)} 240n  {amplitude(-25)}
+ 240.001n  {amplitude(-23)} 280n  {amplitude(-23)}
+ 280.001n  {amplitude(-21)} 320n  {amplitude(-21)})
bsrc src 0 v = v(level) * sin(2 * pi * 1.84g * time)
rs src rfin 50
rin rfin 0 50
bout rfout 0 v = 5 * v(rfin) - 2000 * v(rfin) * v(rfin) * v(rfin)
rl rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 27.17p 320n 0 27.17p
let out = v(rfout)
let src = v(src)
let level = v(level)
wrdata p1db_b1.txt out src level
.endc

.end
