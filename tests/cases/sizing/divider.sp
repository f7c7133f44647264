* divider: the stand-in circuit of the optimiser's tests
.param vdd=1.2 r=1
v1 in 0 {vdd}
r1 in out {r * 1k}
r2 out 0 4k
.control
set num_threads=1
op
let vout = v(out)
let power_mw = -v(in) * i(v1) * 1e3
print vout power_mw
.endc
.end
