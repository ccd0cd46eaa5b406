v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p2 lab=ib_csa}
C {opin.sym} -400 -360 0 0 {name=p3 lab=irst}
C {opin.sym} -400 -340 0 0 {name=p4 lab=iu}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -300 0 0 {name=p6 lab=va}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vsp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vsn}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vr}
C {opin.sym} -400 -220 0 0 {name=p10 lab=vth}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=rst}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nd0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode, 1 uA} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN0C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=nd0}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {same drain voltage as the copies} 320 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=nd1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MN1C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=nd1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {LVT cascodes} 840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=nd2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MN2C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vbs}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=nd2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=nd3}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=MN3C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=nd3}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MP0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 20 180 0 1 {name=l36 lab=vdd}
T {1 uA units} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=MPK W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 240 180 0 0 {name=l38 lab=pk}
C {lab_pin.sym} 280 210 0 1 {name=l39 lab=pk}
C {lab_pin.sym} 280 180 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 520 180 0 0 {name=RK W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 150 0 0 {name=l41 lab=pk}
C {lab_pin.sym} 520 210 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 500 180 0 0 {name=l43 lab=vss}
T {cascode gate, 0.19 V under the diode} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=MPC0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 150 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 760 180 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 800 210 0 1 {name=l46 lab=ib_csa_s}
C {lab_pin.sym} 800 180 0 1 {name=l47 lab=vdd}
T {ib_csa, 2 uA} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 180 0 0 {name=MPC1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1060 210 0 1 {name=l50 lab=ib_csa_s}
C {lab_pin.sym} 1060 180 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 180 0 0 {name=MPCC W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l52 lab=ib_csa_s}
C {lab_pin.sym} 1280 180 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 1320 210 0 1 {name=l54 lab=ib_csa}
C {lab_pin.sym} 1320 180 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 180 0 0 {name=MPT0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1540 180 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 1580 210 0 1 {name=l58 lab=vth_s}
C {lab_pin.sym} 1580 180 0 1 {name=l59 lab=vdd}
T {vth, 2 uA} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 180 0 0 {name=MPT1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 150 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1800 180 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1840 210 0 1 {name=l62 lab=vth_s}
C {lab_pin.sym} 1840 180 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPTC W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l64 lab=vth_s}
C {lab_pin.sym} -20 360 0 0 {name=l65 lab=vbpc}
C {lab_pin.sym} 20 390 0 1 {name=l66 lab=vth}
C {lab_pin.sym} 20 360 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MPD0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -20 540 0 0 {name=l69 lab=vbs}
C {lab_pin.sym} 20 570 0 1 {name=l70 lab=vbs}
C {lab_pin.sym} 20 540 0 1 {name=l71 lab=vdd}
T {1 uA over 20 units} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 540 0 0 {name=MPD1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 510 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 240 540 0 0 {name=l73 lab=vbs}
C {lab_pin.sym} 280 570 0 1 {name=l74 lab=vbs}
C {lab_pin.sym} 280 540 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 540 0 0 {name=MPD2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 500 540 0 0 {name=l77 lab=vbs}
C {lab_pin.sym} 540 570 0 1 {name=l78 lab=vbs}
C {lab_pin.sym} 540 540 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 540 0 0 {name=MPD3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 760 540 0 0 {name=l81 lab=vbs}
C {lab_pin.sym} 800 570 0 1 {name=l82 lab=vbs}
C {lab_pin.sym} 800 540 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=MPD4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=l85 lab=vbs}
C {lab_pin.sym} 1060 570 0 1 {name=l86 lab=vbs}
C {lab_pin.sym} 1060 540 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 540 0 0 {name=MPD5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l89 lab=vbs}
C {lab_pin.sym} 1320 570 0 1 {name=l90 lab=vbs}
C {lab_pin.sym} 1320 540 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 540 0 0 {name=MPD6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1540 540 0 0 {name=l93 lab=vbs}
C {lab_pin.sym} 1580 570 0 1 {name=l94 lab=vbs}
C {lab_pin.sym} 1580 540 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 540 0 0 {name=MPD7 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 510 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1800 540 0 0 {name=l97 lab=vbs}
C {lab_pin.sym} 1840 570 0 1 {name=l98 lab=vbs}
C {lab_pin.sym} 1840 540 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPD8 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l101 lab=vbs}
C {lab_pin.sym} 20 750 0 1 {name=l102 lab=vbs}
C {lab_pin.sym} 20 720 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=MPD9 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 240 720 0 0 {name=l105 lab=vbs}
C {lab_pin.sym} 280 750 0 1 {name=l106 lab=vbs}
C {lab_pin.sym} 280 720 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MPD10 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l109 lab=vbs}
C {lab_pin.sym} 540 750 0 1 {name=l110 lab=vbs}
C {lab_pin.sym} 540 720 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 720 0 0 {name=MPD11 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 760 720 0 0 {name=l113 lab=vbs}
C {lab_pin.sym} 800 750 0 1 {name=l114 lab=vbs}
C {lab_pin.sym} 800 720 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MPD12 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l117 lab=vbs}
C {lab_pin.sym} 1060 750 0 1 {name=l118 lab=vbs}
C {lab_pin.sym} 1060 720 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MPD13 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1280 720 0 0 {name=l121 lab=vbs}
C {lab_pin.sym} 1320 750 0 1 {name=l122 lab=vbs}
C {lab_pin.sym} 1320 720 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=MPD14 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1540 720 0 0 {name=l125 lab=vbs}
C {lab_pin.sym} 1580 750 0 1 {name=l126 lab=vbs}
C {lab_pin.sym} 1580 720 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 720 0 0 {name=MPD15 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1800 720 0 0 {name=l129 lab=vbs}
C {lab_pin.sym} 1840 750 0 1 {name=l130 lab=vbs}
C {lab_pin.sym} 1840 720 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPD16 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l133 lab=vbs}
C {lab_pin.sym} 20 930 0 1 {name=l134 lab=vbs}
C {lab_pin.sym} 20 900 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=MPD17 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 240 900 0 0 {name=l137 lab=vbs}
C {lab_pin.sym} 280 930 0 1 {name=l138 lab=vbs}
C {lab_pin.sym} 280 900 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MPD18 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 500 900 0 0 {name=l141 lab=vbs}
C {lab_pin.sym} 540 930 0 1 {name=l142 lab=vbs}
C {lab_pin.sym} 540 900 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=MPD19 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 760 900 0 0 {name=l145 lab=vbs}
C {lab_pin.sym} 800 930 0 1 {name=l146 lab=vbs}
C {lab_pin.sym} 800 900 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MPU W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l149 lab=vbs}
C {lab_pin.sym} 1060 930 0 1 {name=l150 lab=iu_s}
C {lab_pin.sym} 1060 900 0 1 {name=l151 lab=vdd}
T {iu, 50 nA} 1100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MPUC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l152 lab=iu_s}
C {lab_pin.sym} 1280 900 0 0 {name=l153 lab=vbpc}
C {lab_pin.sym} 1320 930 0 1 {name=l154 lab=iu}
C {lab_pin.sym} 1320 900 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=MPR0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1540 900 0 0 {name=l157 lab=vbs}
C {lab_pin.sym} 1580 930 0 1 {name=l158 lab=irst_s}
C {lab_pin.sym} 1580 900 0 1 {name=l159 lab=vdd}
T {irst, 100 nA} 1620 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 900 0 0 {name=MPR1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 870 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1800 900 0 0 {name=l161 lab=vbs}
C {lab_pin.sym} 1840 930 0 1 {name=l162 lab=irst_s}
C {lab_pin.sym} 1840 900 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MPRC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l164 lab=irst_s}
C {lab_pin.sym} -20 1080 0 0 {name=l165 lab=vbpc}
C {lab_pin.sym} 20 1110 0 1 {name=l166 lab=irst}
C {lab_pin.sym} 20 1080 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=R0 W=1.41 L=229.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1230 0 0 {name=l168 lab=vth}
C {lab_pin.sym} 0 1290 0 0 {name=l169 lab=vsp}
C {lab_pin.sym} -20 1260 0 0 {name=l170 lab=vss}
T {103 mV at 1.94 uA} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1260 0 0 {name=R1 W=1.41 L=83.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1230 0 0 {name=l171 lab=vsp}
C {lab_pin.sym} 260 1290 0 0 {name=l172 lab=vcm_tap}
C {lab_pin.sym} 240 1260 0 0 {name=l173 lab=vss}
T {37.5 mV at 1.94 uA} 300 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1260 0 0 {name=R2 W=1.41 L=83.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1230 0 0 {name=l174 lab=vcm_tap}
C {lab_pin.sym} 520 1290 0 0 {name=l175 lab=vsn}
C {lab_pin.sym} 500 1260 0 0 {name=l176 lab=vss}
T {37.5 mV at 1.94 uA} 560 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1260 0 0 {name=R3 W=1.41 L=93.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1230 0 0 {name=l177 lab=vsn}
C {lab_pin.sym} 780 1290 0 0 {name=l178 lab=vr}
C {lab_pin.sym} 760 1260 0 0 {name=l179 lab=vss}
T {42 mV at 1.94 uA} 820 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1260 0 0 {name=R4 W=1.41 L=132.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1230 0 0 {name=l180 lab=vr}
C {lab_pin.sym} 1040 1290 0 0 {name=l181 lab=va_str}
C {lab_pin.sym} 1020 1260 0 0 {name=l182 lab=vss}
T {60 mV at 1.94 uA} 1080 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1260 0 0 {name=R5 W=1.41 L=334.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1230 0 0 {name=l183 lab=va_str}
C {lab_pin.sym} 1300 1290 0 0 {name=l184 lab=va_1}
C {lab_pin.sym} 1280 1260 0 0 {name=l185 lab=vss}
T {410 mV at 1.94 uA} 1340 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1260 0 0 {name=R6 W=1.41 L=334.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1230 0 0 {name=l186 lab=va_1}
C {lab_pin.sym} 1560 1290 0 0 {name=l187 lab=va_2}
C {lab_pin.sym} 1540 1260 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 1260 0 0 {name=R7 W=1.41 L=244.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1230 0 0 {name=l189 lab=va_2}
C {lab_pin.sym} 1820 1290 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1800 1260 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1620 0 0 {name=RF0 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1590 0 0 {name=l501 lab=vcm_d}
C {lab_pin.sym} 0 1650 0 0 {name=l502 lab=vcm_1}
C {lab_pin.sym} -20 1620 0 0 {name=l503 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 1620 0 0 {name=RF1 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1590 0 0 {name=l504 lab=vcm_1}
C {lab_pin.sym} 260 1650 0 0 {name=l505 lab=vcm_2}
C {lab_pin.sym} 240 1620 0 0 {name=l506 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1620 0 0 {name=RF2 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1590 0 0 {name=l507 lab=vcm_2}
C {lab_pin.sym} 520 1650 0 0 {name=l508 lab=vcm_3}
C {lab_pin.sym} 500 1620 0 0 {name=l509 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 1620 0 0 {name=RF3 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1590 0 0 {name=l510 lab=vcm_3}
C {lab_pin.sym} 780 1650 0 0 {name=l511 lab=vcm}
C {lab_pin.sym} 760 1620 0 0 {name=l512 lab=vss}
T {vcm filter, 12 MOhm} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1620 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1040 1590 0 0 {name=l513 lab=vcm}
C {lab_pin.sym} 1040 1650 0 0 {name=l514 lab=vss}
T {5.5 pF, 2.4 kHz, settles within the preset} 1080 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1620 0 0 {name=MSF W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 1 {name=l515 lab=vcm_d}
C {lab_pin.sym} 1280 1620 0 0 {name=l516 lab=rst}
C {lab_pin.sym} 1320 1650 0 1 {name=l517 lab=vcm}
C {lab_pin.sym} 1320 1620 0 1 {name=l518 lab=vss}
T {filter shorted during preset} 1340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l701 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l702 lab=rst}
C {lab_pin.sym} 20 1830 0 1 {name=l703 lab=rstb}
C {lab_pin.sym} 20 1800 0 1 {name=l704 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l705 lab=rstb}
C {lab_pin.sym} 240 1800 0 0 {name=l706 lab=rst}
C {lab_pin.sym} 280 1830 0 1 {name=l707 lab=vss}
C {lab_pin.sym} 280 1800 0 1 {name=l708 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MSFD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l709 lab=vcm}
C {lab_pin.sym} 500 1800 0 0 {name=l710 lab=rstb}
C {lab_pin.sym} 540 1830 0 1 {name=l711 lab=vcm}
C {lab_pin.sym} 540 1800 0 1 {name=l712 lab=vss}
T {half-size dummy} 560 1760 0 0 0.2 0.2 {}
T {rstb for the dummy} 40 1760 0 0 0.2 0.2 {}
T {A preset level, 1 uA on its own divider so that X and Cb never load the replica taps} 0 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=lva1 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=lva2 lab=vbp}
C {lab_pin.sym} 20 1930 0 1 {name=lva3 lab=va_s}
C {lab_pin.sym} 20 1900 0 1 {name=lva4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1900 0 0 {name=MPAC W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1870 0 1 {name=lva5 lab=va_s}
C {lab_pin.sym} 240 1900 0 0 {name=lva6 lab=vbpc}
C {lab_pin.sym} 280 1930 0 1 {name=lva7 lab=va}
C {lab_pin.sym} 280 1900 0 1 {name=lva8 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 520 1900 0 0 {name=RA0 W=1.41 L=608.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1870 0 0 {name=lvr0a lab=va}
C {lab_pin.sym} 520 1930 0 0 {name=lvr0b lab=va_d1}
C {lab_pin.sym} 500 1900 0 0 {name=lvr0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 1900 0 0 {name=RA1 W=1.41 L=608.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1870 0 0 {name=lvr1a lab=va_d1}
C {lab_pin.sym} 780 1930 0 0 {name=lvr1b lab=va_d2}
C {lab_pin.sym} 760 1900 0 0 {name=lvr1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1900 0 0 {name=RA2 W=1.41 L=608.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1870 0 0 {name=lvr2a lab=va_d2}
C {lab_pin.sym} 1040 1930 0 0 {name=lvr2b lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=lvr2c lab=vss}
T {vcm level, 1 uA on its own divider so that the shaper's kicks on vcm never reach the replica taps} 0 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2140 0 0 {name=MPV W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=lvv1 lab=vdd}
C {lab_pin.sym} -20 2140 0 0 {name=lvv2 lab=vbp}
C {lab_pin.sym} 20 2170 0 1 {name=lvv3 lab=vcm_s}
C {lab_pin.sym} 20 2140 0 1 {name=lvv4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2140 0 0 {name=MPVC W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2110 0 1 {name=lvv5 lab=vcm_s}
C {lab_pin.sym} 240 2140 0 0 {name=lvv6 lab=vbpc}
C {lab_pin.sym} 280 2170 0 1 {name=lvv7 lab=vcm_d}
C {lab_pin.sym} 280 2140 0 1 {name=lvv8 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 520 2140 0 0 {name=RV0 W=1.41 L=611.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2110 0 0 {name=lvd0a lab=vcm_d}
C {lab_pin.sym} 520 2170 0 0 {name=lvd0b lab=vcm_d1}
C {lab_pin.sym} 500 2140 0 0 {name=lvd0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 2140 0 0 {name=RV1 W=1.41 L=611.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2110 0 0 {name=lvd1a lab=vcm_d1}
C {lab_pin.sym} 780 2170 0 0 {name=lvd1b lab=vcm_d2}
C {lab_pin.sym} 760 2140 0 0 {name=lvd1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 2140 0 0 {name=RV2 W=1.41 L=611.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2110 0 0 {name=lvd2a lab=vcm_d2}
C {lab_pin.sym} 1040 2170 0 0 {name=lvd2b lab=vcm_d3}
C {lab_pin.sym} 1020 2140 0 0 {name=lvd2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 2140 0 0 {name=RV3 W=1.41 L=611.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2110 0 0 {name=lvd3a lab=vcm_d3}
C {lab_pin.sym} 1300 2170 0 0 {name=lvd3b lab=vss}
C {lab_pin.sym} 1280 2140 0 0 {name=lvd3c lab=vss}
