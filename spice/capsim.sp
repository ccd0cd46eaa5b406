.subckt capsim a ib vdd vss
* ib is the gate line of the shaper's ib diode, so every leg here is a copy of it.
* Ceq is 2 Cy, because the injection pair holds 2 gm (y - a) on a while y follows a.

* MIRROR LEGS, TWO UNITS A FULL OTA
XMLF1 bf ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower
XMLF2 bf ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLD1 bd1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ injection units
XMLD2 bd1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLD3 bd2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLD4 bd2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLLOWER AND INJECTION
Xfol a y y bf vdd vss ota
Xinj1 y a a bd1 vdd vss ota
Xinj2 y a a bd2 vdd vss ota
XCy y vss sky130_fd_pr__cap_mim_m3_1 W=22.63 L=22.63 MF=1 $ half of C2 less the parasitics of y
Cwy y vss 5f $ wire estimate
.ends
