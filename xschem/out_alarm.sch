v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=NOUT}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=GC}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=EN5}
C {opin.sym} -400 -90 0 0 {name=p8 lab=ALM}
T {Output alarm shunt and detector} -200 -400 0 0 0.4 0.4 {}
T {bias} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=IB}
T {2 uA from the output regulator} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MPF L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=GF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPU L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l12 lab=DET}
T {unit current of the detector, 1 uA} 40 280 0 0 0.2 0.2 {}
T {gate shift} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=GC}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=GF}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=GF}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=VSS}
T {follower in its own well, so GF sits a threshold above GC and MSH stays
0.45 V below its own threshold in compliance at ff, 125 C and 120 %} 440 -20 0 0 0.2 0.2 {}
T {shunt} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MSH L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=GF}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=NOUT}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=DS}
T {W/L 300/0.5 as the output cascode, for up to 2.9 mA once GC falls
a threshold below its working value. Body on VDD, so that no
well of its own loads NOUT} 840 -20 0 0 0.2 0.2 {}
T {detector} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MDS L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=DS}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=DS}
C {lab_pin.sym} 1220 30 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=MDM L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l25 lab=DS}
C {lab_pin.sym} 1220 150 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l27 lab=DET}
C {lab_pin.sym} 1220 180 0 0 {name=l28 lab=VSS}
T {half the shunt current against 1 uA, so it trips at 2 uA
where an open load at 5 % of the low range gives 8 uA or more} 1240 130 0 0 0.2 0.2 {}
T {output to VDDL} 1600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MI1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=DET}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l32 lab=ALM5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 150 0 0 {name=MI2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l33 lab=DET}
C {lab_pin.sym} 1620 150 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1620 120 0 0 {name=l35 lab=ALM5}
C {lab_pin.sym} 1620 180 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=MI3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l37 lab=ALM5}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=VDDL}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 1620 330 0 0 {name=l40 lab=ALMB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 450 0 0 {name=MI4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=l41 lab=ALM5}
C {lab_pin.sym} 1620 450 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1620 420 0 0 {name=l43 lab=ALMB}
C {lab_pin.sym} 1620 480 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MI5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l45 lab=ALMB}
C {lab_pin.sym} 1620 600 0 0 {name=l46 lab=VDDL}
C {lab_pin.sym} 1620 570 0 0 {name=l47 lab=VDDL}
C {lab_pin.sym} 1620 630 0 0 {name=l48 lab=ALM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 750 0 0 {name=MI6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l49 lab=ALMB}
C {lab_pin.sym} 1620 750 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l51 lab=ALM}
C {lab_pin.sym} 1620 780 0 0 {name=l52 lab=VSS}
T {VDDL inverters of 5 V devices take the VDD swing at their gates} 1640 280 0 0 0.2 0.2 {}
T {power-down} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l53 lab=EN5}
C {lab_pin.sym} 2020 0 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2020 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l56 lab=GF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 150 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l57 lab=EN5}
C {lab_pin.sym} 2020 150 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2020 120 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2020 180 0 0 {name=l60 lab=DET}
T {hold the shunt off and ALM low while the bias is off} 2040 -20 0 0 0.2 0.2 {}
