* broken: a deck that ngspice cannot run
.param vdd=1.2 r=1
v1 in 0 {vdd}
r1 in out {r * 1k}
r2 out 0 nosuchmodel
.control
set num_threads=1
op
let vout = v(out)
print vout
.endc
.end
