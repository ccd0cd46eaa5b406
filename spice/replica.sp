* replica gm-C integrator
.subckt replica vsp vsn vr vth out ref ib rst chop vdd vss

* BIAS FROM THE DAC
* Diode and leg are the shaper's own mirror device, so that replica and ladder gm match by construction.
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the shaper's diode, one leg per unit
XML otaib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the shaper's leg
XMBUF buftail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 15 times irep, slews Crep within the reset cycle
Cwib otaib vss 5f ; wire estimate

* INTEGRATOR
Xota vsp vsn out otaib chop vdd vss ota_chop
* Crep, eight plates of 18.45 um (about 5.5 pF), takes vs over four clock periods. Its size is
* centred from channel runs between the shortest peak of the mismatch samples at tt and the
* longest, at ff, 1.98 V, 85 C, where a DAC step is 3% of the current.
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1 ; eight plates for Crep
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC3 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC4 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC5 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC6 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC7 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1
XC8 out vss sky130_fd_pr__cap_mim_m3_1 W=18.45 L=18.45 MF=1 m=1

* LEVEL BUFFER
* One follower sets out to vr during reset and drives ref from vth while out integrates, so its
* offset appears at both ends of the swing and cancels.
XMBP first bufin buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT, follows vr down at 1.62 V
XMBN buffold level buftail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBMD buffold buffold vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density as XMBCS
XMBMO first buffold vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBSRC level ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; twice XMBUF
XMBCS level first vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; density of the mirror, no systematic offset
XRZ first ccomp vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1 ; nulling resistor against reset ringing at slow_cold
XCCOMP ccomp level sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1 ; Miller
Cwlevel level vss 5f ; wire estimate

* CONTROL
* The input select follows rst through a slow second inverter, so that the reset switch is
* open before the buffer starts to move toward vth.
XMIP rst_n rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMIN rst_n rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP rst_d rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, for the delay
XMDN rst_d rst_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT SELECT
XMSRN bufin rst_d vr vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, the taps only see its gate charge
XMSRP bufin rst_dn vr vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTN bufin rst_dn vth vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTP bufin rst_d vth vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP rst_dn rst_d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN rst_dn rst_d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cwbufin bufin vss 5f ; wire estimate

* RESET
XMRST out rst level vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm vs of the unit through it sets the reset offset
Cwout out vss 5f ; wire estimate

* REFERENCE TO THE COMPARATOR
* ref holds on its plates during reset. Their 4 pF keep the kickback on ref near that on out,
* which sees Crep.
XMREFN ref rst_n level vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries only the kickback
XMREFP ref rst level vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCREF1 ref vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1 ; the plates that held vth before
XCREF2 ref vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
Cwref ref vss 5f ; wire estimate
.ends replica
