v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=S}
C {ipin.sym} -200 0 0 0 {name=p2 lab=H}
C {iopin.sym} -200 100 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 200 0 0 {name=p4 lab=RNG}
C {ipin.sym} -200 300 0 0 {name=p5 lab=EN5}
T {trim transconductor} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT L=3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=H}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SRC}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L 8/3 with 22k: four times the area of 4/1.5 at the same g_m, so its offset adds less to the untrimmed spread} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RT W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=SRC}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=RB}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
T {22 kohm: fast loop tau 0.3 to 0.56 us in both ranges with the switched CH2} 220 50 0 0 0.2 0.2 {}
T {hold capacitor} 360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CH model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=H}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=VSS}
T {35 x 35 um: 2.45 pF, alone at RANGE = 0, where k_leg is half} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l101 lab=H}
C {lab_pin.sym} 700 30 0 0 {name=l102 lab=HB}
T {30 x 30 um: 1.8 pF more at RANGE = 1} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MCH L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l103 lab=RNG}
C {lab_pin.sym} 1020 -30 0 0 {name=l104 lab=HB}
C {lab_pin.sym} 1020 30 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l106 lab=VSS}
T {W/L 1/4 in the bottom plate, so no junction or channel faces H. At RANGE = 0 the precharge lifts HB
near V_TREF and MCH's leakage then drains H through CH2: 8 pA at ff, 125 C, where W/L 2/0.5 leaked 0.5 nA.
16 kohm on at RANGE = 1 keeps the CH2 corner ten times above the fast loop} 1040 -20 0 0 0.2 0.2 {}
T {power-down switch} 1360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MEN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l107 lab=EN5}
C {lab_pin.sym} 1420 -30 0 0 {name=l108 lab=RB}
C {lab_pin.sym} 1420 30 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l110 lab=VSS}
T {W/L 8/0.5 at the foot of RT, where nothing of it faces H: its on-resistance
moves the trim reach and tau by under 1 %. Open in power-down, so a charged
hold node draws no trim current} 1440 -20 0 0 0.2 0.2 {}
