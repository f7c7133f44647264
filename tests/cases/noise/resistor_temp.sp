* resistor_temp: noise temperature in kelvin of a 50 ohm resistor with temp=, with dtemp= and with neither, at -40 and 85 C

vs1 in1 0 dc 0 ac 1
rtemp in1 out1 50 temp=16.85
rl1 out1 0 1e9 noisy=0

vs2 in2 0 dc 0 ac 1
rdtemp in2 out2 50 dtemp=10
rl2 out2 0 1e9 noisy=0

vs3 in3 0 dc 0 ac 1
rplain in3 out3 50
rl3 out3 0 1e9 noisy=0

.control
set num_threads=1
let k4r = 4 * 1.380649e-23 * 50
set k4r = "$&k4r"

set corner = cold
foreach celsius -40 85
  option temp=$celsius
  noise v(out1) vs1 lin 1 1e6 1e6
  let kelvin = inoise_spectrum^2 / $k4r
  set temp_$corner = "$&kelvin"
  noise v(out2) vs2 lin 1 1e6 1e6
  let kelvin = inoise_spectrum^2 / $k4r
  set dtemp_$corner = "$&kelvin"
  noise v(out3) vs3 lin 1 1e6 1e6
  let kelvin = inoise_spectrum^2 / $k4r
  set plain_$corner = "$&kelvin"
  set corner = hot
end

setplot const
let temp_cold_k = $temp_cold
let temp_hot_k = $temp_hot
let dtemp_cold_k = $dtemp_cold
let dtemp_hot_k = $dtemp_hot
let plain_cold_k = $plain_cold
let plain_hot_k = $plain_hot
print temp_cold_k temp_hot_k dtemp_cold_k dtemp_hot_k plain_cold_k plain_hot_k
.endc
.end
