.subckt capsim a ib vdd vss
* ib is the gate line of the shaper's ib diode, so every leg here is a copy of it.
* Ceq = Cy gm_inj/gm_fol = Cy/2 in series with 1/gm_inj, because y follows a through two
* OTAs and one OTA injects gm (y - a) into a.

* MIRROR LEGS
XMLF1 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLF2 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLI bi ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FOLLOWER AND INJECTOR
Xfol1 a y y bf1 vdd vss ota
Xfol2 a y y bf2 vdd vss ota
Xinj y a a bi vdd vss ota
XCy y vss sky130_fd_pr__cap_mim_m3_1 W=95.4 L=95.4 MF=1 $ 2 C2 less the parasitics of y
Cwy y vss 5f $ wire estimate
.ends
