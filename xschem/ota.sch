v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=1.2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode, unit finger} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MS1 W=7.2 L=16 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=fa}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
T {folding sinks, six unit fingers, gm/Id 6} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MS2 W=7.2 L=16 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=fb}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNL W=1.2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=pt}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {tail reference leg} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNPC W=1.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=pcas}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
T {pcas leg} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPT W=7.25 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pt}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=pt}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {tail diode, one tail finger} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MT1 W=29 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=pt}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=s1}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdd}
T {split tails 4:1, 580 um2 each for offset} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 240 0 0 {name=MT2 W=29 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l30 lab=pt}
C {lab_pin.sym} 260 270 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 260 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 240 0 0 {name=MP1 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 460 240 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 500 270 0 1 {name=l35 lab=fa}
C {lab_pin.sym} 500 240 0 1 {name=l36 lab=s1}
T {pair in weak inversion, 100 um2 for offset} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=MP2 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 700 240 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 740 270 0 1 {name=l39 lab=fb}
C {lab_pin.sym} 740 240 0 1 {name=l40 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=MR W=5.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 940 240 0 0 {name=l42 lab=rg}
C {lab_pin.sym} 980 270 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 980 240 0 1 {name=l44 lab=sm}
T {triode degeneration, long L keeps DIBL expansion small} 920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=RD1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 210 0 1 {name=l45 lab=s1}
C {lab_pin.sym} 1200 270 0 1 {name=l46 lab=sm}
C {lab_pin.sym} 1180 240 0 0 {name=l47 lab=vss}
T {midpoint sense, 200 kOhm each} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RD2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l48 lab=sm}
C {lab_pin.sym} 0 510 0 1 {name=l49 lab=s2}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 480 0 0 {name=MRG W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l51 lab=sm}
C {lab_pin.sym} 220 480 0 0 {name=l52 lab=rg}
C {lab_pin.sym} 260 510 0 1 {name=l53 lab=rg}
C {lab_pin.sym} 260 480 0 1 {name=l54 lab=sm}
T {triode gate one VSG below the midpoint} 200 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 480 0 0 {name=MPS W=0.9 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l56 lab=pt}
C {lab_pin.sym} 500 510 0 1 {name=l57 lab=sm}
C {lab_pin.sym} 500 480 0 1 {name=l58 lab=vdd}
T {returns the MRG current into sm} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 480 0 0 {name=MPG W=1.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l60 lab=pt}
C {lab_pin.sym} 740 510 0 1 {name=l61 lab=ngd}
C {lab_pin.sym} 740 480 0 1 {name=l62 lab=vdd}
T {MRG current reference} 680 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MNGD W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l63 lab=ngd}
C {lab_pin.sym} 940 480 0 0 {name=l64 lab=ngd}
C {lab_pin.sym} 980 510 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l66 lab=vss}
T {weak inversion, rg may sit near 0.15 V} 920 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNG W=3.4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l67 lab=rg}
C {lab_pin.sym} 1180 480 0 0 {name=l68 lab=ngd}
C {lab_pin.sym} 1220 510 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNC1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=ga}
C {lab_pin.sym} -20 720 0 0 {name=l72 lab=ncas}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=fa}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=vss}
T {NMOS cascodes} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=MNC2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l75 lab=out}
C {lab_pin.sym} 220 720 0 0 {name=l76 lab=ncas}
C {lab_pin.sym} 260 750 0 1 {name=l77 lab=fb}
C {lab_pin.sym} 260 720 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 720 0 0 {name=MPNC W=4.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l80 lab=pt}
C {lab_pin.sym} 500 750 0 1 {name=l81 lab=ncas}
C {lab_pin.sym} 500 720 0 1 {name=l82 lab=vdd}
T {ncas leg} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MNCD1 W=0.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l83 lab=ncas}
C {lab_pin.sym} 700 720 0 0 {name=l84 lab=ncas}
C {lab_pin.sym} 740 750 0 1 {name=l85 lab=nx}
C {lab_pin.sym} 740 720 0 1 {name=l86 lab=vss}
T {ncas diode, 40 um long in two parts} 680 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=MNCD2 W=0.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=nx}
C {lab_pin.sym} 940 720 0 0 {name=l88 lab=ncas}
C {lab_pin.sym} 980 750 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 980 720 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=MM1 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l92 lab=ga}
C {lab_pin.sym} 1220 750 0 1 {name=l93 lab=pa}
C {lab_pin.sym} 1220 720 0 1 {name=l94 lab=vdd}
T {top mirror, gm/Id 9} 1160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MM2 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l96 lab=ga}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=pb}
C {lab_pin.sym} 20 960 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 960 0 0 {name=MPC1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l99 lab=pa}
C {lab_pin.sym} 220 960 0 0 {name=l100 lab=pcas}
C {lab_pin.sym} 260 990 0 1 {name=l101 lab=ga}
C {lab_pin.sym} 260 960 0 1 {name=l102 lab=vdd}
T {PMOS cascodes} 200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 0 0 {name=MPC2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l103 lab=pb}
C {lab_pin.sym} 460 960 0 0 {name=l104 lab=pcas}
C {lab_pin.sym} 500 990 0 1 {name=l105 lab=out}
C {lab_pin.sym} 500 960 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 960 0 0 {name=MPCD W=1 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l108 lab=pcas}
C {lab_pin.sym} 740 990 0 1 {name=l109 lab=pcas}
C {lab_pin.sym} 740 960 0 1 {name=l110 lab=vdd}
T {pcas diode} 680 1010 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
