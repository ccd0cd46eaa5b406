CSA decay constant after a 1 fC pulse
.param cdet=5p

* REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref iref 0 1G
Cref iref 0 1p
* itune is tied high, since no shaper leg is here and the CSA takes no level from vcm
Xbias iref ibcsa irst iu vcm va vsp vsn vr vth 0 vdd vdd 0 bias
XMdac iu iu 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CSA WITH DETECTOR AND SHAPER INPUT LOAD
Xcsa in x ibcsa irst 0 0 vdd 0 csa
Cdet in 0 {cdet}
Rdet in 0 100G
* The shaper input is Ca into Cb at node A, which its gigaohm bias holds at va
XCa xa x 0 sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 m=37
XCb xa 0 sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6 MF=1
Ra xa va 1G

* 1 fC of electrons at 20 us, 20 ns base with 5 ns edges
Iq in 0 pulse(0 66.67n 20u 5n 5n 10n 1)

.control
set num_threads=1
save x in
tran 20n 150u 0 200n
let base = -1
let d1 = -1
let d2 = -1
meas tran base find v(x) at=19u
meas tran d1 find v(x) at=30u
meas tran d2 find v(x) at=120u
meas tran xpeak max v(x) from=20u to=25u
meas tran drift find v(x) at=2u
let step_mv = (xpeak - base)*1e3
let drift_mv = abs(base - drift)*1e3
if base > 0 & d2 > base & d1 > d2 & drift_mv < 0.1
  let decay_us = 90e-6/ln((d1 - base)/(d2 - base))*1e6
  print decay_us
  print step_mv
end
.endc
.end
