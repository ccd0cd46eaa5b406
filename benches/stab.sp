Loop stability: CSA with the preset open and closed, output section, shaper ringing
.param cdet=5p

* CSA LOOP

* The loop is broken at the amplifier input by using two copies of the csa. Copy a is driven at
* its input and gives the csa_forward gain into the real load. Copy b is driven at its output and
* gives the feedback ratio into the detector and the input device. Both keep their DC point
* through a huge inductor from out to in.
.subckt csa_loop vdd vss rst test
Xa csa_ain csa_aout csa_aib csa_airst rst vss vdd vss csa
Ia vdd csa_aib 2u
Iar vdd csa_airst 100n
La csa_aout csa_ain 1e9
Ca test csa_ain 1
XCLa csa_aout vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

Xb csa_bin csa_bout csa_bib csa_birst rst vss vdd vss csa
Ib vdd csa_bib 2u
Ibr vdd csa_birst 100n
Lb csa_bout csa_bin 1e9
Cb test csa_bout 1
XCLb csa_bout vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Cdet csa_bin vss {cdet}
Rdet csa_bin vss 100G
.ends

Vdd vdd 0 {vdd}
Vtest csa_test 0 0 ac 1
Xcsa_open vdd 0 0 csa_test csa_loop
Xcsa_preset vdd 0 vdd csa_test csa_loop

* OUTPUT SECTION AND SHAPER
.param sh_ib0=2.025u sh_ib63=5.175u sh_xstep=0.718

* GM9 LOOP FIXTURE
* A copy of the output section with the gm9 inverting input broken by Vbrk.
* v1 and v2 are held, and the feedback units load out as in the shaper.
.subckt sh_gainloop out ibsink vcm vdd vss
XMD1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsense ib ibsink 0
XML8A1 b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8A2 b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8B1 b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8B2 b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML9 b9 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLF1 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLF2 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vv1 v1 vss 0.66
Vv2 v2 vss 0.66
X8a v1 v2 out b8a vdd vss ota
X8b v1 v2 out b8b vdd vss ota
X9 vcm fbk out b9 vdd vss ota
Vbrk fbk out dc 0 ac 1
XCout out vss sky130_fd_pr__cap_mim_m3_1 W=37.23 L=37.23 MF=1
Cnext out vss 0.5p
Xf1 vcm out h1 bf1 vdd vss ota
Xf2 out vcm h2 bf2 vdd vss ota
Vh1 h1 vss 0.66
Vh2 h2 vss 0.66
.ends

* SUPPLY AND REFERENCES
Vsh_dd sh_vdd 0 {vdd}
Vsh_cm sh_vcm 0 0.8
Vsh_va sh_va 0 0.66

* LOOP AT CODES 0 AND 63
Ish_lp0 sh_lib0 0 {sh_ib0}
Ish_lp63 sh_lib63 0 {sh_ib63}
Xsh_lp0 sh_lout0 sh_lib0 sh_vcm sh_vdd 0 sh_gainloop
Xsh_lp63 sh_lout63 sh_lib63 sh_vcm sh_vdd 0 sh_gainloop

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
save xcsa_open.csa_ain xcsa_open.csa_aout xcsa_open.csa_bin xcsa_open.csa_bout xcsa_preset.csa_ain xcsa_preset.csa_aout xcsa_preset.csa_bin xcsa_preset.csa_bout sh_lout0 sh_lout63 xsh_lp0.fbk xsh_lp63.fbk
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
meas ac csa_gain_db find csa_forward_db at=10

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

* OUTPUT SECTION
let ok = 1
let worst_pm = 1000
foreach code 0 63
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
