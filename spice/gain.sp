.subckt gain inp inn out vcm ib vdd vss
* ib is the gate line of the shaper's ib diode, as in capsim.
* gm9 is half a unit because the capsim's series 1/(2 gm) already carries half of RL.

* MIRROR LEGS
XML8A1 b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8A2 b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8B1 b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8B2 b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML9 b9 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit

* GM8 TWO UNITS, GM9 HALF A UNIT
X8a inp inn out b8a vdd vss ota
X8b inp inn out b8b vdd vss ota
X9 vcm out out b9 vdd vss ota
XCout out vss sky130_fd_pr__cap_mim_m3_1 W=37.23 L=37.23 MF=1 $ VL capacitor less the 0.5 pF load and the OTA parasitics
Cwout out vss 5f $ wire estimate
.ends
