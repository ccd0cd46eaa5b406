v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode, one sink finger with its own 110 kOhm} -40 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=RB W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -200 0 0 {name=CRB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=lrb1 lab=rb}
C {lab_pin.sym} 240 -170 0 0 {name=lrb2 lab=vss}
T {about 100 fF on rb, without which Newton rings on rb while VDD ramps up} 280 -220 0 0 0.16 0.16 {}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=rb}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNL W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l8 lab=pt}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=rl}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=vss}
T {tail reference leg, same finger and resistor} 440 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RL W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l12 lab=rl}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MPT W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=pt}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=pt}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vdd}
T {tail diode, one tail finger} 920 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MT1_0 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=pt}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdd}
T {split tails, three fingers each, 36 um2 per finger so that pt settles in 0.4 us} 1160 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MT1_1 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=pt}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MT1_2 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=pt}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 1700 0 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MT2_0 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=pt}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=s2}
C {lab_pin.sym} 20 260 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 260 0 0 {name=MT2_1 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l36 lab=pt}
C {lab_pin.sym} 260 290 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 260 260 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 260 0 0 {name=MT2_2 W=3.625 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 460 260 0 0 {name=l40 lab=pt}
C {lab_pin.sym} 500 290 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 500 260 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MP1 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 700 260 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 740 290 0 1 {name=l45 lab=fa}
C {lab_pin.sym} 740 260 0 1 {name=l46 lab=s1}
T {pair in weak inversion, 100 um2 for offset} 680 310 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=MP2 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 940 260 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 980 290 0 1 {name=l49 lab=fb}
C {lab_pin.sym} 980 260 0 1 {name=l50 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=MR W=5.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1180 260 0 0 {name=l52 lab=rg}
C {lab_pin.sym} 1220 290 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 1220 260 0 1 {name=l54 lab=sm}
T {triode degeneration, gate referred to the midpoint sm, long L keeps DIBL expansion small} 1160 310 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=RD1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 230 0 1 {name=l55 lab=s1}
C {lab_pin.sym} 1440 290 0 1 {name=l56 lab=sm}
C {lab_pin.sym} 1420 260 0 0 {name=l57 lab=vss}
T {midpoint sense, 200 kOhm each} 1400 310 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=RD2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 230 0 1 {name=l58 lab=sm}
C {lab_pin.sym} 1680 290 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 1660 260 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPS W=0.45 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=pt}
C {lab_pin.sym} 20 550 0 1 {name=l63 lab=sm}
C {lab_pin.sym} 20 520 0 1 {name=l64 lab=vdd}
T {returns the MRG current into sm} -40 570 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 520 0 0 {name=MRG W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l65 lab=sm}
C {lab_pin.sym} 220 520 0 0 {name=l66 lab=rg}
C {lab_pin.sym} 260 550 0 1 {name=l67 lab=rg}
C {lab_pin.sym} 260 520 0 1 {name=l68 lab=sm}
T {triode gate one VSG below sm} 200 570 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=MPG W=0.6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 460 520 0 0 {name=l70 lab=pt}
C {lab_pin.sym} 500 550 0 1 {name=l71 lab=ngd}
C {lab_pin.sym} 500 520 0 1 {name=l72 lab=vdd}
T {small-current reference for rg and pcas} 440 570 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MNGD W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l73 lab=ngd}
C {lab_pin.sym} 700 520 0 0 {name=l74 lab=ngd}
C {lab_pin.sym} 740 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l76 lab=vss}
T {weak inversion, rg may sit near 0.15 V} 680 570 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MNG W=3.4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l77 lab=rg}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=ngd}
C {lab_pin.sym} 980 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MS1_0 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l81 lab=fa}
C {lab_pin.sym} 1180 520 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1220 550 0 1 {name=l83 lab=ra}
C {lab_pin.sym} 1220 520 0 1 {name=l84 lab=vss}
T {folding sinks, five fingers each, degenerated by 110 kOhm per finger for noise; 45 um2 per finger so that ib settles in 1 us} 1160 570 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MS1_1 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l85 lab=fa}
C {lab_pin.sym} 1420 520 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1460 550 0 1 {name=l87 lab=ra}
C {lab_pin.sym} 1460 520 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MS1_2 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l89 lab=fa}
C {lab_pin.sym} 1660 520 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1700 550 0 1 {name=l91 lab=ra}
C {lab_pin.sym} 1700 520 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MS1_3 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l93 lab=fa}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 20 810 0 1 {name=l95 lab=ra}
C {lab_pin.sym} 20 780 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=MS1_4 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l97 lab=fa}
C {lab_pin.sym} 220 780 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 260 810 0 1 {name=l99 lab=ra}
C {lab_pin.sym} 260 780 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=MS2_0 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l101 lab=fb}
C {lab_pin.sym} 460 780 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 500 810 0 1 {name=l103 lab=rbb}
C {lab_pin.sym} 500 780 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MS2_1 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l105 lab=fb}
C {lab_pin.sym} 700 780 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 740 810 0 1 {name=l107 lab=rbb}
C {lab_pin.sym} 740 780 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MS2_2 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l109 lab=fb}
C {lab_pin.sym} 940 780 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 980 810 0 1 {name=l111 lab=rbb}
C {lab_pin.sym} 980 780 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MS2_3 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l113 lab=fb}
C {lab_pin.sym} 1180 780 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1220 810 0 1 {name=l115 lab=rbb}
C {lab_pin.sym} 1220 780 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=MS2_4 W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l117 lab=fb}
C {lab_pin.sym} 1420 780 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1460 810 0 1 {name=l119 lab=rbb}
C {lab_pin.sym} 1460 780 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=RSA0 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 750 0 1 {name=l121 lab=ra}
C {lab_pin.sym} 1680 810 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l123 lab=vss}
T {sink degeneration} 1640 830 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RSA1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 1 {name=l124 lab=ra}
C {lab_pin.sym} 0 1070 0 1 {name=l125 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1040 0 0 {name=RSA2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1010 0 1 {name=l127 lab=ra}
C {lab_pin.sym} 240 1070 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1040 0 0 {name=RSA3 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1010 0 1 {name=l130 lab=ra}
C {lab_pin.sym} 480 1070 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 460 1040 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=RSA4 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1010 0 1 {name=l133 lab=ra}
C {lab_pin.sym} 720 1070 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 700 1040 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 1040 0 0 {name=RSB0 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1010 0 1 {name=l136 lab=rbb}
C {lab_pin.sym} 960 1070 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 940 1040 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=RSB1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1010 0 1 {name=l139 lab=rbb}
C {lab_pin.sym} 1200 1070 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1180 1040 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1040 0 0 {name=RSB2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1010 0 1 {name=l142 lab=rbb}
C {lab_pin.sym} 1440 1070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1420 1040 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=RSB3 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1010 0 1 {name=l145 lab=rbb}
C {lab_pin.sym} 1680 1070 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1660 1040 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RSB4 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l148 lab=rbb}
C {lab_pin.sym} 0 1330 0 1 {name=l149 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1300 0 0 {name=MNC1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l151 lab=ga}
C {lab_pin.sym} 220 1300 0 0 {name=l152 lab=ncas}
C {lab_pin.sym} 260 1330 0 1 {name=l153 lab=fa}
C {lab_pin.sym} 260 1300 0 1 {name=l154 lab=vss}
T {NMOS cascodes, short enough for a fold pole near 20 MHz} 200 1350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=MNC2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l155 lab=out}
C {lab_pin.sym} 460 1300 0 0 {name=l156 lab=ncas}
C {lab_pin.sym} 500 1330 0 1 {name=l157 lab=fb}
C {lab_pin.sym} 500 1300 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MPNC W=1.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 700 1300 0 0 {name=l160 lab=pt}
C {lab_pin.sym} 740 1330 0 1 {name=l161 lab=ncas}
C {lab_pin.sym} 740 1300 0 1 {name=l162 lab=vdd}
T {ncas leg} 680 1350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MNCD W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l163 lab=ncas}
C {lab_pin.sym} 940 1300 0 0 {name=l164 lab=ncas}
C {lab_pin.sym} 980 1330 0 1 {name=l165 lab=rc}
C {lab_pin.sym} 980 1300 0 1 {name=l166 lab=vss}
T {ncas diode, RC makes ncas follow the sinks' resistor drop} 920 1350 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RC W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l167 lab=rc}
C {lab_pin.sym} 1200 1330 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1180 1300 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1300 0 0 {name=MM1 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l170 lab=qa}
C {lab_pin.sym} 1420 1300 0 0 {name=l171 lab=ga}
C {lab_pin.sym} 1460 1330 0 1 {name=l172 lab=pa}
C {lab_pin.sym} 1460 1300 0 1 {name=l173 lab=vdd}
T {top mirror, degenerated by RMA and RMB to cut its offset} 1400 1350 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1300 0 0 {name=MM2 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l174 lab=qb}
C {lab_pin.sym} 1660 1300 0 0 {name=l175 lab=ga}
C {lab_pin.sym} 1700 1330 0 1 {name=l176 lab=pb}
C {lab_pin.sym} 1700 1300 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=RMA W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 0 1590 0 1 {name=l179 lab=qa}
C {lab_pin.sym} -20 1560 0 0 {name=l180 lab=vss}
T {mirror degeneration, 140 kOhm} -40 1610 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 240 1560 0 0 {name=RMB W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1530 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 240 1590 0 1 {name=l182 lab=qb}
C {lab_pin.sym} 220 1560 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1560 0 0 {name=MPC1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l184 lab=pa}
C {lab_pin.sym} 460 1560 0 0 {name=l185 lab=pcas}
C {lab_pin.sym} 500 1590 0 1 {name=l186 lab=ga}
C {lab_pin.sym} 500 1560 0 1 {name=l187 lab=vdd}
T {PMOS cascodes} 440 1610 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1560 0 0 {name=MPC2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l188 lab=pb}
C {lab_pin.sym} 700 1560 0 0 {name=l189 lab=pcas}
C {lab_pin.sym} 740 1590 0 1 {name=l190 lab=out}
C {lab_pin.sym} 740 1560 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=MNPC W=18 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l192 lab=pcas}
C {lab_pin.sym} 940 1560 0 0 {name=l193 lab=ngd}
C {lab_pin.sym} 980 1590 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 980 1560 0 1 {name=l195 lab=vss}
T {pcas leg} 920 1610 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1560 0 0 {name=MPCD W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l197 lab=pcas}
C {lab_pin.sym} 1220 1590 0 1 {name=l198 lab=pcas}
C {lab_pin.sym} 1220 1560 0 1 {name=l199 lab=vdd}
T {pcas diode, leaves 0.34 to 0.41 V across the mirror} 1160 1610 0 0 0.16 0.16 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
