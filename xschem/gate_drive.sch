v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate driver taps} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -210 0 0 {name=p4 lab=T0B}
C {opin.sym} -400 -180 0 0 {name=p5 lab=T1}
C {opin.sym} -400 -150 0 0 {name=p6 lab=T2B}
C {opin.sym} -400 -120 0 0 {name=p9 lab=T3}
T {input tap} -20 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -70 0 0 {name=M1 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -70 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=T0B}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=VDD}
T {W 2.5/1: threshold near VDD/2,\nso RC rise and fall match} 50 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 70 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 70 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 40 0 0 {name=l6 lab=T0B}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=VSS}
T {first delay} 600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=T0B}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=R1}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
T {0.69/40: 19 kohm, with 0.13 pF\nt1 - t0 of 2.8 ns for the hold lead} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l12 lab=R1}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=VSS}
T {8 x 8 um: 0.13 pF. RC taps vary\nless over corners than gate delays} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -70 0 0 {name=M3 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -70 0 0 {name=l14 lab=R1}
C {lab_pin.sym} 1020 -100 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 -40 0 0 {name=l16 lab=T1}
C {lab_pin.sym} 1020 -70 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 70 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l18 lab=R1}
C {lab_pin.sym} 1020 40 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1020 70 0 0 {name=l21 lab=VSS}
T {second delay} 1600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l30 lab=T1}
C {lab_pin.sym} 1600 30 0 0 {name=l31 lab=R2}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=VSS}
T {0.69/18: 8.6 kohm. t2 - t1 sets the\nmake-before-break overlap, shortened\nbecause the decode's edge shaping\ndelays an opening switch more than a\nclosing one} 1630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=R2}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -70 0 0 {name=M7 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 -70 0 0 {name=l35 lab=R2}
C {lab_pin.sym} 2020 -100 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 2020 -40 0 0 {name=l37 lab=T2B}
C {lab_pin.sym} 2020 -70 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 70 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 70 0 0 {name=l39 lab=R2}
C {lab_pin.sym} 2020 40 0 0 {name=l40 lab=T2B}
C {lab_pin.sym} 2020 100 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 70 0 0 {name=l42 lab=VSS}
T {third delay} 2600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R3 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l51 lab=T2B}
C {lab_pin.sym} 2600 30 0 0 {name=l52 lab=R3}
C {lab_pin.sym} 2580 0 0 0 {name=l53 lab=VSS}
T {0.69/110: 52 kohm, t3 - t2 for the\nhold lag, which must also cover the\nslow S_cal edge} 2630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l54 lab=R3}
C {lab_pin.sym} 2800 30 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -70 0 0 {name=M11 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -70 0 0 {name=l56 lab=R3}
C {lab_pin.sym} 3020 -100 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 3020 -40 0 0 {name=l58 lab=T3}
C {lab_pin.sym} 3020 -70 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 70 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 70 0 0 {name=l60 lab=R3}
C {lab_pin.sym} 3020 40 0 0 {name=l61 lab=T3}
C {lab_pin.sym} 3020 100 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 3020 70 0 0 {name=l63 lab=VSS}
