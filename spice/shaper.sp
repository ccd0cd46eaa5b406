.subckt shaper in out va vcm ib rst vdd vss

* IB DIODE, DRAWN BY THE DAC
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one leg, so every OTA runs at itune

* MIRROR LEGS, ONE PER OTA
XMLI bin ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 240 um2 keeps the gm mismatch near 0.25%
XMLT bterm ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLF1 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLDA bda ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLDB bdb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COUPLING
* Ca is a vpp capacitor and Cb MIM, so that k rises and falls with Cf at the cap corners: the
* gain goes as k/Cf, and d ln(k/Cf) = (1 - k)(d ln Ca - d ln Cb) - d ln Cf. The kit moves this
* vpp cell by +-22.5% and MIM by about +-12%, so k moves by -9% and +6% at cap low and high
* against Cf's -13% and +14%.
* The shield and its plate c0 face A, so X sees no shield capacitance.
XCa a in vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 m=37 $ 0.40 pF, X sees about 0.28 pF
XCb a vss sky130_fd_pr__cap_mim_m3_1 W=20.8 L=20.8 MF=1 $ k = 0.284 with the shield's 68 fF and the parasitics of A, for 3.25 mV/fC at tt
Cwa a vss 5f $ wire estimate

* BIAS OF A
* The string's gate rides on A through Cg, so a rising A never turns it on harder.
* The gate is preset to one VSG below va while rst is high and then rests on Cg. Its switch sits
* in an isolated p-well tied to rg, so that the switch's junction, the one leakage on the gate,
* holds it at rg rather than pulling it toward vss.
XMLR nr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.05 uA
XMNRD nr nr vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRS rg nr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pA to nA sink for the diodes
XMRD0 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diodes, 14 in parallel
XMRD1 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD2 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD3 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD4 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD5 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD6 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD7 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD8 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD9 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD10 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD11 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD12 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD13 rg rg va va sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG rg rst rgate rg sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate preset, deep n-well on vdd
XCg rgate a sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ gate follows A
XMR0 rs1 rgate va a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 in series, wells on A
XMR1 rs2 rgate rs1 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 rs3 rgate rs2 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 rs4 rgate rs3 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 rs5 rgate rs4 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 rs6 rgate rs5 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 rs7 rgate rs6 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 rs8 rgate rs7 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8 rs9 rgate rs8 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9 rs10 rgate rs9 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 rs11 rgate rs10 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11 rs12 rgate rs11 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12 a rgate rs12 a sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA a rst va vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset of A

* LADDER, R = 1/gm OF ONE OTA
Xin a vcm v1 bin vdd vss ota
Xterm vcm v1 v1 bterm vdd vss ota
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 W=35.8 L=35.8 MF=1 $ 0.404 C_unit with the node parasitics
Cwv1 v1 vss 5f $ wire estimate

* HALF OF OUT
* out carries 2 VL, so the feedback into V1 and V2 needs half a unit. Two OTAs in unity
* feedback set half = (out + vcm)/2 by instance count, and f1 and f2 are whole OTAs on it.
Xda out half half bda vdd vss ota
Xdb vcm half half bdb vdd vss ota
XCh half vss sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 $ 2.5 pF keeps the half loop under 1 MHz, where the units still leave it 60 degrees
Cwh half vss 5f $ wire estimate
Xf1 vcm half v1 bf1 vdd vss ota

* OUTPUT SECTION AND C2
Xgain v1 v2 out vcm ib vdd vss gain
Xc2 v2 ib vdd vss capsim $ C2 = 1.298 C_unit, and its series 1/gm is the whole of RL
XMLF2 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xf2 half vcm v2 bf2 vdd vss ota
XCv2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7 MF=1 $ 1 pF does the same for the injector loop
Cwv2 v2 vss 5f $ wire estimate
.ends
