v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -920 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=X}
C {ipin.sym} -1200 -840 0 0 {name=p4 lab=XS}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=D}
C {ipin.sym} -1200 -760 0 0 {name=p6 lab=VREF}
C {iopin.sym} -1200 -720 0 0 {name=p7 lab=IB}
C {ipin.sym} -1200 -680 0 0 {name=p8 lab=RNG}
C {ipin.sym} -1200 -640 0 0 {name=p9 lab=RNGB}
C {iopin.sym} -1200 -600 0 0 {name=p10 lab=GC}
C {opin.sym} -1200 -560 0 0 {name=p11 lab=IB_ALARM}
C {ipin.sym} -1200 -520 0 0 {name=p12 lab=EN5}
T {bias} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {5 uA reference, 1 uA per um} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=VBP1}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPB1 L=10 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=VBP1}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l12 lab=VBP1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 450 0 0 {name=MS2 L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 20 450 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l15 lab=VBP2}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPB2 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=VBP2}
C {lab_pin.sym} 20 600 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l20 lab=VBP2}
T {W/L 1/12: MP1 and MP2 stay saturated at 10 uA, ff_hot} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=MPS3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l21 lab=VBP1}
C {lab_pin.sym} 20 750 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l24 lab=VBN2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNB2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l25 lab=VBN2}
C {lab_pin.sym} 20 900 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=VBN2}
C {lab_pin.sym} 20 930 0 0 {name=l28 lab=VSS}
T {W/L 1/20: MN1 and MN2 keep VDS above VDSsat in both ranges} 40 880 0 0 0.2 0.2 {}
T {tail, range scaled} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MT0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 30 0 0 {name=l32 lab=VSS}
T {1 uA in the low range} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=MT1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 420 150 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l35 lab=TS}
C {lab_pin.sym} 420 180 0 0 {name=l36 lab=VSS}
T {8 uA more in the high range} 440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MRS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=RNG}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 420 270 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 330 0 0 {name=l40 lab=TS}
T {input pair} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M1 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l43 lab=F1}
C {lab_pin.sym} 820 30 0 0 {name=l44 lab=TAIL}
T {W/L 20/4: 80 um2 for offset; weak inversion at 1 uA, moderate at 9 uA,
so the high-range crossover stays near 5 MHz} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 150 0 0 {name=M2 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l45 lab=XS}
C {lab_pin.sym} 820 150 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l47 lab=F2}
C {lab_pin.sym} 820 180 0 0 {name=l48 lab=TAIL}
T {folded cascode} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP1 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=VBP1}
C {lab_pin.sym} 1220 0 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l52 lab=F1}
T {W/L 10/10: 1.1 times the tail in either range, so the pair keeps its share;
low gm/I and 100 um2, so their mismatch reaches the input divided down} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 150 0 0 {name=MP2 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l53 lab=VBP1}
C {lab_pin.sym} 1220 150 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 120 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 180 0 0 {name=l56 lab=F2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=VBP2}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1220 270 0 0 {name=l59 lab=F1}
C {lab_pin.sym} 1220 330 0 0 {name=l60 lab=DL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 450 0 0 {name=MPC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l61 lab=VBP2}
C {lab_pin.sym} 1220 450 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 420 0 0 {name=l63 lab=F2}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=GC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=VBN2}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=DL}
C {lab_pin.sym} 1220 630 0 0 {name=l68 lab=NL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l69 lab=VBN2}
C {lab_pin.sym} 1220 750 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l71 lab=GC}
C {lab_pin.sym} 1220 780 0 0 {name=l72 lab=NR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MN1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l73 lab=DL}
C {lab_pin.sym} 1220 900 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1220 870 0 0 {name=l75 lab=NL}
C {lab_pin.sym} 1220 930 0 0 {name=l76 lab=VSS}
T {wide-swing cascode mirror, W/L 2/8 for low gm/I;
small, so that its pole stays well above the high-range crossover} 1240 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1050 0 0 {name=MN2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 0 {name=l77 lab=DL}
C {lab_pin.sym} 1220 1050 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 1020 0 0 {name=l79 lab=NR}
C {lab_pin.sym} 1220 1080 0 0 {name=l80 lab=VSS}
T {compensation} 1600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l82 lab=GC}
T {2 pF: crossover 0.3 to 1.1 MHz (low range) and 3.3 to 5.8 MHz (high range)} 1620 -20 0 0 0.2 0.2 {}
T {regulated cascode} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MC L=0.5 W=900 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l83 lab=GC}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l85 lab=X}
C {lab_pin.sym} 2020 30 0 0 {name=l86 lab=D}
T {W/L 900/0.5: VDSsat 0.25 V at 2.6 mA, fast and hot, so OUT reaches
VDD - 1.6 V at 120 % of full scale with VDSsat + 0.15 V across MC.
Own n-well on its source X: at 5.5 V with OUT near 0 V it holds
over 4 V, and its impact-ionisation current must return into NOUT} 2040 -20 0 0 0.2 0.2 {}
T {well junction} 2300 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 2300 0 0 0 {name=DW model=model__parasitic__diode_pd2nw area=1.9e15 perim=2.0e8 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l87 lab=X}
C {lab_pin.sym} 2300 30 0 0 {name=l88 lab=VSS}
T {n-well of MC to substrate, 74 x 26 um:
its capacitance and hot leakage load NOUT} 2320 50 0 0 0.2 0.2 {}
T {folding bias, range scaled} 400 400 0 0 0.3 0.3 {}
T {1 uA into MPB1, as MT0 into the tail} 40 130 0 0 0.2 0.2 {}
T {W/L 9/10: MP1 and MP2 carry 10/9 of its current} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 550 0 0 {name=MS1R L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 420 550 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l91 lab=SB1}
C {lab_pin.sym} 420 580 0 0 {name=l92 lab=VSS}
T {8 uA more into MPB1 in the high range, as MT1 into the tail} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=MRS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l93 lab=RNG}
C {lab_pin.sym} 420 700 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 420 670 0 0 {name=l95 lab=VBP1}
C {lab_pin.sym} 420 730 0 0 {name=l96 lab=SB1}
T {alarm bias} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1050 0 0 {name=MBA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l97 lab=IB}
C {lab_pin.sym} 20 1050 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1020 0 0 {name=l99 lab=IB_ALARM}
C {lab_pin.sym} 20 1080 0 0 {name=l100 lab=VSS}
T {2 uA sink for the output alarm} 40 1030 0 0 0.2 0.2 {}
T {power-down} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MEC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l101 lab=EN5}
C {lab_pin.sym} 2820 -30 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 2820 30 0 0 {name=l103 lab=GC}
C {lab_pin.sym} 2820 0 0 0 {name=l104 lab=VDD}
T {holds GC at VDD, so the cascode is off;
minimum width at L 1 for the least leakage into GC} 2840 -20 0 0 0.2 0.2 {}
