v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -540 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
T {STRONGARM} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=fp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, area for offset} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINN W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=fn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MTAIL W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MLP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=fp}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MLN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=fn}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MUP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 20 -370 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MUN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=vdd}
T {PRECHARGE} 800 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPOP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPON W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1120 -370 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1120 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPFP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=fp}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPFN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1120 -170 0 1 {name=l43 lab=fn}
C {lab_pin.sym} 1120 -200 0 1 {name=l44 lab=vdd}
T {OUTPUT INVERTERS} 1500 -460 0 0 0.2 0.2 {}
T {equal load on both outputs whatever the latch holds, low threshold ignores the droop} 1500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MINVPP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 1520 -370 0 1 {name=l47 lab=setp}
C {lab_pin.sym} 1520 -400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MINVPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l49 lab=setp}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MINVNP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1820 -370 0 1 {name=l55 lab=setn}
C {lab_pin.sym} 1820 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MINVNN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l57 lab=setn}
C {lab_pin.sym} 1780 -200 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1820 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l60 lab=vss}
T {SR LATCH} 2200 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l62 lab=setn}
C {lab_pin.sym} 2220 -370 0 1 {name=l63 lab=qp}
C {lab_pin.sym} 2220 -400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l65 lab=qp}
C {lab_pin.sym} 2180 -200 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 2220 -170 0 1 {name=l67 lab=q}
C {lab_pin.sym} 2220 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MQN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l69 lab=q}
C {lab_pin.sym} 2480 -200 0 0 {name=l70 lab=setn}
C {lab_pin.sym} 2520 -170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2520 -200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MQN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l73 lab=q}
C {lab_pin.sym} 2780 -200 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 2820 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l78 lab=setp}
C {lab_pin.sym} 3220 -370 0 1 {name=l79 lab=qbp}
C {lab_pin.sym} 3220 -400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l81 lab=qbp}
C {lab_pin.sym} 3180 -200 0 0 {name=l82 lab=q}
C {lab_pin.sym} 3220 -170 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 3220 -200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 3480 -200 0 0 {name=l86 lab=setp}
C {lab_pin.sym} 3520 -170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3520 -200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -200 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 3780 -200 0 0 {name=l90 lab=q}
C {lab_pin.sym} 3820 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3820 -200 0 1 {name=l92 lab=vss}
