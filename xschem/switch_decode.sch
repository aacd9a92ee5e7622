v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leg switch decode} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=A0B}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=A1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=A2B}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=B2B}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=B3}
C {opin.sym} -400 -60 0 0 {name=p9 lab=GIN}
C {opin.sym} -400 -30 0 0 {name=p10 lab=GCAL}
C {opin.sym} -400 0 0 0 {name=p11 lab=GOUT}
C {opin.sym} -400 30 0 0 {name=p12 lab=GHOLD}
C {opin.sym} -400 60 0 0 {name=p13 lab=GDUM}
T {S_in gate} -20 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=NORMID}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
T {W 8: series pair, opens S_in as fast\nas the NMOS closes it} 50 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -50 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=NORMID}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=INDRIVE}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 20 50 0 0 {name=l10 lab=INDRIVE}
C {lab_pin.sym} 20 110 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=VSS}
T {W 2: 0.1 pF of switch gate and wire} 50 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 80 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l13 lab=A2}
C {lab_pin.sym} 220 50 0 0 {name=l14 lab=INDRIVE}
C {lab_pin.sym} 220 110 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 80 0 0 {name=l16 lab=VSS}
T {S_cal gate} 580 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=A2B}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=CALDRIVE}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
T {W 4/4: rise matches the\nseries NMOS fall} 650 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=B1}
C {lab_pin.sym} 820 -130 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=CALDRIVE}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 50 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l25 lab=B1}
C {lab_pin.sym} 620 20 0 0 {name=l26 lab=CALDRIVE}
C {lab_pin.sym} 620 80 0 0 {name=l27 lab=CALMID}
C {lab_pin.sym} 620 50 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l29 lab=A2B}
C {lab_pin.sym} 620 120 0 0 {name=l30 lab=CALMID}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=VSS}
T {S_out gate} 1180 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 lab=A1B}
C {lab_pin.sym} 1220 -130 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=OUTDRIVE}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l37 lab=B2B}
C {lab_pin.sym} 1420 -130 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1420 -70 0 0 {name=l39 lab=OUTDRIVE}
C {lab_pin.sym} 1420 -100 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 50 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 50 0 0 {name=l41 lab=B2B}
C {lab_pin.sym} 1220 20 0 0 {name=l42 lab=OUTDRIVE}
C {lab_pin.sym} 1220 80 0 0 {name=l43 lab=OUTMID}
C {lab_pin.sym} 1220 50 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l45 lab=A1B}
C {lab_pin.sym} 1220 120 0 0 {name=l46 lab=OUTMID}
C {lab_pin.sym} 1220 180 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l48 lab=VSS}
T {hold and dummy gates} 1780 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=M13 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l49 lab=B3}
C {lab_pin.sym} 1820 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 lab=GDUM}
C {lab_pin.sym} 1820 -100 0 0 {name=l52 lab=VDD}
T {small: 2 fF loads} 1850 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -100 0 0 {name=M14 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l53 lab=A0B}
C {lab_pin.sym} 2020 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2020 -70 0 0 {name=l55 lab=GDUM}
C {lab_pin.sym} 2020 -100 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 50 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 50 0 0 {name=l57 lab=A0B}
C {lab_pin.sym} 1820 20 0 0 {name=l58 lab=GDUM}
C {lab_pin.sym} 1820 80 0 0 {name=l59 lab=HOLDMID}
C {lab_pin.sym} 1820 50 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 150 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l61 lab=B3}
C {lab_pin.sym} 1820 120 0 0 {name=l62 lab=HOLDMID}
C {lab_pin.sym} 1820 180 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -70 0 0 {name=M17 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -70 0 0 {name=l65 lab=GDUM}
C {lab_pin.sym} 2420 -100 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2420 -40 0 0 {name=l67 lab=GHOLD}
C {lab_pin.sym} 2420 -70 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 70 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 70 0 0 {name=l69 lab=GDUM}
C {lab_pin.sym} 2420 40 0 0 {name=l70 lab=GHOLD}
C {lab_pin.sym} 2420 100 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 70 0 0 {name=l72 lab=VSS}
T {inverted taps of line A} -20 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M19 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l73 lab=A1}
C {lab_pin.sym} 20 370 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l75 lab=A1B}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 540 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l77 lab=A1}
C {lab_pin.sym} 20 510 0 0 {name=l78 lab=A1B}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l80 lab=VSS}
T {W 2.5/1, as the driver's own taps} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M21 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l81 lab=A2B}
C {lab_pin.sym} 420 370 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l83 lab=A2}
C {lab_pin.sym} 420 400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 540 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 540 0 0 {name=l85 lab=A2B}
C {lab_pin.sym} 420 510 0 0 {name=l86 lab=A2}
C {lab_pin.sym} 420 570 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 540 0 0 {name=l88 lab=VSS}
T {gate edge shaping} 780 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 470 0 0 {name=R1 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 440 0 0 {name=l89 lab=INDRIVE}
C {lab_pin.sym} 800 500 0 0 {name=l90 lab=GIN}
C {lab_pin.sym} 780 470 0 0 {name=l91 lab=VSS}
T {0.69/70: 33 kohm, a time constant near\n3 ns with the switch gate and its wire. The closing and\nthe opening switch on a node then conduct\ntogether, so the channel charge that one\ntakes the other gives back} 830 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 470 0 0 {name=R2 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 440 0 0 {name=l92 lab=CALDRIVE}
C {lab_pin.sym} 1200 500 0 0 {name=l93 lab=GCAL}
C {lab_pin.sym} 1180 470 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 470 0 0 {name=R3 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 440 0 0 {name=l95 lab=OUTDRIVE}
C {lab_pin.sym} 1600 500 0 0 {name=l96 lab=GOUT}
C {lab_pin.sym} 1580 470 0 0 {name=l97 lab=VSS}
