v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=H}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=TRACK}
C {ipin.sym} -400 20 0 0 {name=p4 lab=FASTB}
C {ipin.sym} -400 60 0 0 {name=p5 lab=GH}
C {ipin.sym} -400 100 0 0 {name=p6 lab=TRK}
T {slow-mode hold capacitor} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CX model=cap_mim_m3_1 W=133 L=133 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1001 lab=X}
C {lab_pin.sym} 0 30 0 0 {name=l1002 lab=VSS}
T {133 x 133 um: 35 pF, loop 15 times slower than on CH alone at RANGE = 0} 20 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MXH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1003 lab=FASTB}
C {lab_pin.sym} 320 0 0 0 {name=l1004 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l1005 lab=X}
C {lab_pin.sym} 320 30 0 0 {name=l1006 lab=H}
T {W/L 0.42/0.5: closed in the slow mode, smallest charge at the mode change} 340 -20 0 0 0.2 0.2 {}
T {copy of the hold voltage while TRACK is high} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MXG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l1007 lab=GH}
C {lab_pin.sym} 320 400 0 0 {name=l1008 lab=VSS}
C {lab_pin.sym} 320 370 0 0 {name=l1009 lab=X}
C {lab_pin.sym} 320 430 0 0 {name=l1010 lab=M}
T {W/L 1/0.5: with MXF, X follows TRK within 0.2 us. At W = 2 its junction on X
leaks 5 pA more at 125 C} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MXF L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l1011 lab=TRACK}
C {lab_pin.sym} 620 400 0 0 {name=l1012 lab=VSS}
C {lab_pin.sym} 620 370 0 0 {name=l1013 lab=M}
C {lab_pin.sym} 620 430 0 0 {name=l1014 lab=TRK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=MXP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l1015 lab=GH}
C {lab_pin.sym} 920 370 0 0 {name=l1016 lab=TRK}
C {lab_pin.sym} 920 400 0 0 {name=l1017 lab=TRK}
C {lab_pin.sym} 920 430 0 0 {name=l1018 lab=M}
T {W/L 0.42/0.5, n-well on TRK: holds M at TRK while GH is low, so the open MXG
sees only the trim spread. Weakly on at the hold voltage, which is enough against pA} 940 380 0 0 0.2 0.2 {}
