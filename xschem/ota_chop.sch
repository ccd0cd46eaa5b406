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
C {lab_pin.sym} 460 240 0 0 {name=l34 lab=inp_c}
C {lab_pin.sym} 500 270 0 1 {name=l35 lab=fa}
C {lab_pin.sym} 500 240 0 1 {name=l36 lab=s1}
T {pair in weak inversion, 100 um2 for offset} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=MP2 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 700 240 0 0 {name=l38 lab=inn_c}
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
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=ca}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=vss}
T {NMOS cascodes} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=MNC2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l75 lab=out}
C {lab_pin.sym} 220 720 0 0 {name=l76 lab=ncas}
C {lab_pin.sym} 260 750 0 1 {name=l77 lab=cb}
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
C {lab_pin.sym} 260 930 0 1 {name=l99 lab=qa}
C {lab_pin.sym} 220 960 0 0 {name=l100 lab=pcas}
C {lab_pin.sym} 260 990 0 1 {name=l101 lab=ga}
C {lab_pin.sym} 260 960 0 1 {name=l102 lab=vdd}
T {PMOS cascodes} 200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 0 0 {name=MPC2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l103 lab=qb}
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
C {ipin.sym} -300 105 0 0 {name=p7 lab=chop}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
T {CHOPPER} -40 920 0 0 0.2 0.2 {}
T {chop inverter} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mchp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=lc1 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=lc2 lab=chop}
C {lab_pin.sym} 20 1030 0 1 {name=lc3 lab=chop_n}
C {lab_pin.sym} 20 1000 0 1 {name=lc4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 1000 0 0 {name=Mchn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=lc5 lab=chop_n}
C {lab_pin.sym} 220 1000 0 0 {name=lc6 lab=chop}
C {lab_pin.sym} 260 1030 0 1 {name=lc7 lab=vss}
C {lab_pin.sym} 260 1000 0 1 {name=lc8 lab=vss}
T {input swap, transmission gates} -40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=Mxpp_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=lc9 lab=inp}
C {lab_pin.sym} -20 1240 0 0 {name=lc10 lab=chop_n}
C {lab_pin.sym} 20 1270 0 1 {name=lc11 lab=inp_c}
C {lab_pin.sym} 20 1240 0 1 {name=lc12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1240 0 0 {name=Mxpp_p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=lc13 lab=inp}
C {lab_pin.sym} 220 1240 0 0 {name=lc14 lab=chop}
C {lab_pin.sym} 260 1270 0 1 {name=lc15 lab=inp_c}
C {lab_pin.sym} 260 1240 0 1 {name=lc16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1240 0 0 {name=Mxnn_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1210 0 1 {name=lc17 lab=inn}
C {lab_pin.sym} 460 1240 0 0 {name=lc18 lab=chop_n}
C {lab_pin.sym} 500 1270 0 1 {name=lc19 lab=inn_c}
C {lab_pin.sym} 500 1240 0 1 {name=lc20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=Mxnn_p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=lc21 lab=inn}
C {lab_pin.sym} 700 1240 0 0 {name=lc22 lab=chop}
C {lab_pin.sym} 740 1270 0 1 {name=lc23 lab=inn_c}
C {lab_pin.sym} 740 1240 0 1 {name=lc24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1240 0 0 {name=Mxpn_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1210 0 1 {name=lc25 lab=inp}
C {lab_pin.sym} 940 1240 0 0 {name=lc26 lab=chop}
C {lab_pin.sym} 980 1270 0 1 {name=lc27 lab=inn_c}
C {lab_pin.sym} 980 1240 0 1 {name=lc28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1240 0 0 {name=Mxpn_p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1210 0 1 {name=lc29 lab=inp}
C {lab_pin.sym} 1180 1240 0 0 {name=lc30 lab=chop_n}
C {lab_pin.sym} 1220 1270 0 1 {name=lc31 lab=inn_c}
C {lab_pin.sym} 1220 1240 0 1 {name=lc32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1240 0 0 {name=Mxnp_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 1 {name=lc33 lab=inn}
C {lab_pin.sym} 1420 1240 0 0 {name=lc34 lab=chop}
C {lab_pin.sym} 1460 1270 0 1 {name=lc35 lab=inp_c}
C {lab_pin.sym} 1460 1240 0 1 {name=lc36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1240 0 0 {name=Mxnp_p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1210 0 1 {name=lc37 lab=inn}
C {lab_pin.sym} 1660 1240 0 0 {name=lc38 lab=chop_n}
C {lab_pin.sym} 1700 1270 0 1 {name=lc39 lab=inp_c}
C {lab_pin.sym} 1700 1240 0 1 {name=lc40 lab=vdd}
T {fold nodes to the cascodes} -40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=Mxfa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=lc41 lab=ca}
C {lab_pin.sym} -20 1480 0 0 {name=lc42 lab=chop_n}
C {lab_pin.sym} 20 1510 0 1 {name=lc43 lab=fa}
C {lab_pin.sym} 20 1480 0 1 {name=lc44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1480 0 0 {name=Mxfb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1450 0 1 {name=lc45 lab=cb}
C {lab_pin.sym} 220 1480 0 0 {name=lc46 lab=chop_n}
C {lab_pin.sym} 260 1510 0 1 {name=lc47 lab=fb}
C {lab_pin.sym} 260 1480 0 1 {name=lc48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1480 0 0 {name=Mxfac W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1450 0 1 {name=lc49 lab=cb}
C {lab_pin.sym} 460 1480 0 0 {name=lc50 lab=chop}
C {lab_pin.sym} 500 1510 0 1 {name=lc51 lab=fa}
C {lab_pin.sym} 500 1480 0 1 {name=lc52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1480 0 0 {name=Mxfbc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1450 0 1 {name=lc53 lab=ca}
C {lab_pin.sym} 700 1480 0 0 {name=lc54 lab=chop}
C {lab_pin.sym} 740 1510 0 1 {name=lc55 lab=fb}
C {lab_pin.sym} 740 1480 0 1 {name=lc56 lab=vss}
T {mirror drains to the cascodes} -40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=Mxpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=lc57 lab=pa}
C {lab_pin.sym} -20 1720 0 0 {name=lc58 lab=chop}
C {lab_pin.sym} 20 1750 0 1 {name=lc59 lab=qa}
C {lab_pin.sym} 20 1720 0 1 {name=lc60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 1720 0 0 {name=Mxpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1690 0 1 {name=lc61 lab=pb}
C {lab_pin.sym} 220 1720 0 0 {name=lc62 lab=chop}
C {lab_pin.sym} 260 1750 0 1 {name=lc63 lab=qb}
C {lab_pin.sym} 260 1720 0 1 {name=lc64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1720 0 0 {name=Mxpac W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1690 0 1 {name=lc65 lab=pa}
C {lab_pin.sym} 460 1720 0 0 {name=lc66 lab=chop_n}
C {lab_pin.sym} 500 1750 0 1 {name=lc67 lab=qb}
C {lab_pin.sym} 500 1720 0 1 {name=lc68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1720 0 0 {name=Mxpbc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1690 0 1 {name=lc69 lab=pb}
C {lab_pin.sym} 700 1720 0 0 {name=lc70 lab=chop_n}
C {lab_pin.sym} 740 1750 0 1 {name=lc71 lab=qa}
C {lab_pin.sym} 740 1720 0 1 {name=lc72 lab=vdd}
