v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mib W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Mleg W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=pt}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
T {tail bias leg} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mtd W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=pt}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=pt}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mpleg W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=pc}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {cascode bias leg} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Mpcd W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=pc}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vdd}
T {weak diode, keeps pb near vdd - 0.35 V} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mt1 W=6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=pt}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {tails, one per pair} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mt2 W=6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=pt}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=Mp1 W=10 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=s1}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=fa}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=inp_c}
T {bulk-driven doublet, gates on vss, 5 to 1 sets the offset} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 240 0 0 {name=Mn1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=fb}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=inn_c}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 240 0 0 {name=Mp2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=fa}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=inp_c}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=Mn2 W=10 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=fb}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=inn_c}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=Msa W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=fa}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vss}
T {folding sinks} 920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Msb W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=fb}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=Mca W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=ga}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=nca}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=ca}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vss}
T {regulated cascodes} 1400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mcb W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=ncb}
C {lab_pin.sym} 20 510 0 1 {name=l59 lab=cb}
C {lab_pin.sym} 20 480 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=Mbsa W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l61 lab=nca}
C {lab_pin.sym} 220 480 0 0 {name=l62 lab=ca}
C {lab_pin.sym} 260 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 260 480 0 1 {name=l64 lab=vss}
T {boosters, hold fa and fb near 0.35 V} 200 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=Mbsb W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l65 lab=ncb}
C {lab_pin.sym} 460 480 0 0 {name=l66 lab=cb}
C {lab_pin.sym} 500 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 500 480 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=Mbla W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l70 lab=pt}
C {lab_pin.sym} 740 510 0 1 {name=l71 lab=nca}
C {lab_pin.sym} 740 480 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=Mblb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l74 lab=pt}
C {lab_pin.sym} 980 510 0 1 {name=l75 lab=ncb}
C {lab_pin.sym} 980 480 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=Mpa W=8 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l78 lab=ga}
C {lab_pin.sym} 1220 510 0 1 {name=l79 lab=pa}
C {lab_pin.sym} 1220 480 0 1 {name=l80 lab=vdd}
T {top mirror, low-voltage cascode} 1160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 480 0 0 {name=Mpb W=8 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l82 lab=ga}
C {lab_pin.sym} 1460 510 0 1 {name=l83 lab=pb}
C {lab_pin.sym} 1460 480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=Mpca W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l85 lab=qa}
C {lab_pin.sym} -20 720 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 20 750 0 1 {name=l87 lab=ga}
C {lab_pin.sym} 20 720 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 720 0 0 {name=Mpcb W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 220 720 0 0 {name=l90 lab=pc}
C {lab_pin.sym} 260 750 0 1 {name=l91 lab=out}
C {lab_pin.sym} 260 720 0 1 {name=l92 lab=vdd}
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
