Unit OTA input offset over 20 instances at code 24
.param vcm=0.55 iu=16.67n n0=13
.param ib24={iu*(n0+24.5)}

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* REFERENCE UNIT FOR GM
Vd d 0 0
Ep p cm d 0 0.5
En n cm d 0 -0.5
Ig vdd bg {ib24}
Xg p n og bg vdd 0 ota
Vog og 0 {vcm}

* 20 UNITS, OUTPUTS HELD AT VCM
* The kit draws mismatch for each instance in a sampled run, so the spread of their output
* currents over gm is the unit's input offset.
I1 vdd b1 {ib24}
I2 vdd b2 {ib24}
I3 vdd b3 {ib24}
I4 vdd b4 {ib24}
I5 vdd b5 {ib24}
I6 vdd b6 {ib24}
I7 vdd b7 {ib24}
I8 vdd b8 {ib24}
I9 vdd b9 {ib24}
I10 vdd b10 {ib24}
I11 vdd b11 {ib24}
I12 vdd b12 {ib24}
I13 vdd b13 {ib24}
I14 vdd b14 {ib24}
I15 vdd b15 {ib24}
I16 vdd b16 {ib24}
I17 vdd b17 {ib24}
I18 vdd b18 {ib24}
I19 vdd b19 {ib24}
I20 vdd b20 {ib24}
X1 cm cm o1 b1 vdd 0 ota
X2 cm cm o2 b2 vdd 0 ota
X3 cm cm o3 b3 vdd 0 ota
X4 cm cm o4 b4 vdd 0 ota
X5 cm cm o5 b5 vdd 0 ota
X6 cm cm o6 b6 vdd 0 ota
X7 cm cm o7 b7 vdd 0 ota
X8 cm cm o8 b8 vdd 0 ota
X9 cm cm o9 b9 vdd 0 ota
X10 cm cm o10 b10 vdd 0 ota
X11 cm cm o11 b11 vdd 0 ota
X12 cm cm o12 b12 vdd 0 ota
X13 cm cm o13 b13 vdd 0 ota
X14 cm cm o14 b14 vdd 0 ota
X15 cm cm o15 b15 vdd 0 ota
X16 cm cm o16 b16 vdd 0 ota
X17 cm cm o17 b17 vdd 0 ota
X18 cm cm o18 b18 vdd 0 ota
X19 cm cm o19 b19 vdd 0 ota
X20 cm cm o20 b20 vdd 0 ota
Vo1 o1 0 {vcm}
Vo2 o2 0 {vcm}
Vo3 o3 0 {vcm}
Vo4 o4 0 {vcm}
Vo5 o5 0 {vcm}
Vo6 o6 0 {vcm}
Vo7 o7 0 {vcm}
Vo8 o8 0 {vcm}
Vo9 o9 0 {vcm}
Vo10 o10 0 {vcm}
Vo11 o11 0 {vcm}
Vo12 o12 0 {vcm}
Vo13 o13 0 {vcm}
Vo14 o14 0 {vcm}
Vo15 o15 0 {vcm}
Vo16 o16 0 {vcm}
Vo17 o17 0 {vcm}
Vo18 o18 0 {vcm}
Vo19 o19 0 {vcm}
Vo20 o20 0 {vcm}

.control
set num_threads=1
op
let sum1 = 0
let sum2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let x = i(vo$k)
  let sum1 = sum1 + x
  let sum2 = sum2 + x*x
end
let ioff_sigma = sqrt((sum2 - sum1*sum1/20)/19)

dc Vd -0.005 0.005 0.005
let gm = (i(vog)[2] - i(vog)[0])/0.01

* Without mismatch the units agree to numerical noise, so nothing is printed.
let offset_sigma_mv = op1.ioff_sigma/gm*1e3
if gm > 1e-8 & offset_sigma_mv > 0.01
  print offset_sigma_mv
end
.endc
.end
