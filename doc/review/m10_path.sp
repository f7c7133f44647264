Low-frequency loop broken at Z, with and without the M10 path

.param t4gain=26.4 t10gain=5 tau4=0.5n tau3=30n taus=30n tau10=30n
vt zt 0 dc 0 ac 1
* m3 coupling, follower
e3 a3 0 zt 0 1
c3 a3 g3 1p
r3 g3 0 {tau3/1p}
ey y 0 g3 0 1
* m4 coupling and m4
e4 a4 0 y 0 1
c4 a4 g4 1p
r4 g4 0 {tau4/1p}
* m2 reverse transfer y to x, m10 coupling and m10 (gain folded into t10gain)
e10 a10 0 y 0 1
c10 a10 g10 1p
r10 g10 0 {tau10/1p}
* summed current into z, then the servo section
es as 0 vol = '-(t4gain*v(g4) + t10gain*v(g10))'
cs as zr 1p
rs zr 0 {taus/1p}
.control
set num_threads=1
foreach g 0 5 8
  alterparam t10gain = $g
  reset
  ac dec 2000 10k 10g
  let lg = -v(zr)
  meas ac fc when vdb(zr)=0 cross=1
  let ph = 180*cph(lg)/pi
  meas ac phc find ph when vdb(zr)=0 cross=1
  echo "t10gain = $g"
  let pm = -180 - phc
  print fc pm
end

.endc
.end
