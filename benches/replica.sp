replica testbench: large-signal against small-signal gm, integrated swing
.include $ROOT/spice/replica.sp
.param ratio={vdd/1.8}
.csparam supply={vdd}

* SUPPLY AND REFERENCES
* Each DAC copy gets its own 50 nA, because two references on one iu node halve the units.
vsup vdd 0 {vdd}
irefg vdd iug 50n
rrefg vdd iug 1g
irefi vdd iui 50n
rrefi vdd iui 1g

* CODE, FULL-SWING DIGITAL
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
ven enable 0 {vdd}

* GM COPY, OUTPUT HELD AT MID-SWING
vdiff dif 0 0.15
esp gsp 0 vol='0.8*ratio + v(dif)/2'
esn gsn 0 vol='0.8*ratio - v(dif)/2'
vgr gvr 0 {0.6*ratio}
vhold gout 0 {0.825*ratio}
vgrst grst 0 0
xdacg d0 d1 d2 d3 d4 d5 iug tuneg ibg enable 0 vdd 0 dac
vtuneg tuneg 0 {vdd-0.6}
xrepg gsp gsn gvr gout ibg grst vdd 0 replica

* INTEGRATING COPY, TAPS THROUGH 300 KOHM
vtsp tsp 0 {0.875*ratio}
vtsn tsn 0 {0.725*ratio}
vtvr tvr 0 {0.6*ratio}
rtsp tsp vsp 300k
rtsn tsn vsn 300k
rtvr tvr vr 300k
vrst rstx 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4u 0 4.002u {vdd})
rrst rstx rst 100
xdaci d0 d1 d2 d3 d4 d5 iui tunei ibi enable 0 vdd 0 dac
vtunei tunei 0 {vdd-0.6}
xrepi vsp vsn vr out ibi rst vdd 0 replica
ccmp out 0 20f ; comparator input

.control
set num_threads=1
save i(vhold) i(vtuneg) v(out) v(vsp) v(vsn) v(vr)

* LARGE AGAINST SMALL SIGNAL AT CODES 0 32 63
let worst = 0
let failed = 0
foreach code 0 32 63
  let bits = vector(6)
  let k = $code
  let bits[0] = k - 2*floor(k/2)
  let bits[1] = floor(k/2) - 2*floor(k/4)
  let bits[2] = floor(k/4) - 2*floor(k/8)
  let bits[3] = floor(k/8) - 2*floor(k/16)
  let bits[4] = floor(k/16) - 2*floor(k/32)
  let bits[5] = floor(k/32)
  let level = supply*bits[0]
  alter vd0 dc = level
  let level = supply*bits[1]
  alter vd1 dc = level
  let level = supply*bits[2]
  alter vd2 dc = level
  let level = supply*bits[3]
  alter vd3 dc = level
  let level = supply*bits[4]
  alter vd4 dc = level
  let level = supply*bits[5]
  alter vd5 dc = level
  dc vdiff -0.002 0.152 0.002
  let iout = i(vhold)
  if length(iout) < 78
    let failed = 1
  end
  let gm_small = (iout[2] - iout[0])/0.004
  let gm_large = (iout[76] - iout[1])/0.15
  let error = abs(gm_large/gm_small - 1)*100
  let gm_us = gm_small*1e6
  let tune_ua = -i(vtuneg)[1]*1e6
  echo "itune_ua_c$code = $&tune_ua"
  echo "gm_us_c$code = $&gm_us"
  echo "gm_ratio_pct_c$code = $&error"
  if error > worst
    let worst = error
  end
end
if failed = 0
  echo "gm_ratio_err_pct = $&worst"
end

* INTEGRATION OVER SIX CLOCK PERIODS AT CODE 32
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = supply
tran 5n 5u
meas tran vstart find v(out) at=0.999u
meas tran vend find v(out) at=3.999u
meas tran vrest find v(out) at=4.5u
meas tran vpinp find v(vsp) at=2.5u
meas tran vpinn find v(vsn) at=2.5u
let vpin = vpinp - vpinn
meas tran vrpin find v(vr) at=4.5u
meas tran vfinal find v(out) at=4.99u
if vend > vstart
  let swing = vend - vstart
  let reset_error = abs(vrest - vfinal)*1e3
  let start_offset = (vstart - vrpin)*1e3
  echo "swing_c32_v = $&swing"
  echo "vs_at_pins_v = $&vpin"
  echo "reset_settle_mv = $&reset_error"
  echo "reset_offset_mv = $&start_offset"
end
.endc
.end
