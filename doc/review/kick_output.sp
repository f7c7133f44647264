Output DC block: a 2.5 MHz oscillation at Z against the fast kick

* behavioural follower (gain 1, 1/gm7 = 65 ohm) into the kit's MIM and a 50 ohm load
.lib cornerCAP.lib cap_typ

* a current pulse into Z lifts it at once, then it rings at 2.44 GHz with Q = 6
* the slow tone at Z is as large as that peak
BK k 0 V=(time>1n) ? exp(-1.278g*(time-1n))*cos(2*pi*2.44g*(time-1n)) : 0
VS s 0 SIN(0 1 2.5meg 1n)
BZ z 0 V=v(k)+v(s)

.subckt out z rfout
E1 e 0 z 0 1
R1 e src 65
XC1 src rfout cap_cmim w=76.5u l=76.5u
RL rfout 0 50
.ends

XK k ok out
XS s os out
XZ z oz out

.control
set num_threads=1
tran 2p 500n 0 2p

* pass of each part alone
meas tran kick_z max v(k)
meas tran kick_out max v(ok)
meas tran slow_out max v(os) from=50n to=450n
let kick_pass = kick_out/kick_z
let slow_pass = slow_out/1

* ring_down as the bench reads it, on the sum
let absz = abs(v(oz))
meas tran peak max absz to=50n
meas tran late max absz from=50n to=60n
meas tran late_period max absz from=50n to=450n
let ring_db = 20*log10(late/peak)
let ring_db_period = 20*log10(late_period/peak)

* tone at Z, relative to the kick's peak, that would fail the -20 dB row
let fail_ratio = 0.1*peak/late_period
print kick_pass slow_pass ring_db ring_db_period fail_ratio
.endc

.end
