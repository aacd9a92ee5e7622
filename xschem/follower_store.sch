v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=CALH}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=TRK}
C {iopin.sym} -400 0 0 0 {name=p5 lab=TRKG}
C {ipin.sym} -400 40 0 0 {name=p6 lab=PRE}
C {ipin.sym} -400 80 0 0 {name=p7 lab=PREB}
C {ipin.sym} -400 120 0 0 {name=p8 lab=FASTB}
C {opin.sym} -400 160 0 0 {name=p9 lab=TRACK}
T {offset store} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CZ model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lczt lab=TRKG}
C {lab_pin.sym} 0 30 0 0 {name=lczb lab=Q}
T {50 x 50 um: 5 pF, top plate on the floating gate} 20 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MZA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=lMZAg lab=PRE}
C {lab_pin.sym} 320 0 0 0 {name=lMZAb lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=lMZAd lab=TRKG}
C {lab_pin.sym} 320 30 0 0 {name=lMZAs lab=TRK}
T {W/L 0.84/0.5: ties the gate to TRK while PRE is high} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MZD L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lMZDg lab=PREB}
C {lab_pin.sym} 620 0 0 0 {name=lMZDb lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=lMZDd lab=TRKG}
C {lab_pin.sym} 620 30 0 0 {name=lMZDs lab=TRKG}
T {half of MZA in antiphase: takes its channel charge} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MZB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=lMZBg lab=FASTB}
C {lab_pin.sym} 320 300 0 0 {name=lMZBb lab=VSS}
C {lab_pin.sym} 320 270 0 0 {name=lMZBd lab=TRKG}
C {lab_pin.sym} 320 330 0 0 {name=lMZBs lab=TRK}
T {ties the gate to TRK in the slow mode} 340 280 0 0 0.2 0.2 {}
T {bottom plate} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MZC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=lMZCg lab=PRE}
C {lab_pin.sym} 320 600 0 0 {name=lMZCb lab=VSS}
C {lab_pin.sym} 320 570 0 0 {name=lMZCd lab=Q}
C {lab_pin.sym} 320 630 0 0 {name=lMZCs lab=CALH}
T {on CALH while PRE is high} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MZG L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lMZGg lab=PREB}
C {lab_pin.sym} 620 600 0 0 {name=lMZGb lab=VSS}
C {lab_pin.sym} 620 570 0 0 {name=lMZGd lab=Q}
C {lab_pin.sym} 620 630 0 0 {name=lMZGs lab=TRK}
T {W/L 4/0.5: on TRK otherwise, 5 ns with CZ} 640 580 0 0 0.2 0.2 {}
T {tracking line, FAST and not PRE} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 900 0 0 {name=MTA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=lMTAg lab=PRE}
C {lab_pin.sym} 320 900 0 0 {name=lMTAb lab=VDD}
C {lab_pin.sym} 320 870 0 0 {name=lMTAs lab=VDD}
C {lab_pin.sym} 320 930 0 0 {name=lMTAd lab=TA}
T {W/L 1/2: TRACK rises about 10 ns after PRE falls, once the store has taken its sample} 340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1100 0 0 {name=MTB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=lMTBg lab=FASTB}
C {lab_pin.sym} 320 1100 0 0 {name=lMTBb lab=VDD}
C {lab_pin.sym} 320 1070 0 0 {name=lMTBs lab=TA}
C {lab_pin.sym} 320 1130 0 0 {name=lMTBd lab=TRACK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=MTC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=lMTCg lab=PRE}
C {lab_pin.sym} 620 1000 0 0 {name=lMTCb lab=VSS}
C {lab_pin.sym} 620 970 0 0 {name=lMTCd lab=TRACK}
C {lab_pin.sym} 620 1030 0 0 {name=lMTCs lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=MTD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=lMTDg lab=FASTB}
C {lab_pin.sym} 920 1000 0 0 {name=lMTDb lab=VSS}
C {lab_pin.sym} 920 970 0 0 {name=lMTDd lab=TRACK}
C {lab_pin.sym} 920 1030 0 0 {name=lMTDs lab=VSS}
