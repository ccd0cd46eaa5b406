Unit OTA transconductance law, linearity, noise factor and output resistance
.param vcm=0.55 iu=16.67n n0=13
.param ib0={iu*(n0+0.5)} ib24={iu*(n0+24.5)} ib63={iu*(n0+63.5)}

* SUPPLIES AND TEMPERATURE
Vdd vdd 0 {vdd}
Vdd24 vdd24 0 {vdd}
Btk tk 0 V={temper+273.15}

* DIFFERENTIAL DRIVE AT THREE COMMON MODES
Vd d 0 0
Vcl cml 0 {vcm-0.14}
Vcm cmm 0 {vcm}
Vch cmh 0 {vcm+0.14}
Epl pl cml d 0 0.5
Enl nl cml d 0 -0.5
Epm pm cmm d 0 0.5
Enm nm cmm d 0 -0.5
Eph ph cmh d 0 0.5
Enh nh cmh d 0 -0.5

* CODES 0 AND 63, OUTPUTS HELD AT VCM
* Each bias current flows from a supply into ib, as from the shaper's mirror leg.
I0l vdd b0l {ib0}
I0m vdd b0m {ib0}
I0h vdd b0h {ib0}
I6l vdd b6l {ib63}
I6m vdd b6m {ib63}
I6h vdd b6h {ib63}
X0l pl nl o0l b0l vdd 0 ota
X0m pm nm o0m b0m vdd 0 ota
X0h ph nh o0h b0h vdd 0 ota
X6l pl nl o6l b6l vdd 0 ota
X6m pm nm o6m b6m vdd 0 ota
X6h ph nh o6h b6h vdd 0 ota
Vo0l o0l 0 {vcm}
Vo0m o0m 0 {vcm}
Vo0h o0h 0 {vcm}
Vo6l o6l 0 {vcm}
Vo6m o6m 0 {vcm}
Vo6h o6h 0 {vcm}

* CODE 24 AT THREE COMMON MODES
I2l vdd b2l {ib24}
I2m vdd b2m {ib24}
I2h vdd b2h {ib24}
X2l pl nl o2l b2l vdd 0 ota
X2m pm nm o2m b2m vdd 0 ota
X2h ph nh o2h b2h vdd 0 ota
Vo2l o2l 0 {vcm}
Vo2m o2m 0 {vcm}
Vo2h o2h 0 {vcm}

* OUTPUT RESISTANCE AT CODE 24
* Pairs of units 20 mV apart at the rest level of V1 and V2 (vcm - 0.14 V), at vcm and at vcm + 0.2 V.
Ir1 vdd br1 {ib24}
Ir2 vdd br2 {ib24}
Ir3 vdd br3 {ib24}
Ir4 vdd br4 {ib24}
Ir5 vdd br5 {ib24}
Ir6 vdd br6 {ib24}
Xr1 cmm cmm or1 br1 vdd 0 ota
Xr2 cmm cmm or2 br2 vdd 0 ota
Xr3 cmm cmm or3 br3 vdd 0 ota
Xr4 cmm cmm or4 br4 vdd 0 ota
Xr5 cmm cmm or5 br5 vdd 0 ota
Xr6 cmm cmm or6 br6 vdd 0 ota
Vor1 or1 0 {vcm-0.15}
Vor2 or2 0 {vcm-0.13}
Vor3 or3 0 {vcm-0.01}
Vor4 or4 0 {vcm+0.01}
Vor5 or5 0 {vcm+0.19}
Vor6 or6 0 {vcm+0.21}

* CODE 24 ON ITS OWN SUPPLY, FOR CURRENT AND NOISE
Vdn dn 0 0 ac 1
Ept pt cmm dn 0 0.5
Ent nt cmm dn 0 -0.5
I24 vdd24 b24 {ib24}
X24 pt nt o24 b24 vdd24 0 ota
Vo24 o24 0 {vcm}
* The output current is read as a voltage for .noise, 1 V per A.
Hsense isense 0 Vo24 1

.control
set num_threads=1

* SUPPLY CURRENT AND OFFSET
op
let itot24 = -i(vdd24)
let tkelvin = v(tk)
let gout_low = abs(i(vor2) - i(vor1))/0.02
let gout_mid = abs(i(vor4) - i(vor3))/0.02
let gout_high = abs(i(vor6) - i(vor5))/0.02
let gout = gout_low
if gout_mid > gout
  let gout = gout_mid
end
if gout_high > gout
  let gout = gout_high
end

* CODE 24 TRANSCONDUCTANCE
dc Vdn -0.005 0.005 0.005
let gm24 = (i(vo24)[2] - i(vo24)[0])/0.01

* LINEARITY AND RANGE
* index 21 is zero input, 11 and 31 are -0.1 V and +0.1 V, 1 and 41 are -0.2 V and +0.2 V
dc Vd -0.21 0.21 0.01
let ok = 1
let worst = 0
foreach out vo0l vo0m vo0h vo6l vo6m vo6h
  let g = deriv(i($out))
  if g[21] < 1e-8
    let ok = 0
  else
    let dev = vecmax(abs(g[1,41]/g[21] - 1))*100
    if dev > worst
      let worst = dev
    end
  end
end

let worst_100 = 0
let worst_200 = 0
foreach out vo2l vo2m vo2h
  let g = deriv(i($out))
  if g[21] < 1e-8
    let ok = 0
  else
    let dev = vecmax(abs(g[11,31]/g[21] - 1))*100
    if dev > worst_100
      let worst_100 = dev
    end
    let dev = vecmax(abs(g[1,41]/g[21] - 1))*100
    if dev > worst_200
      let worst_200 = dev
    end
  end
end
let g0 = deriv(i(vo0m))
let g63 = deriv(i(vo6m))

* NOISE FACTOR, 10 KHZ TO 1 MHZ
noise v(isense) Vdn dec 10 10k 1meg
setplot previous
let xi_spectrum = inoise_spectrum^2*dc1.gm24/(4*1.380649e-23*op1.tkelvin)
let xi_worst = vecmax(xi_spectrum)
let xi_first = xi_spectrum[0]
set xi_value = $&xi_worst
set xi_10k_value = $&xi_first
setplot dc2

if ok = 1 & g0[21] > 1e-8 & g63[21] > 1e-8 & op1.gout > 0 & dc1.gm24 > 1e-8 & op1.itot24 > 0 & $xi_10k_value > 0
  let gm_lin_pct = worst
  let gm_range = g63[21]/g0[21]
  let gm_code0_us = g0[21]*1e6
  let gm_code63_us = g63[21]*1e6
  let gm_code24_us = dc1.gm24*1e6
  let supply_code24_ua = op1.itot24*1e6
  let gm_per_ua = dc1.gm24/op1.itot24
  let gm_lin_100mv_pct = worst_100
  let gm_lin_200mv_pct = worst_200
  let gm_ro = dc1.gm24/op1.gout
  let gm_ro_low = dc1.gm24/op1.gout_low
  let gm_ro_mid = dc1.gm24/op1.gout_mid
  let gm_ro_high = dc1.gm24/op1.gout_high
  let xi = $xi_value
  let xi_10k = $xi_10k_value
  print gm_lin_pct gm_lin_100mv_pct gm_lin_200mv_pct gm_range gm_code0_us gm_code24_us gm_code63_us supply_code24_ua gm_per_ua gm_ro gm_ro_low gm_ro_mid gm_ro_high xi xi_10k
end

.endc
.end
