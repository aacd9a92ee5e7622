v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=RNG}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RNGB}
C {opin.sym} -300 160 0 0 {name=p5 lab=IB_VI}
C {opin.sym} -300 200 0 0 {name=p6 lab=IB_IN}
C {opin.sym} -300 240 0 0 {name=p7 lab=IB_OUT}
C {opin.sym} -300 280 0 0 {name=p8 lab=IB_CAL}
C {opin.sym} -300 320 0 0 {name=p9 lab=IB_STD}
C {opin.sym} -300 360 0 0 {name=p10 lab=VDREF}
C {opin.sym} -300 400 0 0 {name=p11 lab=VTREF}
C {ipin.sym} -300 440 0 0 {name=p12 lab=EN5}
C {ipin.sym} -300 480 0 0 {name=p13 lab=EN5B}
T {beta multiplier core} -20 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 120 0 0 {name=MP1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l1 lab=NP}
C {lab_pin.sym} 140 150 0 1 {name=l2 lab=NP}
C {lab_pin.sym} 140 90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 140 120 0 1 {name=l4 lab=VDD}
T {unit PMOS diode} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 120 0 0 {name=MP2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 120 0 0 {name=l5 lab=NP}
C {lab_pin.sym} 480 150 0 1 {name=l6 lab=NG}
C {lab_pin.sym} 480 90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 480 120 0 1 {name=l8 lab=VDD}
T {mirror of MP1} 520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 120 0 0 {name=MN1 L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 820 90 0 1 {name=l10 lab=NG}
C {lab_pin.sym} 820 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l12 lab=VSS}
T {unit NMOS diode} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 120 0 0 {name=MN2 L=6 W=240 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 1160 90 0 1 {name=l14 lab=NP}
C {lab_pin.sym} 1160 150 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 1160 120 0 1 {name=l16 lab=VSS}
T {4x unit sets the gm ratio} 1200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 120 0 0 {name=RB W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 90 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 1480 150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1460 120 0 0 {name=l19 lab=VSS}
T {12 kohm sets the 5 uA unit} 1540 160 0 0 0.2 0.2 {}
T {start-up} -20 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 340 0 0 {name=MS1a L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 340 0 0 {name=l20 lab=EN5B}
C {lab_pin.sym} 140 370 0 1 {name=l21 lab=SU1}
C {lab_pin.sym} 140 310 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 140 340 0 1 {name=l23 lab=VDD}
T {stack of six weak pull-ups, under 1 uA;
the first gate on EN5B stops it in power-down} 180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 340 0 0 {name=MS1b L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 340 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 480 370 0 1 {name=l25 lab=SU2}
C {lab_pin.sym} 480 310 0 1 {name=l26 lab=SU1}
C {lab_pin.sym} 480 340 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 340 0 0 {name=MS1c L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 340 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=SU3}
C {lab_pin.sym} 820 310 0 1 {name=l30 lab=SU2}
C {lab_pin.sym} 820 340 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 340 0 0 {name=MS1d L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 340 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1160 370 0 1 {name=l33 lab=SU4}
C {lab_pin.sym} 1160 310 0 1 {name=l34 lab=SU3}
C {lab_pin.sym} 1160 340 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 340 0 0 {name=MS1e L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 340 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1500 370 0 1 {name=l37 lab=SU5}
C {lab_pin.sym} 1500 310 0 1 {name=l38 lab=SU4}
C {lab_pin.sym} 1500 340 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 340 0 0 {name=MS1f L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 340 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1840 370 0 1 {name=l41 lab=SU}
C {lab_pin.sym} 1840 310 0 1 {name=l42 lab=SU5}
C {lab_pin.sym} 1840 340 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 560 0 0 {name=MS2 L=6 W=240 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 560 0 0 {name=l44 lab=NG}
C {lab_pin.sym} 140 530 0 1 {name=l45 lab=SU}
C {lab_pin.sym} 140 590 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 140 560 0 1 {name=l47 lab=VSS}
T {pulls SU low once the core runs} 180 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 560 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 560 0 0 {name=l48 lab=SU}
C {lab_pin.sym} 480 530 0 1 {name=l49 lab=NP}
C {lab_pin.sym} 480 590 0 1 {name=l50 lab=NG}
C {lab_pin.sym} 480 560 0 1 {name=l51 lab=VSS}
T {kicks the core from zero current} 520 600 0 0 0.2 0.2 {}
T {drain reference and cascode bias} -20 670 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 780 0 0 {name=MD L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 780 0 0 {name=l52 lab=NA}
C {lab_pin.sym} 140 810 0 1 {name=l53 lab=NA}
C {lab_pin.sym} 140 750 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 140 780 0 1 {name=l55 lab=VDD}
T {Vsg about 1.2 V, nearly flat at PTAT current} 180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 780 0 0 {name=RD1 W=0.69 L=678 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 750 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 460 810 0 1 {name=l57 lab=VDREF}
C {lab_pin.sym} 440 780 0 0 {name=l58 lab=VSS}
T {tap at 0.77 Vsg: VDD - 0.87 V at ff_hot, where the legs need most} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=RD2 W=0.69 L=202 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 1 {name=l59 lab=VDREF}
C {lab_pin.sym} 800 810 0 1 {name=l60 lab=NA}
C {lab_pin.sym} 780 780 0 0 {name=l61 lab=VSS}
T {divider, about 3 uA} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 780 0 0 {name=RD3 W=0.69 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 750 0 1 {name=l62 lab=NA}
C {lab_pin.sym} 1140 810 0 1 {name=l63 lab=NC}
C {lab_pin.sym} 1120 780 0 0 {name=l64 lab=VSS}
T {cascode gate 0.6 V below NA} 1200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 780 0 0 {name=MN3 L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 780 0 0 {name=l65 lab=NG}
C {lab_pin.sym} 1500 750 0 1 {name=l66 lab=NC}
C {lab_pin.sym} 1500 810 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1500 780 0 1 {name=l68 lab=VSS}
T {unit sink} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 780 0 0 {name=CD W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l69 lab=VDREF}
C {lab_pin.sym} 1820 810 0 1 {name=l70 lab=VSS}
T {about 2 pF, holds VDREF} 1880 820 0 0 0.2 0.2 {}
T {unit current outputs} -20 890 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1000 0 0 {name=MO0 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1000 0 0 {name=l71 lab=NP}
C {lab_pin.sym} 140 1030 0 1 {name=l72 lab=NO0}
C {lab_pin.sym} 140 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 140 1000 0 1 {name=l74 lab=VDD}
T {unit mirror} 180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1000 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1000 0 0 {name=l75 lab=NC}
C {lab_pin.sym} 480 1030 0 1 {name=l76 lab=IB_VI}
C {lab_pin.sym} 480 970 0 1 {name=l77 lab=NO0}
C {lab_pin.sym} 480 1000 0 1 {name=l78 lab=VDD}
T {cascode} 520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=MO1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l79 lab=NP}
C {lab_pin.sym} 820 1030 0 1 {name=l80 lab=NO1}
C {lab_pin.sym} 820 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 820 1000 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 1000 0 0 {name=MOC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1000 0 0 {name=l83 lab=NC}
C {lab_pin.sym} 1160 1030 0 1 {name=l84 lab=IB_IN}
C {lab_pin.sym} 1160 970 0 1 {name=l85 lab=NO1}
C {lab_pin.sym} 1160 1000 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1000 0 0 {name=MO2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1000 0 0 {name=l87 lab=NP}
C {lab_pin.sym} 1500 1030 0 1 {name=l88 lab=NO2}
C {lab_pin.sym} 1500 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1500 1000 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1000 0 0 {name=MOC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 1000 0 0 {name=l91 lab=NC}
C {lab_pin.sym} 1840 1030 0 1 {name=l92 lab=IB_OUT}
C {lab_pin.sym} 1840 970 0 1 {name=l93 lab=NO2}
C {lab_pin.sym} 1840 1000 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1220 0 0 {name=MO3 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1220 0 0 {name=l95 lab=NP}
C {lab_pin.sym} 140 1250 0 1 {name=l96 lab=NO3}
C {lab_pin.sym} 140 1190 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 140 1220 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1220 0 0 {name=MOC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1220 0 0 {name=l99 lab=NC}
C {lab_pin.sym} 480 1250 0 1 {name=l100 lab=IB_CAL}
C {lab_pin.sym} 480 1190 0 1 {name=l101 lab=NO3}
C {lab_pin.sym} 480 1220 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1220 0 0 {name=MO4 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1220 0 0 {name=l103 lab=NP}
C {lab_pin.sym} 820 1250 0 1 {name=l104 lab=NO4}
C {lab_pin.sym} 820 1190 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1220 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 1220 0 0 {name=MOC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1220 0 0 {name=l107 lab=NC}
C {lab_pin.sym} 1160 1250 0 1 {name=l108 lab=IB_STD}
C {lab_pin.sym} 1160 1190 0 1 {name=l109 lab=NO4}
C {lab_pin.sym} 1160 1220 0 1 {name=l110 lab=VDD}
T {trim reference replica} -20 1330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1440 0 0 {name=MT1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1440 0 0 {name=l111 lab=NP}
C {lab_pin.sym} 140 1470 0 1 {name=l112 lab=NT1}
C {lab_pin.sym} 140 1410 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 140 1440 0 1 {name=l114 lab=VDD}
T {first 5 uA} 180 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1440 0 0 {name=MTC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1440 0 0 {name=l115 lab=NC}
C {lab_pin.sym} 480 1470 0 1 {name=l116 lab=NX}
C {lab_pin.sym} 480 1410 0 1 {name=l117 lab=NT1}
C {lab_pin.sym} 480 1440 0 1 {name=l118 lab=VDD}
T {cascode} 520 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1440 0 0 {name=MT2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1440 0 0 {name=l119 lab=NP}
C {lab_pin.sym} 820 1470 0 1 {name=l120 lab=NT2}
C {lab_pin.sym} 820 1410 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 820 1440 0 1 {name=l122 lab=VDD}
T {second 5 uA} 860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 1440 0 0 {name=MTS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1440 0 0 {name=l123 lab=RNGB}
C {lab_pin.sym} 1160 1470 0 1 {name=l124 lab=NT3}
C {lab_pin.sym} 1160 1410 0 1 {name=l125 lab=NT2}
C {lab_pin.sym} 1160 1440 0 1 {name=l126 lab=VDD}
T {on at RNG = 1} 1200 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1440 0 0 {name=MTC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1440 0 0 {name=l127 lab=NC}
C {lab_pin.sym} 1500 1470 0 1 {name=l128 lab=NX}
C {lab_pin.sym} 1500 1410 0 1 {name=l129 lab=NT3}
C {lab_pin.sym} 1500 1440 0 1 {name=l130 lab=VDD}
T {cascode} 1540 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1440 0 0 {name=MR L=3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 1440 0 0 {name=l131 lab=VTREF}
C {lab_pin.sym} 1840 1410 0 1 {name=l132 lab=NX}
C {lab_pin.sym} 1840 1470 0 1 {name=l133 lab=NS}
C {lab_pin.sym} 1840 1440 0 1 {name=l134 lab=VSS}
T {replica of M_T} 1880 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 1660 0 0 {name=RR W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 1630 0 1 {name=l135 lab=NS}
C {lab_pin.sym} 120 1690 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 100 1660 0 0 {name=l137 lab=VSS}
T {replica of R_T, 22 kohm} 180 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1660 0 0 {name=CX W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 1630 0 1 {name=l138 lab=NX}
C {lab_pin.sym} 460 1690 0 1 {name=l139 lab=VSS}
T {dominant pole of the buffer} 520 1700 0 0 0.2 0.2 {}
T {VTREF buffer} -20 1770 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1880 0 0 {name=MF L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1880 0 0 {name=l140 lab=NX}
C {lab_pin.sym} 140 1850 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 140 1910 0 1 {name=l142 lab=VTREF}
C {lab_pin.sym} 140 1880 0 1 {name=l143 lab=VSS}
T {follower sources the park current} 180 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1880 0 0 {name=MK L=6 W=360 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1880 0 0 {name=l144 lab=NG}
C {lab_pin.sym} 480 1850 0 1 {name=l145 lab=VTREF}
C {lab_pin.sym} 480 1910 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 480 1880 0 1 {name=l147 lab=VSS}
T {six units, still 20 uA at ss_cold} 520 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1880 0 0 {name=CT W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1850 0 1 {name=l148 lab=VTREF}
C {lab_pin.sym} 800 1910 0 1 {name=l149 lab=VSS}
T {about 4 pF, holds VTREF through the park steps} 860 1920 0 0 0.2 0.2 {}
T {power-down} -20 2030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2140 0 0 {name=MEP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 2140 0 0 {name=l150 lab=EN5}
C {lab_pin.sym} 140 2110 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 140 2170 0 0 {name=l152 lab=NP}
C {lab_pin.sym} 140 2140 0 0 {name=l153 lab=VDD}
T {holds NP at VDD, so every
PMOS mirror is off} 160 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 2140 0 0 {name=MEG L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 2140 0 0 {name=l154 lab=EN5B}
C {lab_pin.sym} 480 2110 0 0 {name=l155 lab=NG}
C {lab_pin.sym} 480 2170 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 480 2140 0 0 {name=l157 lab=VSS}
T {holds NG at VSS, so every
NMOS mirror and the VDREF
divider are off} 500 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2140 0 0 {name=MES L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 2140 0 0 {name=l158 lab=EN5B}
C {lab_pin.sym} 820 2110 0 0 {name=l159 lab=SU}
C {lab_pin.sym} 820 2170 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 820 2140 0 0 {name=l161 lab=VSS}
T {keeps MS3 off against the held NG;
minimum width at L 1, so the stack
still lifts SU at start-up} 840 2120 0 0 0.2 0.2 {}
