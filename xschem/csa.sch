v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=irst}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pre}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=360 L=0.5 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, 1.5 pF gate, 40 uA} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MCAS W=120 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=fold}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vnc}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=drain}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {input cascode} 320 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPS0 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vbpf}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=fold}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {12 source units, 4 uA each} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPS1 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vbpf}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=fold}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPS2 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vbpf}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=fold}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPS3 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vbpf}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=fold}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPS4 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=vbpf}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=fold}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPS5 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbpf}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=fold}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MPS6 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l34 lab=vbpf}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=fold}
C {lab_pin.sym} 20 180 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=MPS7 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 240 180 0 0 {name=l38 lab=vbpf}
C {lab_pin.sym} 280 210 0 1 {name=l39 lab=fold}
C {lab_pin.sym} 280 180 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 180 0 0 {name=MPS8 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 180 0 0 {name=l42 lab=vbpf}
C {lab_pin.sym} 540 210 0 1 {name=l43 lab=fold}
C {lab_pin.sym} 540 180 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=MPS9 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 150 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 760 180 0 0 {name=l46 lab=vbpf}
C {lab_pin.sym} 800 210 0 1 {name=l47 lab=fold}
C {lab_pin.sym} 800 180 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 180 0 0 {name=MPS10 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l50 lab=vbpf}
C {lab_pin.sym} 1060 210 0 1 {name=l51 lab=fold}
C {lab_pin.sym} 1060 180 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 180 0 0 {name=MPS11 W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 180 0 0 {name=l54 lab=vbpf}
C {lab_pin.sym} 1320 210 0 1 {name=l55 lab=fold}
C {lab_pin.sym} 1320 180 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 180 0 0 {name=MPC W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l57 lab=fold}
C {lab_pin.sym} 1540 180 0 0 {name=l58 lab=vpc}
C {lab_pin.sym} 1580 210 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1580 180 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 180 0 0 {name=MNC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 150 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1800 180 0 0 {name=l62 lab=vnc}
C {lab_pin.sym} 1840 210 0 1 {name=l63 lab=sink}
C {lab_pin.sym} 1840 180 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNS0 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l65 lab=sink}
C {lab_pin.sym} -20 360 0 0 {name=l66 lab=ibf}
C {lab_pin.sym} 20 390 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MNS1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 330 0 1 {name=l69 lab=sink}
C {lab_pin.sym} 240 360 0 0 {name=l70 lab=ibf}
C {lab_pin.sym} 280 390 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 360 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=MNS2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l73 lab=sink}
C {lab_pin.sym} 500 360 0 0 {name=l74 lab=ibf}
C {lab_pin.sym} 540 390 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=MNS3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=l77 lab=sink}
C {lab_pin.sym} 760 360 0 0 {name=l78 lab=ibf}
C {lab_pin.sym} 800 390 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 360 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNB0 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l81 lab=ib}
C {lab_pin.sym} -20 540 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 20 570 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l84 lab=vss}
T {ib diode, 1 uA units} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 540 0 0 {name=MNB1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 510 0 1 {name=l85 lab=ib}
C {lab_pin.sym} 240 540 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 280 570 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 540 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 540 0 0 {name=MNP0 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l89 lab=vbpc}
C {lab_pin.sym} 500 540 0 0 {name=l90 lab=ibf}
C {lab_pin.sym} 540 570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 540 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 540 0 0 {name=MNP1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 760 540 0 0 {name=l94 lab=ibf}
C {lab_pin.sym} 800 570 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 800 540 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=MNP2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l97 lab=vbpc}
C {lab_pin.sym} 1020 540 0 0 {name=l98 lab=ibf}
C {lab_pin.sym} 1060 570 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 540 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 540 0 0 {name=MNP3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l101 lab=vbpc}
C {lab_pin.sym} 1280 540 0 0 {name=l102 lab=ibf}
C {lab_pin.sym} 1320 570 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 540 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 540 0 0 {name=MNPC W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 1540 540 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 1580 570 0 1 {name=l107 lab=vbpc}
C {lab_pin.sym} 1580 540 0 1 {name=l108 lab=vss}
T {cascode from ib, not self-biased} 1620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 540 0 0 {name=MPB W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 510 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1800 540 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1840 570 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 1840 540 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNV W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l113 lab=vpc}
C {lab_pin.sym} -20 720 0 0 {name=l114 lab=ibf}
C {lab_pin.sym} 20 750 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 720 0 0 {name=RF W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 690 0 0 {name=l117 lab=ib}
C {lab_pin.sym} 260 750 0 0 {name=l118 lab=ibf}
C {lab_pin.sym} 240 720 0 0 {name=l119 lab=vss}
T {ib filter, 5 kHz} 300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CFIL model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l120 lab=ibf}
C {lab_pin.sym} 520 750 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=MFS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l122 lab=ib}
C {lab_pin.sym} 760 720 0 0 {name=l123 lab=rst}
C {lab_pin.sym} 800 750 0 1 {name=l124 lab=ibf}
C {lab_pin.sym} 800 720 0 1 {name=l125 lab=vss}
T {filter bypass while rst} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MPCB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l127 lab=vpc}
C {lab_pin.sym} 1060 750 0 1 {name=l128 lab=vpc}
C {lab_pin.sym} 1060 720 0 1 {name=l129 lab=vdd}
T {sets fold 0.25 V below vdd} 1100 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MPN W=2.9 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1280 720 0 0 {name=l131 lab=vbpf}
C {lab_pin.sym} 1320 750 0 1 {name=l132 lab=vnc}
C {lab_pin.sym} 1320 720 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=MNCB W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l134 lab=vnc}
C {lab_pin.sym} 1540 720 0 0 {name=l135 lab=vnc}
C {lab_pin.sym} 1580 750 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1580 720 0 1 {name=l137 lab=vss}
T {keeps sink out of triode} 1620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CF1 model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l138 lab=out}
C {lab_pin.sym} 0 930 0 0 {name=l139 lab=cfmid}
T {164 fF each, 82 fF in series} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 900 0 0 {name=CF2 model=cap_mim_m3_1 W=8.9 L=8.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 870 0 0 {name=l140 lab=cfmid}
C {lab_pin.sym} 260 930 0 0 {name=l141 lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l142 lab=cfmid}
C {lab_pin.sym} 500 900 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 540 930 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 540 900 0 1 {name=l145 lab=vss}
T {DC path for mid plate} 580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=MNRD0 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l146 lab=irst}
C {lab_pin.sym} 760 900 0 0 {name=l147 lab=irst}
C {lab_pin.sym} 800 930 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 800 900 0 1 {name=l149 lab=vss}
T {irst diode, 10 units} 840 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MNRD1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l150 lab=irst}
C {lab_pin.sym} 1020 900 0 0 {name=l151 lab=irst}
C {lab_pin.sym} 1060 930 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1060 900 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MNRD2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l154 lab=irst}
C {lab_pin.sym} 1280 900 0 0 {name=l155 lab=irst}
C {lab_pin.sym} 1320 930 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MNRD3 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l158 lab=irst}
C {lab_pin.sym} 1540 900 0 0 {name=l159 lab=irst}
C {lab_pin.sym} 1580 930 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1580 900 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 900 0 0 {name=MNRD4 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 870 0 1 {name=l162 lab=irst}
C {lab_pin.sym} 1800 900 0 0 {name=l163 lab=irst}
C {lab_pin.sym} 1840 930 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1840 900 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MNRD5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l166 lab=irst}
C {lab_pin.sym} -20 1080 0 0 {name=l167 lab=irst}
C {lab_pin.sym} 20 1110 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1080 0 0 {name=MNRD6 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1050 0 1 {name=l170 lab=irst}
C {lab_pin.sym} 240 1080 0 0 {name=l171 lab=irst}
C {lab_pin.sym} 280 1110 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 280 1080 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1080 0 0 {name=MNRD7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l174 lab=irst}
C {lab_pin.sym} 500 1080 0 0 {name=l175 lab=irst}
C {lab_pin.sym} 540 1110 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1080 0 0 {name=MNRD8 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1050 0 1 {name=l178 lab=irst}
C {lab_pin.sym} 760 1080 0 0 {name=l179 lab=irst}
C {lab_pin.sym} 800 1110 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 800 1080 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1080 0 0 {name=MNRD9 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l182 lab=irst}
C {lab_pin.sym} 1020 1080 0 0 {name=l183 lab=irst}
C {lab_pin.sym} 1060 1110 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1060 1080 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=MNRS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 1 {name=l186 lab=rdrain}
C {lab_pin.sym} 1280 1080 0 0 {name=l187 lab=irst}
C {lab_pin.sym} 1320 1110 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1320 1080 0 1 {name=l189 lab=vss}
T {irst/5 into rdrain, irst/10 back through MCG} 1360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1080 0 0 {name=MD0 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l190 lab=out}
C {lab_pin.sym} 1540 1080 0 0 {name=l191 lab=rgate}
C {lab_pin.sym} 1580 1110 0 1 {name=l192 lab=rdrain}
C {lab_pin.sym} 1580 1080 0 1 {name=l193 lab=out}
T {replica, 14 units of three narrow fingers, drains held low by MCG; density sets the decay near 130 us} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1080 0 0 {name=MD1 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1050 0 1 {name=l194 lab=out}
C {lab_pin.sym} 1800 1080 0 0 {name=l195 lab=rgate}
C {lab_pin.sym} 1840 1110 0 1 {name=l196 lab=rdrain}
C {lab_pin.sym} 1840 1080 0 1 {name=l197 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1260 0 0 {name=MD2 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l198 lab=out}
C {lab_pin.sym} -20 1260 0 0 {name=l199 lab=rgate}
C {lab_pin.sym} 20 1290 0 1 {name=l200 lab=rdrain}
C {lab_pin.sym} 20 1260 0 1 {name=l201 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1260 0 0 {name=MD3 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1230 0 1 {name=l202 lab=out}
C {lab_pin.sym} 240 1260 0 0 {name=l203 lab=rgate}
C {lab_pin.sym} 280 1290 0 1 {name=l204 lab=rdrain}
C {lab_pin.sym} 280 1260 0 1 {name=l205 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1260 0 0 {name=MD4 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l206 lab=out}
C {lab_pin.sym} 500 1260 0 0 {name=l207 lab=rgate}
C {lab_pin.sym} 540 1290 0 1 {name=l208 lab=rdrain}
C {lab_pin.sym} 540 1260 0 1 {name=l209 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1260 0 0 {name=MD5 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l210 lab=out}
C {lab_pin.sym} 760 1260 0 0 {name=l211 lab=rgate}
C {lab_pin.sym} 800 1290 0 1 {name=l212 lab=rdrain}
C {lab_pin.sym} 800 1260 0 1 {name=l213 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1260 0 0 {name=MD6 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l214 lab=out}
C {lab_pin.sym} 1020 1260 0 0 {name=l215 lab=rgate}
C {lab_pin.sym} 1060 1290 0 1 {name=l216 lab=rdrain}
C {lab_pin.sym} 1060 1260 0 1 {name=l217 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1260 0 0 {name=MD7 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l218 lab=out}
C {lab_pin.sym} 1280 1260 0 0 {name=l219 lab=rgate}
C {lab_pin.sym} 1320 1290 0 1 {name=l220 lab=rdrain}
C {lab_pin.sym} 1320 1260 0 1 {name=l221 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1260 0 0 {name=MD8 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l222 lab=out}
C {lab_pin.sym} 1540 1260 0 0 {name=l223 lab=rgate}
C {lab_pin.sym} 1580 1290 0 1 {name=l224 lab=rdrain}
C {lab_pin.sym} 1580 1260 0 1 {name=l225 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1260 0 0 {name=MD9 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 1 {name=l226 lab=out}
C {lab_pin.sym} 1800 1260 0 0 {name=l227 lab=rgate}
C {lab_pin.sym} 1840 1290 0 1 {name=l228 lab=rdrain}
C {lab_pin.sym} 1840 1260 0 1 {name=l229 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MD10 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l230 lab=out}
C {lab_pin.sym} -20 1440 0 0 {name=l231 lab=rgate}
C {lab_pin.sym} 20 1470 0 1 {name=l232 lab=rdrain}
C {lab_pin.sym} 20 1440 0 1 {name=l233 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1440 0 0 {name=MD11 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l234 lab=out}
C {lab_pin.sym} 240 1440 0 0 {name=l235 lab=rgate}
C {lab_pin.sym} 280 1470 0 1 {name=l236 lab=rdrain}
C {lab_pin.sym} 280 1440 0 1 {name=l237 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1440 0 0 {name=MD12 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l238 lab=out}
C {lab_pin.sym} 500 1440 0 0 {name=l239 lab=rgate}
C {lab_pin.sym} 540 1470 0 1 {name=l240 lab=rdrain}
C {lab_pin.sym} 540 1440 0 1 {name=l241 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1440 0 0 {name=MD13 W=0.42 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l242 lab=out}
C {lab_pin.sym} 760 1440 0 0 {name=l243 lab=rgate}
C {lab_pin.sym} 800 1470 0 1 {name=l244 lab=rdrain}
C {lab_pin.sym} 800 1440 0 1 {name=l245 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1620 0 0 {name=MR0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l246 lab=out}
C {lab_pin.sym} -20 1620 0 0 {name=l247 lab=rgate}
C {lab_pin.sym} 20 1650 0 1 {name=l248 lab=rs1}
C {lab_pin.sym} 20 1620 0 1 {name=l249 lab=out}
T {reset, 5 narrow units in series, about 1 GOhm, wells on out; narrow, so that little channel charge rides on out} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1620 0 0 {name=MR1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l250 lab=rs1}
C {lab_pin.sym} 240 1620 0 0 {name=l251 lab=rgate}
C {lab_pin.sym} 280 1650 0 1 {name=l252 lab=rs2}
C {lab_pin.sym} 280 1620 0 1 {name=l253 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1620 0 0 {name=MR2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l254 lab=rs2}
C {lab_pin.sym} 500 1620 0 0 {name=l255 lab=rgate}
C {lab_pin.sym} 540 1650 0 1 {name=l256 lab=rs3}
C {lab_pin.sym} 540 1620 0 1 {name=l257 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1620 0 0 {name=MR3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1590 0 1 {name=l258 lab=rs3}
C {lab_pin.sym} 760 1620 0 0 {name=l259 lab=rgate}
C {lab_pin.sym} 800 1650 0 1 {name=l260 lab=rs4}
C {lab_pin.sym} 800 1620 0 1 {name=l261 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1620 0 0 {name=MR4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l262 lab=rs4}
C {lab_pin.sym} 1020 1620 0 0 {name=l263 lab=rgate}
C {lab_pin.sym} 1060 1650 0 1 {name=l264 lab=in}
C {lab_pin.sym} 1060 1620 0 1 {name=l265 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l298 lab=rgate}
C {lab_pin.sym} 1300 1830 0 0 {name=l299 lab=out}
T {gate follows out} 1340 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MPR W=11.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l301 lab=vbp}
C {lab_pin.sym} 20 2010 0 1 {name=l302 lab=vrep}
C {lab_pin.sym} 20 1980 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1980 0 0 {name=MREP W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=l304 lab=vrep}
C {lab_pin.sym} 240 1980 0 0 {name=l305 lab=vrep}
C {lab_pin.sym} 280 2010 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 280 1980 0 1 {name=l307 lab=vss}
T {input replica, same finger} 320 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1980 0 0 {name=MPRE W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l308 lab=in}
C {lab_pin.sym} 500 1980 0 0 {name=l309 lab=pre}
C {lab_pin.sym} 540 2010 0 1 {name=l310 lab=vpre}
C {lab_pin.sym} 540 1980 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1980 0 0 {name=MPX W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l312 lab=out}
C {lab_pin.sym} 760 1980 0 0 {name=l313 lab=pre}
C {lab_pin.sym} 800 2010 0 1 {name=l314 lab=vrep}
C {lab_pin.sym} 800 1980 0 1 {name=l315 lab=vss}
T {out to replica while pre} 840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1980 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1020 1980 0 0 {name=l317 lab=rst}
C {lab_pin.sym} 1060 2010 0 1 {name=l318 lab=rstb}
C {lab_pin.sym} 1060 1980 0 1 {name=l319 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1980 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 1 {name=l320 lab=rstb}
C {lab_pin.sym} 1280 1980 0 0 {name=l321 lab=rst}
C {lab_pin.sym} 1320 2010 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 1320 1980 0 1 {name=l323 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1980 0 0 {name=MSW W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l324 lab=out}
C {lab_pin.sym} 1540 1980 0 0 {name=l325 lab=rst}
C {lab_pin.sym} 1580 2010 0 1 {name=l326 lab=preset}
C {lab_pin.sym} 1580 1980 0 1 {name=l327 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1980 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 1 {name=l328 lab=preset}
C {lab_pin.sym} 1800 1980 0 0 {name=l329 lab=rstb}
C {lab_pin.sym} 1840 2010 0 1 {name=l330 lab=preset}
C {lab_pin.sym} 1840 1980 0 1 {name=l331 lab=vss}
T {dummy, takes back half the switch charge} 1880 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2160 0 0 {name=CP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l332 lab=preset}
C {lab_pin.sym} 0 2190 0 0 {name=l333 lab=vss}
T {even charge split} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 2160 0 0 {name=RP0 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2130 0 0 {name=l334 lab=preset}
C {lab_pin.sym} 260 2190 0 0 {name=l335 lab=rp1}
C {lab_pin.sym} 240 2160 0 0 {name=l336 lab=vss}
T {preset series, 12 MOhm in all} 300 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 2160 0 0 {name=RP1 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2130 0 0 {name=l337 lab=rp1}
C {lab_pin.sym} 520 2190 0 0 {name=l338 lab=rp2}
C {lab_pin.sym} 500 2160 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 2160 0 0 {name=RP2 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2130 0 0 {name=l340 lab=rp2}
C {lab_pin.sym} 780 2190 0 0 {name=l341 lab=rp3}
C {lab_pin.sym} 760 2160 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 2160 0 0 {name=RP3 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2130 0 0 {name=l343 lab=rp3}
C {lab_pin.sym} 1040 2190 0 0 {name=l344 lab=pin}
C {lab_pin.sym} 1020 2160 0 0 {name=l345 lab=vss}
C {capa.sym} 1300 2160 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1300 2130 0 0 {name=l346 lab=in}
C {lab_pin.sym} 1300 2190 0 0 {name=l347 lab=vss}
T {wire estimates} 1340 2120 0 0 0.2 0.2 {}
C {capa.sym} 1560 2160 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1560 2130 0 0 {name=l348 lab=out}
C {lab_pin.sym} 1560 2190 0 0 {name=l349 lab=vss}
C {capa.sym} 1820 2160 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 1820 2130 0 0 {name=l350 lab=fold}
C {lab_pin.sym} 1820 2190 0 0 {name=l351 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNRS2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l401 lab=rdrain}
C {lab_pin.sym} -20 2340 0 0 {name=l402 lab=irst}
C {lab_pin.sym} 20 2370 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 2340 0 0 {name=MNRP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2310 0 1 {name=l405 lab=rpd}
C {lab_pin.sym} 240 2340 0 0 {name=l406 lab=irst}
C {lab_pin.sym} 280 2370 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 280 2340 0 1 {name=l408 lab=vss}
T {irst/10 for the pull-up} 300 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2340 0 0 {name=MPRD W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2310 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 500 2340 0 0 {name=l410 lab=rpd}
C {lab_pin.sym} 540 2370 0 1 {name=l411 lab=rpd}
C {lab_pin.sym} 540 2340 0 1 {name=l412 lab=vdd}
T {pull-up mirror, long for matching} 560 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2340 0 0 {name=MPRU W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2310 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 760 2340 0 0 {name=l414 lab=rpd}
C {lab_pin.sym} 800 2370 0 1 {name=l415 lab=rgate}
C {lab_pin.sym} 800 2340 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2340 0 0 {name=MCG W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l417 lab=rgate}
C {lab_pin.sym} 1020 2340 0 0 {name=l418 lab=out}
C {lab_pin.sym} 1060 2370 0 1 {name=l419 lab=rdrain}
C {lab_pin.sym} 1060 2340 0 1 {name=l420 lab=vss}
T {rdrain one low-density VGS below out, so the replica VSD stays fixed} 1080 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2520 0 0 {name=RVB0 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2490 0 0 {name=l421 lab=vbp}
C {lab_pin.sym} 0 2550 0 0 {name=l422 lab=vb1}
C {lab_pin.sym} -20 2520 0 0 {name=l423 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 260 2520 0 0 {name=RVB1 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2490 0 0 {name=l424 lab=vb1}
C {lab_pin.sym} 260 2550 0 0 {name=l425 lab=vb2}
C {lab_pin.sym} 240 2520 0 0 {name=l426 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 520 2520 0 0 {name=RVB2 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2490 0 0 {name=l427 lab=vb2}
C {lab_pin.sym} 520 2550 0 0 {name=l428 lab=vb3}
C {lab_pin.sym} 500 2520 0 0 {name=l429 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 780 2520 0 0 {name=RVB3 W=0.35 L=3240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2490 0 0 {name=l430 lab=vb3}
C {lab_pin.sym} 780 2550 0 0 {name=l431 lab=vbpf}
C {lab_pin.sym} 760 2520 0 0 {name=l432 lab=vdd}
T {vbp filter, 12 MOhm, over an n-well on vdd so that its substrate capacitance follows vdd} 40 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2520 0 0 {name=CVB model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 1040 2490 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 1040 2550 0 0 {name=l434 lab=vbpf}
T {20 pF to vdd, 660 Hz} 1080 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 2520 0 0 {name=RPRE W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 2490 0 0 {name=l480 lab=vpre}
C {lab_pin.sym} 1560 2550 0 0 {name=l481 lab=vrep}
C {lab_pin.sym} 1540 2520 0 0 {name=l482 lab=vss}
T {100 kOhm, puts the precharge loop pole on in} 1600 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MSVN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l601 lab=vbp}
C {lab_pin.sym} -20 2700 0 0 {name=l602 lab=rst}
C {lab_pin.sym} 20 2730 0 1 {name=l603 lab=vbpf}
C {lab_pin.sym} 20 2700 0 1 {name=l604 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2700 0 0 {name=MSVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2670 0 1 {name=l605 lab=vbp}
C {lab_pin.sym} 240 2700 0 0 {name=l606 lab=rstb}
C {lab_pin.sym} 280 2730 0 1 {name=l607 lab=vbpf}
C {lab_pin.sym} 280 2700 0 1 {name=l608 lab=vdd}
T {vbp filter shorted during preset} 40 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2700 0 0 {name=MSI W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l609 lab=in}
C {lab_pin.sym} 760 2700 0 0 {name=l610 lab=rst}
C {lab_pin.sym} 800 2730 0 1 {name=l611 lab=pin}
C {lab_pin.sym} 800 2700 0 1 {name=l612 lab=vss}
T {opens the preset string at in, so its noise stays off in} 820 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2700 0 0 {name=MSID W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 1 {name=l613 lab=in}
C {lab_pin.sym} 1280 2700 0 0 {name=l614 lab=rstb}
C {lab_pin.sym} 1320 2730 0 1 {name=l615 lab=in}
C {lab_pin.sym} 1320 2700 0 1 {name=l616 lab=vss}
T {half-size dummy} 1340 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2880 0 0 {name=CVNC model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l650 lab=vnc}
C {lab_pin.sym} 0 2910 0 0 {name=l651 lab=vss}
T {quiets the cascode gates, 9 pF on vnc, 5.5 pF on vpc} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2880 0 0 {name=CVPC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 260 2850 0 0 {name=l652 lab=vdd}
C {lab_pin.sym} 260 2910 0 0 {name=l653 lab=vpc}
