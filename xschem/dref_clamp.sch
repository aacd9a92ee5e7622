v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=G}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDREF}
T {gate filter} -20 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=RF W=0.69 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 90 0 1 {name=l1 lab=G}
C {lab_pin.sym} 120 150 0 1 {name=l2 lab=GF}
C {lab_pin.sym} 100 120 0 0 {name=l3 lab=VSS}
T {about 230 kohm at tt} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=CF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 460 150 0 1 {name=l5 lab=GF}
T {3.2 pF to VDD: tau about 0.7 us, so the slot-change
step of G stays out of VDREF} 520 160 0 0 0.2 0.2 {}
T {clamp} -20 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 380 0 0 {name=MCL L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 380 0 0 {name=l6 lab=GF}
C {lab_pin.sym} 140 380 0 1 {name=l7 lab=VDREF}
C {lab_pin.sym} 140 350 0 1 {name=l8 lab=VDREF}
C {lab_pin.sym} 140 410 0 1 {name=l9 lab=VSS}
T {W/L 60/1, weak inversion up to a few uA: pulls VDREF down to about
one threshold above G, so at high leg current every leg keeps
VDSsat + 0.1 V with its switch. At lower current the divider of
bias_gen sets VDREF and MCL is off. Own n-well on VDREF, so its
threshold has no body effect and stays below that of the legs} 180 420 0 0 0.2 0.2 {}
T {well junction} 800 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/diode.sym} 800 380 0 0 {name=DW model=model__parasitic__diode_pd2nw area=2.7e14 perim=6.6e7 spiceprefix=X}
C {lab_pin.sym} 800 350 0 0 {name=l10 lab=VDREF}
C {lab_pin.sym} 800 410 0 0 {name=l11 lab=VSS}
T {n-well of MCL to substrate, 18 x 15 um} 820 430 0 0 0.2 0.2 {}
