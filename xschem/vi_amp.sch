v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VIN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=SENSE}
C {opin.sym} -300 160 0 0 {name=p5 lab=G}
C {ipin.sym} -300 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -300 240 0 0 {name=p7 lab=RNG}
C {ipin.sym} -300 280 0 0 {name=p8 lab=RNGB}
C {ipin.sym} -300 320 0 0 {name=p9 lab=EN5}
C {ipin.sym} -300 360 0 0 {name=p10 lab=EN5B}
T {bias} -20 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 120 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 140 90 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 140 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 120 0 1 {name=l4 lab=VSS}
T {takes the 5 uA unit current} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 120 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 120 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 480 90 0 1 {name=l6 lab=PB}
C {lab_pin.sym} 480 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 480 120 0 1 {name=l8 lab=VSS}
T {copies it to the PMOS side} 520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 120 0 0 {name=MB3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 820 150 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 820 90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 120 0 1 {name=l12 lab=VDD}
T {PMOS reference, 5 uA} 860 160 0 0 0.2 0.2 {}
T {input stage} -20 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 340 0 0 {name=MT L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 340 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 140 370 0 1 {name=l14 lab=NT}
C {lab_pin.sym} 140 310 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 140 340 0 1 {name=l16 lab=VDD}
T {10 uA tail} 180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 340 0 0 {name=RS1 W=0.69 L=318 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 310 0 1 {name=l17 lab=NT}
C {lab_pin.sym} 460 370 0 1 {name=l18 lab=NS1}
C {lab_pin.sym} 440 340 0 0 {name=l19 lab=VSS}
T {degeneration sets gm1 near 1/R} 520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 340 0 0 {name=RS2 W=0.69 L=318 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 310 0 1 {name=l20 lab=NT}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=NS2}
C {lab_pin.sym} 780 340 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 340 0 0 {name=M1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 340 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 1160 370 0 1 {name=l24 lab=N1}
C {lab_pin.sym} 1160 310 0 1 {name=l25 lab=NS1}
C {lab_pin.sym} 1160 340 0 1 {name=l26 lab=NS1}
T {PMOS pair, inputs 0 to 1 V} 1200 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 340 0 0 {name=M2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 340 0 0 {name=l27 lab=SENSE}
C {lab_pin.sym} 1500 370 0 1 {name=l28 lab=O1}
C {lab_pin.sym} 1500 310 0 1 {name=l29 lab=NS2}
C {lab_pin.sym} 1500 340 0 1 {name=l30 lab=NS2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 340 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 340 0 0 {name=l31 lab=N1}
C {lab_pin.sym} 1840 310 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 1840 370 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1840 340 0 1 {name=l34 lab=VSS}
T {mirror load} 1880 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 560 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 560 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 140 530 0 1 {name=l36 lab=O1}
C {lab_pin.sym} 140 590 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 140 560 0 1 {name=l38 lab=VSS}
T {output stage and compensation} -20 670 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 780 0 0 {name=M6 L=2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 780 0 0 {name=l39 lab=O1}
C {lab_pin.sym} 140 750 0 1 {name=l40 lab=G}
C {lab_pin.sym} 140 810 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 140 780 0 1 {name=l42 lab=VSS}
T {8x load for zero offset, 40 uA} 180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 780 0 0 {name=M7 L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 780 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 480 810 0 1 {name=l44 lab=G}
C {lab_pin.sym} 480 750 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 480 780 0 1 {name=l46 lab=VDD}
T {40 uA pull-up, reaches VDD - 0.2 V} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=RZ W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 1 {name=l47 lab=G}
C {lab_pin.sym} 800 810 0 1 {name=l48 lab=NZ}
C {lab_pin.sym} 780 780 0 0 {name=l49 lab=VSS}
T {nulling resistor, about 5 kohm} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 780 0 0 {name=CC1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 750 0 1 {name=l50 lab=NZ}
C {lab_pin.sym} 1140 810 0 1 {name=l51 lab=O1}
T {1.5 pF Miller cap} 1200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 780 0 0 {name=CC2 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l52 lab=NZ}
C {lab_pin.sym} 1480 810 0 1 {name=l53 lab=NC2}
T {10 pF more at RNG = 0, where Rset is ten times larger} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 780 0 0 {name=MSW L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 780 0 0 {name=l54 lab=RNGB}
C {lab_pin.sym} 1840 750 0 1 {name=l55 lab=NC2}
C {lab_pin.sym} 1840 810 0 1 {name=l56 lab=O1}
C {lab_pin.sym} 1840 780 0 1 {name=l57 lab=VSS}
T {range switch, O1 sits near 0.9 V} 1880 820 0 0 0.2 0.2 {}
T {power-down} -20 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1040 0 0 {name=MEG L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1040 0 0 {name=l58 lab=EN5}
C {lab_pin.sym} 140 1010 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 140 1070 0 0 {name=l60 lab=G}
C {lab_pin.sym} 140 1040 0 0 {name=l61 lab=VDD}
T {holds G at VDD, so no leg conducts;
minimum size, as nothing fights it once O1 is low} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1040 0 0 {name=MEO L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l62 lab=EN5B}
C {lab_pin.sym} 480 1010 0 0 {name=l63 lab=O1}
C {lab_pin.sym} 480 1070 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 480 1040 0 0 {name=l65 lab=VSS}
T {holds the second stage off, so M6
never fights MEG; minimum size on
the high-impedance O1} 500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1040 0 0 {name=MSH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1040 0 0 {name=l66 lab=RNGB}
C {lab_pin.sym} 820 1010 0 0 {name=l67 lab=NZ}
C {lab_pin.sym} 820 1070 0 0 {name=l68 lab=NC2}
C {lab_pin.sym} 820 1040 0 0 {name=l69 lab=VDD}
T {shorts CC2 at RNG = 1, so its plate NC2 never floats.
G falls from VDD at every wake-up, and a floating NC2 was
kicked below VSS and loaded O1 through MSW for over 100 us} 840 1020 0 0 0.2 0.2 {}
