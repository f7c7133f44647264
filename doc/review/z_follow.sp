Z after a kick: fast ringing of the gyrator and growth of its low-frequency loop

* behavioural gyrator at tt: gm3' = 2.5 mS, CY = CZ = 530 fF, RZ = 1 kohm, so T = gm4 RZ
* the servo returns a 3 us low-pass of Z with a loop gain of 100, which acts as a 30 ns high-pass at Z

.subckt hp in out t=30n
E1 x 0 in 0 1
C1 x out 1p
R1 out 0 {t/1p}
.ends

.subckt shelf in out fz=20meg
E0 i 0 in 0 1
R1 i s 14k
C1 i s {1/(6.2832*fz*14k)}
R2 s 0 1k
E1 out 0 s 0 1
.ends

* shelved=1 puts the shelf into M4's drive
.subckt gyrator z adz gm4=15m t4=30n tz=30n t3=30n shelved=0
CY y 0 530f
G3 0 y g3 y 2.5m
XA y g4 hp t={t4}
XL g4 g4l shelf
B4 d 0 V=(1-shelved)*v(g4)+shelved*v(g4l)
G4 z 0 d 0 {gm4}
CZ z 0 530f
RZ z 0 1k
E5 zb 0 z 0 1
RS zb lp 1k
CS lp 0 {101*tz/1k}
GS z 0 lp 0 100m
XB z g3 hp t={t3}
IK 0 z PULSE(0 50u 1n 10p 10p 100p 1)
Ba adz 0 V=abs(v(z))
.ends

X15 z15 a15 gyrator gm4=15m
X85 z85 a85 gyrator gm4=8.5m
XLO zlo alo gyrator gm4=15m t4=10n tz=25n t3=30n shelved=1
XHI zhi ahi gyrator gm4=26.4m t4=10n tz=25n t3=30n shelved=1

.control
set num_threads=1
tran 10p 5u 0 10p
foreach case 15 85 lo hi
  meas tran kick max v(a$case) to=50n
  meas tran early max v(a$case) from=50n to=1u
  meas tran tail max v(a$case) from=4u to=5u
  let early_db_$case = 20*log10(early/kick)
  let tail_kick_db_$case = 20*log10(tail/kick)
  let tail_early_db_$case = 20*log10(tail/early)
end
print early_db_15 tail_kick_db_15 tail_early_db_15
print early_db_85 tail_kick_db_85 tail_early_db_85
print early_db_lo tail_kick_db_lo tail_early_db_lo
print early_db_hi tail_kick_db_hi tail_early_db_hi
.endc

.end
