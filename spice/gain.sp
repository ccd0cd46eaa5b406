.subckt gain inp inn out vcm ib vdd vss
* ib is the gate line of the shaper's ib diode, as in capsim.
* The capsim's series 1/gm carries all of RL, so the output node has no termination OTA of
* its own and vcm is not used here.

* MIRROR LEGS
XML8A b8a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML8B b8b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* GM8, TWO OTAS
X8a inp inn out b8a vdd vss ota
X8b inp inn out b8b vdd vss ota
XCout out vss sky130_fd_pr__cap_mim_m3_1 W=79.8 L=79.8 MF=1 $ 1.907 C_unit less the 0.5 pF load and the OTA parasitics
Cwout out vss 5f $ wire estimate
.ends
