v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -920 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=STDS}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=STDD}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=CALH}
C {ipin.sym} -1200 -760 0 0 {name=p6 lab=VTREF}
C {ipin.sym} -1200 -720 0 0 {name=p7 lab=VDREF}
C {iopin.sym} -1200 -680 0 0 {name=p8 lab=IB}
C {ipin.sym} -1200 -640 0 0 {name=p9 lab=PRE}
C {ipin.sym} -1200 -600 0 0 {name=p10 lab=GH0}
C {ipin.sym} -1200 -560 0 0 {name=p11 lab=GH1}
C {ipin.sym} -1200 -520 0 0 {name=p12 lab=GH2}
C {ipin.sym} -1200 -480 0 0 {name=p13 lab=GH3}
C {ipin.sym} -1200 -440 0 0 {name=p14 lab=GH4}
C {ipin.sym} -1200 -400 0 0 {name=p15 lab=GH5}
C {ipin.sym} -1200 -360 0 0 {name=p16 lab=GH6}
C {ipin.sym} -1200 -320 0 0 {name=p17 lab=GH7}
C {ipin.sym} -1200 -280 0 0 {name=p18 lab=GH8}
C {ipin.sym} -1200 -240 0 0 {name=p19 lab=GH9}
C {ipin.sym} -1200 -200 0 0 {name=p20 lab=GH10}
C {ipin.sym} -1200 -160 0 0 {name=p21 lab=GH11}
T {bias} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB L=5.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {W/L 1/5.5: bias diode of MFS and MBP, 1.5 to 1.9 V} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MFS L=5.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=VCP}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MF L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=VDREF}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l12 lab=VCP}
T {follower sets the standard cascode gate} 40 380 0 0 0.2 0.2 {}
T {standard cascode} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MCS L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=STDD}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=NDIO}
T {W/L 400/1: drain of the standard leg near VDREF. Its VSG grows less
with the leg current than at W 80, where the standard leg fell out of
saturation at 120 % of full scale, slow and cold} 440 -20 0 0 0.2 0.2 {}
T {trim replica} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MTR L=3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=VTF}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=STDS}
C {lab_pin.sym} 420 330 0 0 {name=l20 lab=SR}
T {same as leg_trim} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RTR W=0.69 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l21 lab=SR}
C {lab_pin.sym} 400 530 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 380 500 0 0 {name=l23 lab=VSS}
T {CALH sink, cascoded 1:1} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN3 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=IBC}
C {lab_pin.sym} 820 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l26 lab=NDIO}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=N1}
T {W/L 80/1: sink holds its current down to CALH = N1 + 0.15 V} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MN1 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=NDIO}
C {lab_pin.sym} 820 200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=DG1}
T {W/L 160/2: VDSsat 0.17 V at 200 uA} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MN4 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=NG4}
C {lab_pin.sym} 1120 0 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l34 lab=CALH}
C {lab_pin.sym} 1120 30 0 0 {name=l35 lab=N2}
T {gate from the boost amplifier} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=MN2 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l36 lab=NDIO}
C {lab_pin.sym} 1120 200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1120 170 0 0 {name=l38 lab=N2}
C {lab_pin.sym} 1120 230 0 0 {name=l39 lab=DG2}
T {boost amplifier} 1500 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MBP L=5.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=IB}
C {lab_pin.sym} 1520 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MPD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 1520 200 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1520 170 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MPT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 1520 400 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 370 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 430 0 0 {name=l51 lab=TAIL}
T {5 uA tail} 1540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MA1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=N1}
C {lab_pin.sym} 1820 0 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 1820 30 0 0 {name=l55 lab=AD}
T {W/L 16/4: body at VDD keeps the pair in saturation} 1840 -20 0 0 0.2 0.2 {}
T {holds N2 at N1, so the copy is 1:1 and R_CALH above 100 Mohm} 1800 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MA2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l56 lab=N2}
C {lab_pin.sym} 1820 200 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 170 0 0 {name=l58 lab=TAIL}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=NG4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=MA3 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l60 lab=AD}
C {lab_pin.sym} 2120 0 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 -30 0 0 {name=l62 lab=AD}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=VSS}
T {W/L 1/10: diode near the output level, low systematic offset} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MA4 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l64 lab=AD}
C {lab_pin.sym} 2120 200 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 170 0 0 {name=l66 lab=NG4}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=VSS}
T {hold line NOR} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPN00 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=GH0}
C {lab_pin.sym} 20 800 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 770 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=A01}
T {series W 8} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MPN01 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=GH1}
C {lab_pin.sym} 20 900 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 20 870 0 0 {name=l74 lab=A01}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=A02}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MPN02 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l76 lab=GH2}
C {lab_pin.sym} 20 1000 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 20 970 0 0 {name=l78 lab=A02}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=A03}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MPN03 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l80 lab=GH3}
C {lab_pin.sym} 20 1100 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l82 lab=A03}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=PARK0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 800 0 0 {name=MNN00 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 800 0 0 {name=l84 lab=GH0}
C {lab_pin.sym} 140 800 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 140 770 0 0 {name=l86 lab=PARK0}
C {lab_pin.sym} 140 830 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 900 0 0 {name=MNN01 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 900 0 0 {name=l88 lab=GH1}
C {lab_pin.sym} 140 900 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 140 870 0 0 {name=l90 lab=PARK0}
C {lab_pin.sym} 140 930 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1000 0 0 {name=MNN02 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1000 0 0 {name=l92 lab=GH2}
C {lab_pin.sym} 140 1000 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 140 970 0 0 {name=l94 lab=PARK0}
C {lab_pin.sym} 140 1030 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1100 0 0 {name=MNN03 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1100 0 0 {name=l96 lab=GH3}
C {lab_pin.sym} 140 1100 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 140 1070 0 0 {name=l98 lab=PARK0}
C {lab_pin.sym} 140 1130 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MPN10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l100 lab=GH4}
C {lab_pin.sym} 320 800 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 320 770 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l103 lab=A11}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 900 0 0 {name=MPN11 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l104 lab=GH5}
C {lab_pin.sym} 320 900 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 320 870 0 0 {name=l106 lab=A11}
C {lab_pin.sym} 320 930 0 0 {name=l107 lab=A12}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=MPN12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l108 lab=GH6}
C {lab_pin.sym} 320 1000 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 320 970 0 0 {name=l110 lab=A12}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=A13}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1100 0 0 {name=MPN13 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l112 lab=GH7}
C {lab_pin.sym} 320 1100 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 320 1070 0 0 {name=l114 lab=A13}
C {lab_pin.sym} 320 1130 0 0 {name=l115 lab=PARK1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 800 0 0 {name=MNN10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l116 lab=GH4}
C {lab_pin.sym} 440 800 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 440 770 0 0 {name=l118 lab=PARK1}
C {lab_pin.sym} 440 830 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 900 0 0 {name=MNN11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l120 lab=GH5}
C {lab_pin.sym} 440 900 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 440 870 0 0 {name=l122 lab=PARK1}
C {lab_pin.sym} 440 930 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1000 0 0 {name=MNN12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l124 lab=GH6}
C {lab_pin.sym} 440 1000 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 440 970 0 0 {name=l126 lab=PARK1}
C {lab_pin.sym} 440 1030 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1100 0 0 {name=MNN13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 1100 0 0 {name=l128 lab=GH7}
C {lab_pin.sym} 440 1100 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 440 1070 0 0 {name=l130 lab=PARK1}
C {lab_pin.sym} 440 1130 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPN20 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l132 lab=GH8}
C {lab_pin.sym} 620 800 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 620 770 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=A21}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=MPN21 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l136 lab=GH9}
C {lab_pin.sym} 620 900 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 620 870 0 0 {name=l138 lab=A21}
C {lab_pin.sym} 620 930 0 0 {name=l139 lab=A22}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MPN22 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l140 lab=GH10}
C {lab_pin.sym} 620 1000 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 620 970 0 0 {name=l142 lab=A22}
C {lab_pin.sym} 620 1030 0 0 {name=l143 lab=A23}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1100 0 0 {name=MPN23 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l144 lab=GH11}
C {lab_pin.sym} 620 1100 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 620 1070 0 0 {name=l146 lab=A23}
C {lab_pin.sym} 620 1130 0 0 {name=l147 lab=PARK2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 800 0 0 {name=MNN20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 800 0 0 {name=l148 lab=GH8}
C {lab_pin.sym} 740 800 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 740 770 0 0 {name=l150 lab=PARK2}
C {lab_pin.sym} 740 830 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 900 0 0 {name=MNN21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l152 lab=GH9}
C {lab_pin.sym} 740 900 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 740 870 0 0 {name=l154 lab=PARK2}
C {lab_pin.sym} 740 930 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1000 0 0 {name=MNN22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l156 lab=GH10}
C {lab_pin.sym} 740 1000 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 740 970 0 0 {name=l158 lab=PARK2}
C {lab_pin.sym} 740 1030 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1100 0 0 {name=MNN23 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l160 lab=GH11}
C {lab_pin.sym} 740 1100 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 740 1070 0 0 {name=l162 lab=PARK2}
C {lab_pin.sym} 740 1130 0 0 {name=l163 lab=VSS}
T {park switch} 1000 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MP0 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l164 lab=PARK0}
C {lab_pin.sym} 1020 800 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1020 770 0 0 {name=l166 lab=CALH}
C {lab_pin.sym} 1020 830 0 0 {name=l167 lab=P1}
T {W 6, three in series: closed only while no hold line is high} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 900 0 0 {name=MP1 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l168 lab=PARK1}
C {lab_pin.sym} 1020 900 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1020 870 0 0 {name=l170 lab=P1}
C {lab_pin.sym} 1020 930 0 0 {name=l171 lab=P2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MP2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l172 lab=PARK2}
C {lab_pin.sym} 1020 1000 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1020 970 0 0 {name=l174 lab=P2}
C {lab_pin.sym} 1020 1030 0 0 {name=l175 lab=VTREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 800 0 0 {name=MPR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l176 lab=PRE}
C {lab_pin.sym} 1320 800 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1320 770 0 0 {name=l178 lab=CALH}
C {lab_pin.sym} 1320 830 0 0 {name=l179 lab=VTREF}
T {closed while PRE is high} 1340 780 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -120 0 0 {name=p22 lab=RNG}
C {ipin.sym} -1200 -40 0 0 {name=p24 lab=FAST}
C {iopin.sym} -1200 -80 0 0 {name=p23 lab=TRK}
C {ipin.sym} -1200 0 0 0 {name=p25 lab=EN5}
C {iopin.sym} -1200 40 0 0 {name=p26 lab=TRKG}
T {degeneration of the NMOS pair, shorted in part at RANGE = 1} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=RDH1 W=2 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 420 0 0 {name=l1001 lab=DG1}
C {lab_pin.sym} 800 480 0 0 {name=l1002 lab=DL1}
C {lab_pin.sym} 780 450 0 0 {name=l1003 lab=VSS}
T {20 kohm: 0.40 V at 20 uA} 820 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RDL1 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l1004 lab=DL1}
C {lab_pin.sym} 800 630 0 0 {name=l1005 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l1006 lab=VSS}
T {600 ohm with its switch: 0.12 V at 200 uA, MN1 keeps 0.29 V at ff_hot} 820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 450 0 0 {name=MDS1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 930 450 0 0 {name=l1007 lab=RNG}
C {lab_pin.sym} 970 450 0 0 {name=l1008 lab=VSS}
C {lab_pin.sym} 970 420 0 0 {name=l1009 lab=DG1}
C {lab_pin.sym} 970 480 0 0 {name=l1010 lab=DL1}
T {W/L 20/0.5: about 60 ohm in series with RDL} 990 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=RDH2 W=2 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 420 0 0 {name=l1011 lab=DG2}
C {lab_pin.sym} 1100 480 0 0 {name=l1012 lab=DL2}
C {lab_pin.sym} 1080 450 0 0 {name=l1013 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 600 0 0 {name=RDL2 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 570 0 0 {name=l1014 lab=DL2}
C {lab_pin.sym} 1100 630 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l1016 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 450 0 0 {name=MDS2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1230 450 0 0 {name=l1017 lab=RNG}
C {lab_pin.sym} 1270 450 0 0 {name=l1018 lab=VSS}
C {lab_pin.sym} 1270 420 0 0 {name=l1019 lab=DG2}
C {lab_pin.sym} 1270 480 0 0 {name=l1020 lab=DL2}
T {hold-voltage copy for the slow-mode capacitors} 2400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MBT L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l1021 lab=PB}
C {lab_pin.sym} 2420 0 0 0 {name=l1022 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l1023 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l1024 lab=BT}
T {W/L 32/2: 40 uA tail, X slews 0.8 V/us} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 200 0 0 {name=MB1 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l1025 lab=CALH}
C {lab_pin.sym} 2420 200 0 0 {name=l1026 lab=BT}
C {lab_pin.sym} 2420 170 0 0 {name=l1027 lab=BT}
C {lab_pin.sym} 2420 230 0 0 {name=l1028 lab=BD1}
T {W/L 80/4: about 1 mV rms of offset with MB3 and MB4, which follower_store takes out} 2440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 200 0 0 {name=MB2 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l1029 lab=TRKG}
T {gate on TRKG, tied to TRK directly or through the offset store} 2740 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 200 0 0 {name=l1030 lab=BT}
C {lab_pin.sym} 2720 170 0 0 {name=l1031 lab=BT}
C {lab_pin.sym} 2720 230 0 0 {name=l1032 lab=TRK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=MB3 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l1033 lab=BD1}
C {lab_pin.sym} 2420 400 0 0 {name=l1034 lab=VSS}
C {lab_pin.sym} 2420 370 0 0 {name=l1035 lab=BD1}
C {lab_pin.sym} 2420 430 0 0 {name=l1036 lab=VSS}
T {W/L 32/8: diode near the output level, low systematic offset} 2440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=MB4 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l1037 lab=BD1}
C {lab_pin.sym} 2720 400 0 0 {name=l1038 lab=VSS}
C {lab_pin.sym} 2720 370 0 0 {name=l1039 lab=TRK}
C {lab_pin.sym} 2720 430 0 0 {name=l1040 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l1041 lab=TRK}
C {lab_pin.sym} 3000 430 0 0 {name=l1042 lab=VSS}
T {2 pF: keeps the follower stable with no capacitor on TRK} 3020 430 0 0 0.2 0.2 {}
T {gate of the diode cascode MN3} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MPC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l2001 lab=PB}
C {lab_pin.sym} 20 1400 0 0 {name=l2002 lab=VDD}
C {lab_pin.sym} 20 1370 0 0 {name=l2003 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l2004 lab=IBC}
T {W/L 4/2: unit current, as MPT} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1450 0 0 {name=RC W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=l2005 lab=IBC}
C {lab_pin.sym} 300 1480 0 0 {name=l2006 lab=IBR}
C {lab_pin.sym} 280 1450 0 0 {name=l2007 lab=VSS}
T {10 kohm: trims the level by 50 mV} 320 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=MCD L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l2008 lab=IBR}
C {lab_pin.sym} 620 1500 0 0 {name=l2009 lab=VSS}
C {lab_pin.sym} 620 1470 0 0 {name=l2010 lab=IBR}
C {lab_pin.sym} 620 1530 0 0 {name=l2011 lab=IBM}
T {W/L 100/0.5: weak inversion, so IBC falls with temperature (2.0 V at ss_cold, 1.46 V at ff_hot) and N1 stays 0.42 to 0.80 V} 640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l2012 lab=IBC}
C {lab_pin.sym} 900 1530 0 0 {name=l2013 lab=VSS}
T {2 pF: filters the cascode gate} 920 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1700 0 0 {name=MCE L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1700 0 0 {name=l2201 lab=IBM}
C {lab_pin.sym} 620 1700 0 0 {name=l2202 lab=VSS}
C {lab_pin.sym} 620 1670 0 0 {name=l2203 lab=IBM}
C {lab_pin.sym} 620 1730 0 0 {name=l2204 lab=VSS}
T {W/L 16/1: sets the level of IBC} 640 1680 0 0 0.2 0.2 {}
T {quiet copy of VTREF for the trim replica} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MFR1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l2301 lab=VSS}
C {lab_pin.sym} 20 1970 0 0 {name=l2302 lab=VTREF}
C {lab_pin.sym} 20 2030 0 0 {name=l2303 lab=VF1}
C {lab_pin.sym} 20 2000 0 0 {name=l2304 lab=VTREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2000 0 0 {name=MFR2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l2305 lab=VSS}
C {lab_pin.sym} 320 1970 0 0 {name=l2306 lab=VF1}
C {lab_pin.sym} 320 2030 0 0 {name=l2307 lab=VF2}
C {lab_pin.sym} 320 2000 0 0 {name=l2308 lab=VTREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2000 0 0 {name=MFR3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l2309 lab=VSS}
C {lab_pin.sym} 620 1970 0 0 {name=l2310 lab=VF2}
C {lab_pin.sym} 620 2030 0 0 {name=l2311 lab=VF3}
C {lab_pin.sym} 620 2000 0 0 {name=l2312 lab=VTREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2000 0 0 {name=MFR4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l2313 lab=VSS}
C {lab_pin.sym} 920 1970 0 0 {name=l2314 lab=VF3}
C {lab_pin.sym} 920 2030 0 0 {name=l2315 lab=VTF}
C {lab_pin.sym} 920 2000 0 0 {name=l2316 lab=VTREF}
T {four W/L 0.42/20 in series, gate at VSS: 20 to 160 Mohm over corners, so the corner stays below 300 Hz} 0 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2000 0 0 {name=MFB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 2000 0 0 {name=l2317 lab=FAST}
C {lab_pin.sym} 1320 1970 0 0 {name=l2318 lab=VTREF}
C {lab_pin.sym} 1320 2030 0 0 {name=l2319 lab=VTF}
C {lab_pin.sym} 1320 2000 0 0 {name=l2320 lab=VSS}
T {W/L 0.42/4: VTF follows VTREF in the fast rotations through about 60 kohm, which keeps CF off the park steps} 1340 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2000 0 0 {name=CF model=cap_mim_m3_1 W=140 L=140 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l2321 lab=VTF}
C {lab_pin.sym} 1700 2030 0 0 {name=l2322 lab=VSS}
T {40 pF: its kT/C falls mostly below the band of the slow loop} 1720 1980 0 0 0.2 0.2 {}
T {power-down switch} 3400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 0 0 0 {name=MEN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=l2323 lab=EN5}
C {lab_pin.sym} 3420 -30 0 0 {name=l2324 lab=RB}
C {lab_pin.sym} 3420 30 0 0 {name=l2325 lab=VSS}
C {lab_pin.sym} 3420 0 0 0 {name=l2326 lab=VSS}
T {as in leg_trim, so the standard's I_TRIM
still matches the legs'; opens M_TR in
power-down, where VTF may still hold charge} 3440 -20 0 0 0.2 0.2 {}
