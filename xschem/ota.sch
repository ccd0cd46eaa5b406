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
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=inp}
T {bulk-driven doublet, gates on vss, 5 to 1 sets the offset} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 240 0 0 {name=Mn1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=fb}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 240 0 0 {name=Mp2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=fa}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=Mn2 W=10 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=fb}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=inn}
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
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=fa}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vss}
T {regulated cascodes} 1400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mcb W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=ncb}
C {lab_pin.sym} 20 510 0 1 {name=l59 lab=fb}
C {lab_pin.sym} 20 480 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=Mbsa W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l61 lab=nca}
C {lab_pin.sym} 220 480 0 0 {name=l62 lab=fa}
C {lab_pin.sym} 260 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 260 480 0 1 {name=l64 lab=vss}
T {boosters, hold fa and fb near 0.35 V} 200 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=Mbsb W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l65 lab=ncb}
C {lab_pin.sym} 460 480 0 0 {name=l66 lab=fb}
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
C {lab_pin.sym} 20 690 0 1 {name=l85 lab=pa}
C {lab_pin.sym} -20 720 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 20 750 0 1 {name=l87 lab=ga}
C {lab_pin.sym} 20 720 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 720 0 0 {name=Mpcb W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l89 lab=pb}
C {lab_pin.sym} 220 720 0 0 {name=l90 lab=pc}
C {lab_pin.sym} 260 750 0 1 {name=l91 lab=out}
C {lab_pin.sym} 260 720 0 1 {name=l92 lab=vdd}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
