* replica gm-C integrator, chopped at mid-window
.subckt replica vsp vsn vr out ib rst chop vdd vss

* BIAS FROM THE DAC
* Diode and leg are the shaper's own mirror devices, so that replica and ladder gm match by construction.
XMD1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four diodes to one leg, as in the shaper
XMD2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 otaib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBUF buftail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; about twice irep
Cwib otaib vss 5f ; wire estimate

* INTEGRATOR
Xota vsp vsn out otaib chop vdd vss ota_chop
* Crep is 9.0 pF, gm of the tt code 24 times vs N T/(vth - vr); the channel run at tt centres it.
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC3 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC4 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC5 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC6 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC7 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XC8 out vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1

* VR BUFFER
* The vr tap is a few hundred kOhm and the ota keeps pushing gm*vs during reset, so a two-stage
* follower holds out at vr and recharges Crep within one clock cycle.
XMBP first vr buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN buffold vrbuf buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBMD buffold buffold vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBMO first buffold vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSRC vrbuf ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 ; four times XMBUF
XMBCS vrbuf first vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; density of the mirror, no systematic offset
XCCOMP first vrbuf sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1 ; Miller

* RESET
XMRST out rst vrbuf vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm vs of the unit through it sets the reset offset
Cwout out vss 5f ; wire estimate
.ends replica
