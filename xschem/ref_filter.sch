v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {opin.sym} -300 120 0 0 {name=p4 lab=REF}
T {reference filter} -20 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=RF W=0.69 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 90 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 120 150 0 1 {name=l2 lab=REF}
C {lab_pin.sym} 100 120 0 0 {name=l3 lab=VSS}
T {about 460 kohm at tt, folded in a serpentine} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 460 150 0 1 {name=l5 lab=REF}
T {5 pF to VDD: tau about 2.3 us, so the step of NIN at a slot change
is averaged, and REF follows supply steps as NIN does} 520 160 0 0 0.2 0.2 {}
