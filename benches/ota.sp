Unit OTA transconductance linearity and tuning range
.param vcm=0.8 ib0=2.025u ib32=3.625u ib63=5.175u

Vdd vdd 0 {vdd}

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

* CODE 0 AND CODE 63, OUTPUTS HELD AT VCM
I0l 0 b0l {ib0}
I0m 0 b0m {ib0}
I0h 0 b0h {ib0}
I6l 0 b6l {ib63}
I6m 0 b6m {ib63}
I6h 0 b6h {ib63}
I32 0 b32 {ib32}
X0l pl nl o0l b0l vdd 0 ota
X0m pm nm o0m b0m vdd 0 ota
X0h ph nh o0h b0h vdd 0 ota
X6l pl nl o6l b6l vdd 0 ota
X6m pm nm o6m b6m vdd 0 ota
X6h ph nh o6h b6h vdd 0 ota
X32 pm nm o32 b32 vdd 0 ota
Vo0l o0l 0 {vcm}
Vo0m o0m 0 {vcm}
Vo0h o0h 0 {vcm}
Vo6l o6l 0 {vcm}
Vo6m o6m 0 {vcm}
Vo6h o6h 0 {vcm}
Vo32 o32 0 {vcm}

.control
set num_threads=1
dc Vd -0.3 0.3 0.005
* index 60 is zero input, 20 and 100 are -0.2 V and +0.2 V
let worst = 0
let ok = 1
foreach out vo0l vo0m vo0h vo6l vo6m vo6h
  let g = deriv({$out}#branch)
  if abs(g[60]) < 1e-8
    let ok = 0
  else
    let dev = vecmax(abs(g[20,100]/g[60] - 1))*100
    if dev > worst
      let worst = dev
    end
  end
end
let g0 = deriv(vo0m#branch)
let g63 = deriv(vo6m#branch)
let g32 = deriv(vo32#branch)
if ok = 1 & abs(g0[60]) > 1e-8
  let gm_lin_pct = worst
  let gm_range = g63[60]/g0[60]
  let gm_code0_us = g0[60]*1e6
  let gm_code63_us = g63[60]*1e6
  let gm_per_ua = g32[60]/3.625
  print gm_lin_pct
  print gm_range
  print gm_code0_us
  print gm_code63_us
  print gm_per_ua
end
.endc
.end
