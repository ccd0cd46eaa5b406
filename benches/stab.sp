Loop stability: CSA with the preset and the precharge open and closed, output section, shaper ringing
.param cdet=5p
* Gear integration, because the shapers' transient converges slowly under the trapezoidal rule at slow_cold
.option method=gear

* CSA LOOP

* The loop is broken at the amplifier input by using two copies of the csa. Copy a is driven at
* its input and gives the csa_forward gain into the real load. Copy b is driven at its output and
* gives the feedback ratio into the detector and the input device. Both keep their DC point
* through the csa's own reset, or through the precharge switches when they are closed. Each copy
* has its own bias block on a bench reference, and X carries the shaper's input, Ca into Cb at
* node A.
.subckt csa_loop vdd vss rst pre test
Iiref_a vdd csa_airef 1u
Rref_a csa_airef vss 1G
Cref_a csa_airef vss 1p
* itune is tied high, since no shaper leg is here; the bias block's vcm and va are then not
* the channel's, and only the 1 GOhm bias of each copy's node A takes va
Xbias_a csa_airef csa_aib csa_airst csa_aiu csa_avcm csa_ava csa_avsp csa_avsn csa_avr csa_avth rst vdd vdd vss bias
XMdac_a csa_aiu csa_aiu vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa csa_ain csa_aout csa_aib csa_airst rst pre vdd vss csa
Ca test csa_ain 1
XCa_a csa_anode csa_aout vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 m=37
XCb_a csa_anode vss sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6 MF=1
Ra_a csa_anode csa_ava 1G

Iiref_b vdd csa_biref 1u
Rref_b csa_biref vss 1G
Cref_b csa_biref vss 1p
Xbias_b csa_biref csa_bib csa_birst csa_biu csa_bvcm csa_bva csa_bvsp csa_bvsn csa_bvr csa_bvth rst vdd vdd vss bias
XMdac_b csa_biu csa_biu vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb csa_bin csa_bout csa_bib csa_birst rst pre vdd vss csa
Cb test csa_bout 1
XCa_b csa_bnode csa_bout vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 m=37
XCb_b csa_bnode vss sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6 MF=1
Ra_b csa_bnode csa_bva 1G
Cdet csa_bin vss {cdet}
Rdet csa_bin vss 100G
.ends

Vdd vdd 0 {vdd}
Vtest csa_test 0 0 ac 1
Xcsa_open vdd 0 0 0 csa_test csa_loop
Xcsa_preset vdd 0 vdd 0 csa_test csa_loop
Xcsa_precharge vdd 0 vdd vdd csa_test csa_loop

* OUTPUT SECTION AND SHAPER
.param sh_iu=16.67n sh_n0=13 sh_xstep=0.73
.param sh_ib0={sh_iu*(sh_n0+0.5)} sh_ib63={sh_iu*(sh_n0+63.5)}

* HALF-NODE LOOP FIXTURE
* The output section's only local loop is the pair that sets half = (out + vcm)/2. Both OTAs
* are broken at their inverting inputs by Vbrk, out is held at vcm, and f1 and f2 load half.
.subckt sh_gainloop out ibsink vcm vdd vss
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vsense ib ibsink 0
XMLDA bda ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLDB bdb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLF1 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLF2 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xda vcm fbk out bda vdd vss ota
Xdb vcm fbk out bdb vdd vss ota
Vbrk fbk out dc 0 ac 1
XCh out vss sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1
Cwh out vss 5f
Xf1 vcm out h1 bf1 vdd vss ota
Xf2 out vcm h2 bf2 vdd vss ota
Vh1 h1 vss 0.41
Vh2 h2 vss 0.41
.ends

* INJECTOR LOOP FIXTURE
* The capsim's injector holds V2 (here out) on the node's parasitics alone, the fastest loop in
* the shaper. It is broken at the injector's inverting input. The 100 MOhm gives V2 a DC level
* that the shaper's f2 loop would otherwise set.
.subckt sh_injloop out ibsink vcm vdd vss
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vsense ib ibsink 0
XMLF1 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLF2 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLI bi ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLH bh ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML8A b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML8B b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfol1 out y y bf1 vdd vss ota
Xfol2 out y y bf2 vdd vss ota
Xinj y fbk out bi vdd vss ota
Vbrk fbk out dc 0 ac 1
XCy y vss sky130_fd_pr__cap_mim_m3_1 W=97.6 L=97.6 MF=1
Cwy y vss 5f
Xf2 vcm vcm out bh vdd vss ota
X8a v1h out o8 b8a vdd vss ota
X8b v1h out o8 b8b vdd vss ota
Vv1h v1h vss 0.41
Vo8 o8 vss 0.55
XCv2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Cwv2 out vss 5f
Rdc out vl 100meg
Vvl vl vss 0.41
.ends

* SUPPLY AND REFERENCES
Vsh_dd sh_vdd 0 {vdd}
Vsh_cm sh_vcm 0 0.55
Vsh_va sh_va 0 0.41

* LOOP AT CODES 0 AND 63
Ish_lp0 sh_lib0 0 {sh_ib0}
Ish_lp63 sh_lib63 0 {sh_ib63}
Xsh_lp0 sh_lout0 sh_lib0 sh_vcm sh_vdd 0 sh_gainloop
Xsh_lp63 sh_lout63 sh_lib63 sh_vcm sh_vdd 0 sh_gainloop
Ish_lp0i sh_lib0i 0 {sh_ib0}
Ish_lp63i sh_lib63i 0 {sh_ib63}
Xsh_lp0i sh_lout0i sh_lib0i sh_vcm sh_vdd 0 sh_injloop
Xsh_lp63i sh_lout63i sh_lib63i sh_vcm sh_vdd 0 sh_injloop

* SHAPER STEP AT CODES 0 AND 63
Ish_ib0 sh_ib0 0 {sh_ib0}
Ish_ib63 sh_ib63 0 {sh_ib63}
Vsh_x sh_x 0 pwl(0 0.4 10u 0.4 10.005u {0.4+sh_xstep})
Vsh_rst sh_rst 0 pwl(0 {vdd} 4u {vdd} 4.005u 0)
Xsh_0 sh_x sh_out0 sh_va sh_vcm sh_ib0 sh_rst sh_vdd 0 shaper
Xsh_63 sh_x sh_out63 sh_va sh_vcm sh_ib63 sh_rst sh_vdd 0 shaper
Csh_next0 sh_out0 0 0.5p
Csh_next63 sh_out63 0 0.5p

.control
set num_threads=1
save xcsa_open.csa_ain xcsa_open.csa_aout xcsa_open.csa_bin xcsa_open.csa_bout xcsa_preset.csa_ain xcsa_preset.csa_aout xcsa_preset.csa_bin xcsa_preset.csa_bout xcsa_precharge.csa_ain xcsa_precharge.csa_aout xcsa_precharge.csa_bin xcsa_precharge.csa_bout sh_lout0 sh_lout63 xsh_lp0.fbk xsh_lp63.fbk sh_lout0i sh_lout63i xsh_lp0i.fbk xsh_lp63i.fbk
ac dec 40 10 1g

* CSA

* PRESET OPEN
let csa_fc = -1
let csa_ph = 1
let csa_loopgain = -(v(xcsa_open.csa_aout)/v(xcsa_open.csa_ain))*(v(xcsa_open.csa_bin)/v(xcsa_open.csa_bout))
let csa_loopdb = db(csa_loopgain)
let csa_loopph = cph(csa_loopgain)*180/pi
meas ac csa_fc when csa_loopdb=0 fall=1
meas ac csa_ph find csa_loopph at=csa_fc
if csa_fc > 0 & csa_ph < 0
  let csa_pm_deg = 180 + csa_ph
  print csa_pm_deg
end
let csa_forward = v(xcsa_open.csa_aout)/v(xcsa_open.csa_ain)
let csa_forward_db = db(csa_forward)
let csa_gain_db = -1
meas ac csa_gain_db find csa_forward_db at=10
if csa_gain_db > 0
  print csa_gain_db
end

* PRESET CLOSED
let csa_preset_fc = -1
let csa_preset_ph = 1
let csa_loopgain = -(v(xcsa_preset.csa_aout)/v(xcsa_preset.csa_ain))*(v(xcsa_preset.csa_bin)/v(xcsa_preset.csa_bout))
let csa_loopdb = db(csa_loopgain)
let csa_loopph = cph(csa_loopgain)*180/pi
meas ac csa_preset_fc when csa_loopdb=0 fall=1
meas ac csa_preset_ph find csa_loopph at=csa_preset_fc
if csa_preset_fc > 0 & csa_preset_ph < 0
  let csa_preset_pm_deg = 180 + csa_preset_ph
  print csa_preset_pm_deg
end

* PRECHARGE CLOSED
let csa_precharge_fc = -1
let csa_precharge_ph = 1
let csa_pc_loopgain = -(v(xcsa_precharge.csa_aout)/v(xcsa_precharge.csa_ain))*(v(xcsa_precharge.csa_bin)/v(xcsa_precharge.csa_bout))
let csa_pc_loopdb = db(csa_pc_loopgain)
let csa_pc_loopph = cph(csa_pc_loopgain)*180/pi
meas ac csa_precharge_fc when csa_pc_loopdb=0 fall=1
meas ac csa_precharge_ph find csa_pc_loopph at=csa_precharge_fc
if csa_precharge_fc > 0 & csa_precharge_ph < 0
  let csa_precharge_pm_deg = 180 + csa_precharge_ph
  print csa_precharge_pm_deg
end

* OUTPUT SECTION
let ok = 1
let worst_pm = 1000
foreach code 0 63 0i 63i
  let t = -v(sh_lout{$code})/v(xsh_lp{$code}.fbk)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let pm = -1000
  let n = length(mag)
  let i = 0
  while i < n - 1
    if mag[i] >= 1 & mag[i+1] < 1
      let pm = 180 + ph[i] + (ph[i+1] - ph[i])*(mag[i] - 1)/(mag[i] - mag[i+1])
    end
    let i = i + 1
  end
  if pm > -1000
    if pm < worst_pm
      let worst_pm = pm
    end
  else
    let ok = 0
  end
end

set pmv = $&worst_pm
set okac = $&ok

save sh_out0 sh_out63
tran 20n 50u 0 50n
let ok = $okac
let worst_ring = 0
foreach code 0 63
  let base = -1
  let pk = -1
  let low = -1
  meas tran base find v(sh_out{$code}) at=9.9u
  meas tran pk max v(sh_out{$code}) from=10u to=20u
  meas tran low min v(sh_out{$code}) from=12u to=50u
  if base > 0 & pk > base + 0.05
    let ring = (base - low)/(pk - base)*100
    if ring < 0
      let ring = 0
    end
    if ring > worst_ring
      let worst_ring = ring
    end
  else
    let ok = 0
  end
end

if ok = 1
  let gain_pm_deg = $pmv
  let ring_pct = worst_ring
  print gain_pm_deg
  print ring_pct
end
.endc
.end
