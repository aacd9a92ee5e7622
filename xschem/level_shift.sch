v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter VDDL to VDD} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -150 0 0 {name=p6 lab=OUTB}
T {pull-down pair} -20 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 70 0 0 {name=l2 lab=OUTB}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {W/L 4/0.5: overpowers the latch\nPMOS with 1.62 V of gate drive} 50 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 420 70 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {gate on VDDL, source on IN: on\nwhile IN is low, so no input inverter} 450 80 0 0 0.2 0.2 {}
T {cross-coupled load} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 20 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=OUTB}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=VDD}
T {W/L 0.42/1: weak, so the buffer can sink\nthe contention current at ss cold} 50 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -60 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=OUTB}
C {lab_pin.sym} 420 -90 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 420 -60 0 0 {name=l16 lab=VDD}
T {same as its twin} 450 -80 0 0 0.2 0.2 {}
