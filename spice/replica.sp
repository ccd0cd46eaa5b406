* replica gm-C integrator
.subckt replica vsp vsn vr out ib rst vdd vss

* BIAS FROM THE DAC
XMDIODE ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt keeps ib high for the dac
XMOTA otaib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBUF buftail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice irep

* INTEGRATOR
Xota vsp vsn out otaib vdd vss ota
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1 m=1 ; Crep 2.08 pF, set from channel runs at tt and fast_cold
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1 m=1

* VR BUFFER
* The vr tap is a few hundred kOhm and the ota keeps pushing gm*vs during reset, so a two-stage
* follower holds out at vr and recharges Crep within one clock cycle.
XMBP first vr buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN buffold vrbuf buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBMD buffold buffold vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBMO first buffold vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSRC vrbuf ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; eight times irep
XMBCS vrbuf first vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; density of the mirror, no systematic offset
XCCOMP first vrbuf sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1 ; Miller, for the 4 pF Crep load

* RESET
XMRST out rst vrbuf vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwout out vss 5f ; wire estimate
.ends replica
