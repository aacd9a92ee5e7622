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
C {ipin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=GC}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=EN5}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=EN5B}
C {opin.sym} -400 -30 0 0 {name=p10 lab=ALM}
T {Output alarm shunt and detector} -200 -420 0 0 0.4 0.4 {}
T {bias} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=IB}
T {2 uA sink from the output regulator} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MPN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=MPU L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 20 450 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 420 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=DET}
T {unit current of the detector, 1 uA} 40 430 0 0 0.2 0.2 {}
T {threshold} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MDT L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=VTH}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=VTH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=MTS L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 420 150 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=VTH}
C {lab_pin.sym} 420 180 0 0 {name=l24 lab=VSS}
T {diode of the kind that sets V_DREF in bias_gen, at a higher density,
so VTH tracks NOUT and sits 0.27 to 0.37 V below it over the corners and passive ends} 440 -20 0 0 0.2 0.2 {}
T {comparator} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=CT}
C {lab_pin.sym} 820 30 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 150 0 0 {name=MCA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 820 150 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l31 lab=CMP}
C {lab_pin.sym} 820 180 0 0 {name=l32 lab=CT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MCB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=VTH}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=CB}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=CT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 450 0 0 {name=MLB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l37 lab=CB}
C {lab_pin.sym} 820 450 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l40 lab=CB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=MLA L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l41 lab=CB}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 570 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l44 lab=CMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=MQ1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l45 lab=CMP}
C {lab_pin.sym} 820 750 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 820 720 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=l48 lab=ENS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MQ2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 820 900 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 870 0 0 {name=l51 lab=ENS}
C {lab_pin.sym} 820 930 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1050 0 0 {name=MQ3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1050 0 0 {name=l53 lab=ENS}
C {lab_pin.sym} 820 1050 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 820 1020 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 820 1080 0 0 {name=l56 lab=ENB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MQ4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l57 lab=ENS}
C {lab_pin.sym} 820 1200 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 1170 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 820 1230 0 0 {name=l60 lab=VSS}
T {ENB falls once OUT passes VTH, where the output cascode
has less than about 0.35 V across it} 840 130 0 0 0.2 0.2 {}
T {shunt} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MSW L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1220 0 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=NOUT}
C {lab_pin.sym} 1220 30 0 0 {name=l64 lab=SS}
T {switch on the source side, so that the shunt path
opens and closes with no swing on a large node;
W 60 balances the kick on NOUT as it closes against its drop when it opens} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 150 0 0 {name=MSH L=0.5 W=900 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l65 lab=GC}
C {lab_pin.sym} 1220 150 0 0 {name=l66 lab=NOUT}
C {lab_pin.sym} 1220 120 0 0 {name=l67 lab=SS}
C {lab_pin.sym} 1220 180 0 0 {name=l68 lab=DD}
T {copy of the output cascode on its gate, in a well of its own on NOUT, so that it takes
the legs' current at the gate voltage that the output cascode needs, and the gate
does not move when the load opens or returns} 1240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 300 0 0 {name=DWS model=model__parasitic__diode_pd2nw area=1.9e15 perim=2.0e8 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l69 lab=NOUT}
C {lab_pin.sym} 1200 330 0 0 {name=l70 lab=VSS}
T {n-well of MSH to substrate, 74 x 26 um, as the output cascode's} 1220 350 0 0 0.2 0.2 {}
T {detector} 1600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MDS L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l71 lab=DD}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l73 lab=DD}
C {lab_pin.sym} 1620 30 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 150 0 0 {name=MDM L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l75 lab=DD}
C {lab_pin.sym} 1620 150 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1620 120 0 0 {name=l77 lab=DET}
C {lab_pin.sym} 1620 180 0 0 {name=l78 lab=VSS}
T {half the shunt current against 1 uA, so it trips at 2 uA} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CDET model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l79 lab=DET}
C {lab_pin.sym} 1600 330 0 0 {name=l80 lab=VSS}
T {about 1 pF, so DET falls at once but rises at about 1 V/us,
and ALM falls 1 to 3 us after the load returns} 1620 280 0 0 0.2 0.2 {}
T {output to VDDL} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MI1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l81 lab=DET}
C {lab_pin.sym} 2020 0 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2020 -30 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l84 lab=ALM5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 150 0 0 {name=MI2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l85 lab=DET}
C {lab_pin.sym} 2020 150 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l87 lab=ALM5}
C {lab_pin.sym} 2020 180 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=MI3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l89 lab=ALM5}
C {lab_pin.sym} 2020 300 0 0 {name=l90 lab=VDDL}
C {lab_pin.sym} 2020 270 0 0 {name=l91 lab=VDDL}
C {lab_pin.sym} 2020 330 0 0 {name=l92 lab=ALMB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 450 0 0 {name=MI4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 450 0 0 {name=l93 lab=ALM5}
C {lab_pin.sym} 2020 450 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2020 420 0 0 {name=l95 lab=ALMB}
C {lab_pin.sym} 2020 480 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=MI5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l97 lab=ALMB}
C {lab_pin.sym} 2020 600 0 0 {name=l98 lab=VDDL}
C {lab_pin.sym} 2020 570 0 0 {name=l99 lab=VDDL}
C {lab_pin.sym} 2020 630 0 0 {name=l100 lab=ALM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 750 0 0 {name=MI6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l101 lab=ALMB}
C {lab_pin.sym} 2020 750 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l103 lab=ALM}
C {lab_pin.sym} 2020 780 0 0 {name=l104 lab=VSS}
T {VDDL inverters of 5 V devices take the VDD swing at their gates} 2040 280 0 0 0.2 0.2 {}
T {power-down} 2400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l105 lab=EN5}
C {lab_pin.sym} 2420 0 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l108 lab=CMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 150 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l109 lab=EN5B}
C {lab_pin.sym} 2420 150 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2420 120 0 0 {name=l111 lab=ENS}
C {lab_pin.sym} 2420 180 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 300 0 0 {name=MEN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l113 lab=EN5}
C {lab_pin.sym} 2420 300 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2420 270 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2420 330 0 0 {name=l116 lab=DET}
T {keep the shunt path open and ALM low while the bias is off} 2440 -20 0 0 0.2 0.2 {}
