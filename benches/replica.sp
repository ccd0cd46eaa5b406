replica testbench: large-signal against small-signal gm at the channel's vs, leak, chopped integration
.include $ROOT/spice/replica.sp
.csparam supply={vdd}

* SUPPLY
vsup vdd 0 {vdd}

* TWO CHANNELS' BIAS AND DAC
* Each replica gets a bias block and a DAC of its own, as one DAC reference on two iu lines would
* halve the units. The bias blocks are held in their preset, as during the search, and itune
* carries the shaper's ib diode and the bias block's replica legs as in the channel.
irefg vdd irefg 1u
rrefg irefg 0 1g
crefg irefg 0 1p
xbiasg irefg ibcsag irstg iug vcmg vag vspg vsng vrg vthg vdd tuneg vdd 0 bias
xmdg tuneg tuneg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlcg ibcsag ibcsag 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrg irstg irstg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacg d0 d1 d2 d3 d4 d5 iug tuneg ibg enable 0 vdd 0 dac

irefi vdd irefi 1u
rrefi irefi 0 1g
crefi irefi 0 1p
xbiasi irefi ibcsai irsti iui vcmi vai vsp vsn vr vth vdd tunei vdd 0 bias
xmdi tunei tunei vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlci ibcsai ibcsai 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlri irsti irsti 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaci d0 d1 d2 d3 d4 d5 iui tunei ibi enable 0 vdd 0 dac

* CODE, FULL-SWING DIGITAL
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
ven enable 0 {vdd}

* GM COPY
* Inputs sit at the middle of the taps, as the channel's do, and differ by vdiff. The buffers keep
* the bench's drive off the string.
vdiff dif 0 0
ecm gcm 0 vspg 0 0.5
ecm2 gcm2 gcm vsng 0 0.5
esp gsp gcm2 dif 0 0.5
esn gsn gcm2 dif 0 -0.5
evr gvr 0 vrg 0 1
evth gvth 0 vthg 0 1
vhold gout 0 0.69
vgrst grst 0 0
vgchop gchop 0 0
xrepg gsp gsn gvr gvth gout gref ibg grst gchop vdd 0 replica

* INTEGRATING COPY ON THE TAPS
vrst rstx 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4.5u 0 4.502u {vdd})
rrst rstx rst 100
vchop chopx 0 pwl(0 0 2.5u 0 2.502u {vdd} 4.5u {vdd} 4.502u 0)
rchop chopx chop 100
xrepi vsp vsn vr vth out ref ibi rst chop vdd 0 replica
ccmp out 0 20f ; comparator inputs
ccmpref ref 0 20f

.control
set num_threads=1
save i(vhold) v(out) v(ref) v(vsp) v(vsn) v(vr) v(vth) v(vspg) v(vsng) v(vrg) v(vthg) v(vcmg) v(tuneg)

* LEVELS AT THIS CORNER AND CODE 32
op
let vs_now = v(vspg) - v(vsng)
let mid_now = (v(vrg) + v(vthg))/2
set vs = "$&vs_now"
set mid = "$&mid_now"
echo "vs_v = $vs"
echo "vcm_v = $&v(vcmg)"
echo "vr_v = $&v(vrg)"
echo "vth_v = $&v(vthg)"
alter vhold dc = $mid

* LARGE AGAINST SMALL SIGNAL AND LEAK AT CODES 0 32 63
* Single operating points rather than a fine sweep: in the hsa mode every
* sweep point of this deck needs hundreds of iterations.
set worst = 0
set worst_leak = 1e9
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
  alter vhold dc = $mid

  * vs is taken again at each code, since the taps hang from the replica of the fold stack
  alter vdiff dc = 0
  op
  let vs_code = v(vspg) - v(vsng)
  let i_zero = i(vhold)
  let span_code = v(vthg) - v(vrg)
  set vs_code = "$&vs_code"
  set i_zero = "$&i_zero"
  set span_code = "$&span_code"
  dc vdiff -0.002 0.002 0.004
  let iout = i(vhold)
  let gm_small = (iout[1] - iout[0])/0.004
  set gm_small = "$&gm_small"
  alter vdiff dc = $vs_code
  op
  let gm_large = (i(vhold) - $i_zero)/$vs_code
  let error = abs(gm_large/$gm_small - 1)*100
  let gm_us = $gm_small*1e6
  echo "vs_c$code = $vs_code"
  echo "gm_us_c$code = $&gm_us"
  echo "gm_ratio_pct_c$code = $&error"
  if error > $worst
    set worst = "$&error"
  end

  * output conductance over the integration range, from vth down to vr
  let i_high = i(vhold)
  set i_high = "$&i_high"
  let vr_code = v(vrg)
  set vr_code = "$&vr_code"
  alter vhold dc = $vr_code
  op
  let go = abs($i_high - i(vhold))/($mid - $vr_code)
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
alter vdiff dc = 0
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
if vend > vstart
  let window = (vrefend - vstart)/(vthpin - vrpin)
  let level_error = (window - 1)*100
  let chopped = vend - vstart
  let first_half = vhalf - vstart
  let vpin = vpinp - vpinn
  let reset_offset = (vstart - vrpin)*1e3
  let reset_error = abs(vback - vrpin)*1e3
  echo "swing_c32_v = $&chopped"
  echo "first_half_c32_v = $&first_half"
  echo "vs_at_pins_v = $&vpin"
  echo "reset_offset_mv = $&reset_offset"
  echo "reset_error_mv = $&reset_error"
  echo "level_error_pct = $&level_error"
end
.endc
.end
