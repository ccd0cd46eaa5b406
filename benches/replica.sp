replica testbench: large-signal against small-signal gm, leak, chopped integration
.include $ROOT/spice/replica.sp
.csparam supply={vdd}

* SUPPLY AND REFERENCES
* Each DAC copy gets its own 50 nA, because two references on one iu node halve the units.
vsup vdd 0 {vdd}
irefg vdd iug 50n
rrefg vdd iug 1g
irefi vdd iui 50n
rrefi vdd iui 1g

* STRING SCALE
* The bias string is fed by a copy of iref, so its taps follow the sheet resistance of
* res_high_po. This resistor gives 23.31 kOhm at tt, and every level below is scaled by it.
istring 0 scale 1u
xrscale scale 0 0 sky130_fd_pr__res_high_po W=1.41 L=100 mult=1 m=1

* CODE, FULL-SWING DIGITAL
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
ven enable 0 {vdd}

* GM COPY, INPUTS ON VCM, OUTPUT HELD AT MID-SWING
vdiff dif 0 0.15
vgcm gcm 0 0.55
esp gsp gcm dif 0 0.5
esn gsn gcm dif 0 -0.5
vgr gvr 0 0.47
vgth gvth 0 0.91
vhold gout 0 0.69
vgrst grst 0 0
vgchop gchop 0 0
xdacg d0 d1 d2 d3 d4 d5 iug tuneg ibg enable 0 vdd 0 dac
vtuneg tuneg 0 {vdd-0.6}
xrepg gsp gsn gvr gvth gout gref ibg grst gchop vdd 0 replica

* INTEGRATING COPY, TAPS OF THE STRING
* At every chop edge each pair gate takes its charge from the other tap, so vs sags and
* recovers through the string segment between vsp and vsn (75 kOhm at 2 uA).
vtsp tsp 0 0.625
vtsn tsn 0 0.475
vtvr tvr 0 0.47
vtvth tvth 0 0.91
rtsp tsp vsp 40k
rtsn tsn vsn 40k
rtvr tvr vr 300k
rtvth tvth vth 300k
vrst rstx 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4.5u 0 4.502u {vdd})
rrst rstx rst 100
vchop chopx 0 pwl(0 0 2.5u 0 2.502u {vdd} 4.5u {vdd} 4.502u 0)
rchop chopx chop 100
xdaci d0 d1 d2 d3 d4 d5 iui tunei ibi enable 0 vdd 0 dac
vtunei tunei 0 {vdd-0.6}
xrepi vsp vsn vr vth out ref ibi rst chop vdd 0 replica
ccmp out 0 20f ; comparator inputs
ccmpref ref 0 20f

.control
set num_threads=1
save i(vhold) i(vtuneg) v(out) v(ref) v(vsp) v(vsn) v(vr) v(vth) v(scale)

* LEVELS AT THIS CORNER
op
let ratio_now = v(scale)/23.31e-3
set ratio = "$&ratio_now"
echo "string_scale = $ratio"
alter vgcm dc = 0.55*$ratio
alter vgr dc = 0.47*$ratio
alter vgth dc = 0.91*$ratio
alter vtsp dc = 0.625*$ratio
alter vtsn dc = 0.475*$ratio
alter vtvr dc = 0.47*$ratio
alter vtvth dc = 0.91*$ratio

* LARGE AGAINST SMALL SIGNAL AND LEAK AT CODES 0 24 32 63
* Single operating points rather than a fine sweep: in the hsa mode every
* sweep point of this deck needs hundreds of iterations.
set worst = 0
set worst_leak = 1e9
foreach code 0 24 32 63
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
  alter vhold dc = 0.69*$ratio

  dc vdiff -0.002 0.002 0.002
  let iout = i(vhold)
  let gm_small = (iout[2] - iout[0])/0.004
  let i_zero = iout[1]
  let tune_ua = -i(vtuneg)[1]*1e6
  set gm_small = "$&gm_small"
  set i_zero = "$&i_zero"
  set tune_ua = "$&tune_ua"
  alter vdiff dc = 0.15
  op
  let gm_large = (i(vhold) - $i_zero)/0.15
  let error = abs(gm_large/$gm_small - 1)*100
  let gm_us = $gm_small*1e6
  echo "itune_ua_c$code = $tune_ua"
  echo "gm_us_c$code = $&gm_us"
  echo "gm_ratio_pct_c$code = $&error"
  if error > $worst
    set worst = "$&error"
  end

  * output conductance over the integration range, vs = 0.15 V
  let i_high = i(vhold)
  set i_high = "$&i_high"
  alter vhold dc = 0.47*$ratio
  op
  let go = abs($i_high - i(vhold))/(0.22*$ratio)
  let leak = $gm_small/go
  echo "gm_ro_c$code = $&leak"
  if leak < $worst_leak
    set worst_leak = "$&leak"
  end
end
echo "gm_ratio_err_pct = $worst"
echo "gm_ro_min = $worst_leak"

* CHOPPED INTEGRATION AT CODE 32
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = supply
tran 5n 5u
meas tran vstart find v(out) at=0.999u
meas tran vhalf find v(out) at=2.499u
meas tran vend find v(out) at=3.999u
meas tran vpinp find v(vsp) at=2u
meas tran vpinn find v(vsn) at=2u
meas tran vrpin find v(vr) at=4.99u
meas tran vback find v(out) at=4.999u
meas tran vrefend find v(ref) at=3.999u
meas tran vthpin find v(vth) at=3.999u
let window = (vrefend - vstart)/(vthpin - vrpin)
set window = "$&window"
let span = vthpin - vrpin
set span = "$&span"
let chopped = vend - vstart
let first_half = vhalf - vstart
let vpin = vpinp - vpinn
let reset_offset = (vstart - vrpin)*1e3
let reset_error = abs(vback - vrpin)*1e3
set reset_error = "$&reset_error"
set chopped = "$&chopped"
set first_half = "$&first_half"
set vpin = "$&vpin"
set reset_offset = "$&reset_offset"

* UNCHOPPED, BOTH DIRECTIONS, IN EACH CHOP STATE
* The offset-free swing of one state is the mean of an upward run from vr and a downward
* run from vth. The two states differ in gm by the unit's own mismatch, so the ideal for
* the chopped window is the mean of both.
set ideal_sum = 0
foreach state 0 1
  let level = supply*$state
  alter vchop pwl = [ 0 $&level 5u $&level ]
  alter vtsp dc = 0.625*$ratio
  alter vtsn dc = 0.475*$ratio
  alter vtvr dc = 0.47*$ratio
  tran 5n 5u
  meas tran upstart find v(out) at=0.999u
  meas tran upend find v(out) at=3.999u
  let up = upend - upstart
  set up = "$&up"
  if $state = 0
    let middle = 0.69*$ratio
    meas tran tmiddle when v(out)=middle rise=1
    let before = tmiddle - 0.1u
    let after = tmiddle + 0.1u
    meas tran vbefore find v(out) at=before
    meas tran vafter find v(out) at=after
    let slope = (vafter - vbefore)/0.2u
    let leak_error = (up - slope*3u)/$span*100
    set leak_error = "$&leak_error"
  end
  alter vtsp dc = 0.475*$ratio
  alter vtsn dc = 0.625*$ratio
  alter vtvr dc = 0.91*$ratio
  tran 5n 5u
  meas tran downstart find v(out) at=0.999u
  meas tran downend find v(out) at=3.999u
  let ideal_sum = $ideal_sum + ($up + downstart - downend)/2
  set ideal_sum = "$&ideal_sum"
  if $state = 0
    set up_plain = "$up"
  end
end
* Errors are given in percent of vth - vr, the swing that the comparator judges.
let ideal = $ideal_sum/2
if ideal > 0.05
  let chop_error = ($chopped - ideal)/$span*100
  let plain_error = ($up_plain - ideal)/$span*100
  echo "swing_c32_v = $chopped"
  echo "first_half_c32_v = $first_half"
  echo "ideal_swing_c32_v = $&ideal"
  echo "chop_error_pct = $&chop_error"
  echo "unchopped_error_pct = $&plain_error"
  echo "vs_at_pins_v = $vpin"
  echo "reset_offset_mv = $reset_offset"
  echo "reset_error_mv = $reset_error"
  let level_error = ($window - 1)*100
  echo "level_error_pct = $&level_error"
  echo "leak_error_pct = $leak_error"
end
.endc
.end
