CSA step, rise and decay for the channel model
.param cdet=5p
.param charge_fc=10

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

* CHARGE
* Electrons at 20 us, 20 ns base with 5 ns edges, as in the channel benches.
Iq in det_return pwl(0 0 20u 0 20.005u {charge_fc*66.667n} 20.015u {charge_fc*66.667n} 20.02u 0)
Vq det_return 0 0

.control
set num_threads=1
save x i(vq)
tran 1n 28u 10u 5n
set wr_singlescale
set wr_vecnames
wrdata csa.dat v(x) i(vq)
.endc
.end
