enable post-processing case: a tone that settles as 1 - exp(-t / 10 ns) from EN's crossing

VEN en 0 PWL(0 0 5n 0 6n 1.2)
BOUT out 0 V = time > 5.5n ? 10m * (1 - exp(-(time - 5.5n) / 10n)) * sin(2 * pi * 1.84g * time + 0.3) : 0
ROUT out 0 50

.control
set num_threads=1
tran 25p 90n 0 5p
linearize
set wr_singlescale
set wr_vecnames
let en = v(en)
let out = v(out)
wrdata enable_b1.txt en out
.endc

.end
