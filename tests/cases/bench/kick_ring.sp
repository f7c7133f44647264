kick post-processing case: a ring that decays as exp(-t / 20 ns) and Z as exp(-t / 1.5 us)

* the pulse covers the 1 ns sample at 20 ns; both deviations start with it, at one of its breakpoints
VK k 0 PULSE(0 50u 19.95n 1p 1p 100p 1)
BOUT out 0 V = time >= 19.95n ? 2m + 5m * exp(-(time - 20n) / 20n) * cos(2 * pi * 200meg * (time - 20n)) : 2m
BZ zf 0 V = time >= 19.95n ? 0.6 + 100u * exp(-(time - 20n) / 1.5u) : 0.6
RK k 0 1meg
ROUT out 0 50
RZ zf 0 1meg

* a short record of the output and the pulse, and a long one of Z, as the LNA's kick bench writes them
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 80n 0 50p
linearize
let out = v(out)
let kick = v(k)
wrdata kick_b1.txt out kick
tran 1n 5.02u 0 50p
linearize
let zf = v(zf)
wrdata kickz_b1.txt zf
.endc

.end
