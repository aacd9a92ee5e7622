v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BOT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RNG}
T {set resistor} -20 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=R1 W=1.41 L=20.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 90 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 120 150 0 1 {name=l2 lab=MID}
C {lab_pin.sym} 100 120 0 0 {name=l3 lab=VSS}
T {5 kohm with the switch} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 120 0 0 {name=R2 W=1.41 L=194 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 90 0 1 {name=l4 lab=MID}
C {lab_pin.sym} 460 150 0 1 {name=l5 lab=BOT}
C {lab_pin.sym} 440 120 0 0 {name=l6 lab=VSS}
T {45 kohm, bypassed at RNG = 1} 520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 120 0 0 {name=MSW L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l7 lab=RNG}
C {lab_pin.sym} 820 90 0 1 {name=l8 lab=MID}
C {lab_pin.sym} 820 150 0 1 {name=l9 lab=BOT}
C {lab_pin.sym} 820 120 0 1 {name=l10 lab=VSS}
T {about 50 ohm on, counted in the 5 kohm} 860 160 0 0 0.2 0.2 {}
