Gyrator low-frequency loop: AC couplings, Z servo and mid-band gain T

* behavioural study at tt, in deviations from the operating point
* the bias lines step by 1 V at t = 0, as when EN rises

.subckt hp in out bias t=30n
E1 x 0 in 0 1
C1 x out 1p
R1 out bias {t/1p}
.ends

* couplings of M4 and M3 and the Z servo, one high-pass each
.subckt loop3 d ad bias t4=30n tz=30n t3=30n gain=15
XA y g4 bias hp t={t4}
E4 zi 0 g4 0 {-gain}
XS zi z bias hp t={tz}
XB z g3 bias hp t={t3}
E3 y 0 g3 0 1
Bd d 0 V=v(g3)-1
Ba ad 0 V=abs(v(g3)-1)
.ends

* couplings only, without the servo
.subckt loop2 d ad bias t4=30n t3=30n gain=15
XA y g4 bias hp t={t4}
E4 z 0 g4 0 {-gain}
XB z g3 bias hp t={t3}
E3 y 0 g3 0 1
Bd d 0 V=v(g3)-1
Ba ad 0 V=abs(v(g3)-1)
.ends

* gain below the band limited to gain/15 by a shelf from fz to 15 fz
.subckt shelf in out fz=20meg
E0 i 0 in 0 1
R1 i s 14k
C1 i s {1/(6.2832*fz*14k)}
R2 s 0 1k
E1 out 0 s 0 1
.ends

.subckt loop3lim g4 z g3 bias t4=10n tz=25n t3=30n gain=15 fz=20meg
XA y g4 bias hp t={t4}
E4 u 0 g4 0 {-gain}
XL u zi shelf fz={fz}
XS zi z bias hp t={tz}
XB z g3 bias hp t={t3}
E3 y 0 g3 0 1
.ends

VB bias 0 PWL(0 0 1n 1)

* closed loops
X15 d15 ad15 bias loop3 gain=15
X75 d75 ad75 bias loop3 gain=7.5
X85 d85 ad85 bias loop3 gain=8.5
X2 d2 ad2 bias loop2 gain=15
* staggered example, BAND low and BAND high (gm4 1.76 times larger)
XLO g4lo zlo g3lo bias loop3lim gain=15
XHI g4hi zhi g3hi bias loop3lim gain=26.4

* open-loop sections for the ac sweep
VAC in 0 DC 0 AC 1
XO30 in o30 0 hp t=30n
XO25 in o25 0 hp t=25n
XO10 in o10 0 hp t=10n
XOSH in osh shelf

.control
set num_threads=1
set units=degrees

* stability boundary for three equal sections
ac dec 200 10k 1g
meas ac f_crit when vp(o30)=60
meas ac h_crit find vm(o30) at=$&f_crit
let t_crit = 1/h_crit^3

* staggered example, stagger alone and with the gain limited below the band
let h = vm(o10)*vm(o25)*vm(o30)
let p = vp(o10)+vp(o25)+vp(o30)
let lo = 15*h*vm(osh)
let hi = 26.4*h*vm(osh)
let lp = p+vp(osh)
let so = 15*h
meas ac fc_lo when lo=1 rise=1
meas ac ph_lo find lp at=$&fc_lo
meas ac fc_hi when hi=1 rise=1
meas ac ph_hi find lp at=$&fc_hi
meas ac fc_so when so=1 rise=1
meas ac ph_so find p at=$&fc_so
let pm_lo = 180-ph_lo
let pm_hi = 180-ph_hi
let pm_stagger_only = 180-ph_so
print t_crit f_crit fc_lo pm_lo fc_hi pm_hi fc_so pm_stagger_only

tran 1n 20u 0 1n

* growth or decay time constant and frequency from envelopes one period long
meas tran a when v(d15)=0 rise=3
meas tran b when v(d15)=0 rise=15
let per15 = (b-a)/12
let a2 = a+per15
let b2 = b+per15
meas tran ma max v(ad15) from=$&a to=$&a2
meas tran mb max v(ad15) from=$&b to=$&b2
let tau_grow_15 = (b-a)/ln(mb/ma)
let f_15 = 1/per15

meas tran a when v(d85)=0 rise=5
meas tran b when v(d85)=0 rise=50
let per85 = (b-a)/45
let a2 = a+per85
let b2 = b+per85
meas tran ma max v(ad85) from=$&a to=$&a2
meas tran mb max v(ad85) from=$&b to=$&b2
let tau_grow_8p5 = (b-a)/ln(mb/ma)

meas tran a when v(d75)=0 rise=5
meas tran b when v(d75)=0 rise=50
let per75 = (b-a)/45
let a2 = a+per75
let b2 = b+per75
meas tran ma max v(ad75) from=$&a to=$&a2
meas tran mb max v(ad75) from=$&b to=$&b2
let tau_decay_7p5 = (b-a)/ln(ma/mb)

meas tran a when v(d2)=0 rise=2
meas tran b when v(d2)=0 rise=6
let per2 = (b-a)/4
let a2 = a+per2
let b2 = b+per2
meas tran ma max v(ad2) from=$&a to=$&a2
meas tran mb max v(ad2) from=$&b to=$&b2
let tau_decay_two = (b-a)/ln(ma/mb)
let f_two = 1/per2

* settling of the staggered example to within 10% of the bias step
let late = (abs(v(g4lo)-1) gt 0.1) + (abs(v(zlo)-1) gt 0.1) + (abs(v(g3lo)-1) gt 0.1)
let settle_lo = vecmax((late gt 0)*time)
let late = (abs(v(g4hi)-1) gt 0.1) + (abs(v(zhi)-1) gt 0.1) + (abs(v(g3hi)-1) gt 0.1)
let settle_hi = vecmax((late gt 0)*time)

print tau_grow_15 f_15 tau_grow_8p5 tau_decay_7p5 tau_decay_two f_two settle_lo settle_hi
.endc

.end
