v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 1240 -120 1240 -120 -20 {}
T {@symname} -60 1250 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.3 0.3 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD dir=inout}
L 4 140 0 120 0 {}
T {VDD} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 140 20 120 20 {}
T {VSS} 115 14 0 1 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=G dir=in}
L 4 -140 0 -120 0 {}
T {G} -115 -6 0 0 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=NIN dir=inout}
L 4 140 40 120 40 {}
T {NIN} 115 34 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=NOUT dir=inout}
L 4 140 60 120 60 {}
T {NOUT} 115 54 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=NCAL dir=inout}
L 4 140 80 120 80 {}
T {NCAL} 115 74 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=CALH dir=inout}
L 4 140 100 120 100 {}
T {CALH} 115 94 0 1 0.15 0.15 {}
B 5 137.5 117.5 142.5 122.5 {name=STDS dir=inout}
L 4 140 120 120 120 {}
T {STDS} 115 114 0 1 0.15 0.15 {}
B 5 137.5 137.5 142.5 142.5 {name=STDD dir=inout}
L 4 140 140 120 140 {}
T {STDD} 115 134 0 1 0.15 0.15 {}
B 5 137.5 157.5 142.5 162.5 {name=S0 dir=inout}
L 4 140 160 120 160 {}
T {S0} 115 154 0 1 0.15 0.15 {}
B 5 137.5 177.5 142.5 182.5 {name=S1 dir=inout}
L 4 140 180 120 180 {}
T {S1} 115 174 0 1 0.15 0.15 {}
B 5 137.5 197.5 142.5 202.5 {name=S2 dir=inout}
L 4 140 200 120 200 {}
T {S2} 115 194 0 1 0.15 0.15 {}
B 5 137.5 217.5 142.5 222.5 {name=S3 dir=inout}
L 4 140 220 120 220 {}
T {S3} 115 214 0 1 0.15 0.15 {}
B 5 137.5 237.5 142.5 242.5 {name=S4 dir=inout}
L 4 140 240 120 240 {}
T {S4} 115 234 0 1 0.15 0.15 {}
B 5 137.5 257.5 142.5 262.5 {name=S5 dir=inout}
L 4 140 260 120 260 {}
T {S5} 115 254 0 1 0.15 0.15 {}
B 5 137.5 277.5 142.5 282.5 {name=S6 dir=inout}
L 4 140 280 120 280 {}
T {S6} 115 274 0 1 0.15 0.15 {}
B 5 137.5 297.5 142.5 302.5 {name=S7 dir=inout}
L 4 140 300 120 300 {}
T {S7} 115 294 0 1 0.15 0.15 {}
B 5 137.5 317.5 142.5 322.5 {name=S8 dir=inout}
L 4 140 320 120 320 {}
T {S8} 115 314 0 1 0.15 0.15 {}
B 5 137.5 337.5 142.5 342.5 {name=S9 dir=inout}
L 4 140 340 120 340 {}
T {S9} 115 334 0 1 0.15 0.15 {}
B 5 137.5 357.5 142.5 362.5 {name=S10 dir=inout}
L 4 140 360 120 360 {}
T {S10} 115 354 0 1 0.15 0.15 {}
B 5 137.5 377.5 142.5 382.5 {name=S11 dir=inout}
L 4 140 380 120 380 {}
T {S11} 115 374 0 1 0.15 0.15 {}
B 5 137.5 397.5 142.5 402.5 {name=H0 dir=inout}
L 4 140 400 120 400 {}
T {H0} 115 394 0 1 0.15 0.15 {}
B 5 137.5 417.5 142.5 422.5 {name=H1 dir=inout}
L 4 140 420 120 420 {}
T {H1} 115 414 0 1 0.15 0.15 {}
B 5 137.5 437.5 142.5 442.5 {name=H2 dir=inout}
L 4 140 440 120 440 {}
T {H2} 115 434 0 1 0.15 0.15 {}
B 5 137.5 457.5 142.5 462.5 {name=H3 dir=inout}
L 4 140 460 120 460 {}
T {H3} 115 454 0 1 0.15 0.15 {}
B 5 137.5 477.5 142.5 482.5 {name=H4 dir=inout}
L 4 140 480 120 480 {}
T {H4} 115 474 0 1 0.15 0.15 {}
B 5 137.5 497.5 142.5 502.5 {name=H5 dir=inout}
L 4 140 500 120 500 {}
T {H5} 115 494 0 1 0.15 0.15 {}
B 5 137.5 517.5 142.5 522.5 {name=H6 dir=inout}
L 4 140 520 120 520 {}
T {H6} 115 514 0 1 0.15 0.15 {}
B 5 137.5 537.5 142.5 542.5 {name=H7 dir=inout}
L 4 140 540 120 540 {}
T {H7} 115 534 0 1 0.15 0.15 {}
B 5 137.5 557.5 142.5 562.5 {name=H8 dir=inout}
L 4 140 560 120 560 {}
T {H8} 115 554 0 1 0.15 0.15 {}
B 5 137.5 577.5 142.5 582.5 {name=H9 dir=inout}
L 4 140 580 120 580 {}
T {H9} 115 574 0 1 0.15 0.15 {}
B 5 137.5 597.5 142.5 602.5 {name=H10 dir=inout}
L 4 140 600 120 600 {}
T {H10} 115 594 0 1 0.15 0.15 {}
B 5 137.5 617.5 142.5 622.5 {name=H11 dir=inout}
L 4 140 620 120 620 {}
T {H11} 115 614 0 1 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=GIN0 dir=in}
L 4 -140 20 -120 20 {}
T {GIN0} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=GIN1 dir=in}
L 4 -140 40 -120 40 {}
T {GIN1} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=GIN2 dir=in}
L 4 -140 60 -120 60 {}
T {GIN2} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=GIN3 dir=in}
L 4 -140 80 -120 80 {}
T {GIN3} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=GIN4 dir=in}
L 4 -140 100 -120 100 {}
T {GIN4} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=GIN5 dir=in}
L 4 -140 120 -120 120 {}
T {GIN5} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=GIN6 dir=in}
L 4 -140 140 -120 140 {}
T {GIN6} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=GIN7 dir=in}
L 4 -140 160 -120 160 {}
T {GIN7} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=GIN8 dir=in}
L 4 -140 180 -120 180 {}
T {GIN8} -115 174 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=GIN9 dir=in}
L 4 -140 200 -120 200 {}
T {GIN9} -115 194 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=GIN10 dir=in}
L 4 -140 220 -120 220 {}
T {GIN10} -115 214 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=GIN11 dir=in}
L 4 -140 240 -120 240 {}
T {GIN11} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=GCAL0 dir=in}
L 4 -140 260 -120 260 {}
T {GCAL0} -115 254 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=GCAL1 dir=in}
L 4 -140 280 -120 280 {}
T {GCAL1} -115 274 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=GCAL2 dir=in}
L 4 -140 300 -120 300 {}
T {GCAL2} -115 294 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=GCAL3 dir=in}
L 4 -140 320 -120 320 {}
T {GCAL3} -115 314 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=GCAL4 dir=in}
L 4 -140 340 -120 340 {}
T {GCAL4} -115 334 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=GCAL5 dir=in}
L 4 -140 360 -120 360 {}
T {GCAL5} -115 354 0 0 0.15 0.15 {}
B 5 -142.5 377.5 -137.5 382.5 {name=GCAL6 dir=in}
L 4 -140 380 -120 380 {}
T {GCAL6} -115 374 0 0 0.15 0.15 {}
B 5 -142.5 397.5 -137.5 402.5 {name=GCAL7 dir=in}
L 4 -140 400 -120 400 {}
T {GCAL7} -115 394 0 0 0.15 0.15 {}
B 5 -142.5 417.5 -137.5 422.5 {name=GCAL8 dir=in}
L 4 -140 420 -120 420 {}
T {GCAL8} -115 414 0 0 0.15 0.15 {}
B 5 -142.5 437.5 -137.5 442.5 {name=GCAL9 dir=in}
L 4 -140 440 -120 440 {}
T {GCAL9} -115 434 0 0 0.15 0.15 {}
B 5 -142.5 457.5 -137.5 462.5 {name=GCAL10 dir=in}
L 4 -140 460 -120 460 {}
T {GCAL10} -115 454 0 0 0.15 0.15 {}
B 5 -142.5 477.5 -137.5 482.5 {name=GCAL11 dir=in}
L 4 -140 480 -120 480 {}
T {GCAL11} -115 474 0 0 0.15 0.15 {}
B 5 -142.5 497.5 -137.5 502.5 {name=GOUT0 dir=in}
L 4 -140 500 -120 500 {}
T {GOUT0} -115 494 0 0 0.15 0.15 {}
B 5 -142.5 517.5 -137.5 522.5 {name=GOUT1 dir=in}
L 4 -140 520 -120 520 {}
T {GOUT1} -115 514 0 0 0.15 0.15 {}
B 5 -142.5 537.5 -137.5 542.5 {name=GOUT2 dir=in}
L 4 -140 540 -120 540 {}
T {GOUT2} -115 534 0 0 0.15 0.15 {}
B 5 -142.5 557.5 -137.5 562.5 {name=GOUT3 dir=in}
L 4 -140 560 -120 560 {}
T {GOUT3} -115 554 0 0 0.15 0.15 {}
B 5 -142.5 577.5 -137.5 582.5 {name=GOUT4 dir=in}
L 4 -140 580 -120 580 {}
T {GOUT4} -115 574 0 0 0.15 0.15 {}
B 5 -142.5 597.5 -137.5 602.5 {name=GOUT5 dir=in}
L 4 -140 600 -120 600 {}
T {GOUT5} -115 594 0 0 0.15 0.15 {}
B 5 -142.5 617.5 -137.5 622.5 {name=GOUT6 dir=in}
L 4 -140 620 -120 620 {}
T {GOUT6} -115 614 0 0 0.15 0.15 {}
B 5 -142.5 637.5 -137.5 642.5 {name=GOUT7 dir=in}
L 4 -140 640 -120 640 {}
T {GOUT7} -115 634 0 0 0.15 0.15 {}
B 5 -142.5 657.5 -137.5 662.5 {name=GOUT8 dir=in}
L 4 -140 660 -120 660 {}
T {GOUT8} -115 654 0 0 0.15 0.15 {}
B 5 -142.5 677.5 -137.5 682.5 {name=GOUT9 dir=in}
L 4 -140 680 -120 680 {}
T {GOUT9} -115 674 0 0 0.15 0.15 {}
B 5 -142.5 697.5 -137.5 702.5 {name=GOUT10 dir=in}
L 4 -140 700 -120 700 {}
T {GOUT10} -115 694 0 0 0.15 0.15 {}
B 5 -142.5 717.5 -137.5 722.5 {name=GOUT11 dir=in}
L 4 -140 720 -120 720 {}
T {GOUT11} -115 714 0 0 0.15 0.15 {}
B 5 -142.5 737.5 -137.5 742.5 {name=GHOLD0 dir=in}
L 4 -140 740 -120 740 {}
T {GHOLD0} -115 734 0 0 0.15 0.15 {}
B 5 -142.5 757.5 -137.5 762.5 {name=GHOLD1 dir=in}
L 4 -140 760 -120 760 {}
T {GHOLD1} -115 754 0 0 0.15 0.15 {}
B 5 -142.5 777.5 -137.5 782.5 {name=GHOLD2 dir=in}
L 4 -140 780 -120 780 {}
T {GHOLD2} -115 774 0 0 0.15 0.15 {}
B 5 -142.5 797.5 -137.5 802.5 {name=GHOLD3 dir=in}
L 4 -140 800 -120 800 {}
T {GHOLD3} -115 794 0 0 0.15 0.15 {}
B 5 -142.5 817.5 -137.5 822.5 {name=GHOLD4 dir=in}
L 4 -140 820 -120 820 {}
T {GHOLD4} -115 814 0 0 0.15 0.15 {}
B 5 -142.5 837.5 -137.5 842.5 {name=GHOLD5 dir=in}
L 4 -140 840 -120 840 {}
T {GHOLD5} -115 834 0 0 0.15 0.15 {}
B 5 -142.5 857.5 -137.5 862.5 {name=GHOLD6 dir=in}
L 4 -140 860 -120 860 {}
T {GHOLD6} -115 854 0 0 0.15 0.15 {}
B 5 -142.5 877.5 -137.5 882.5 {name=GHOLD7 dir=in}
L 4 -140 880 -120 880 {}
T {GHOLD7} -115 874 0 0 0.15 0.15 {}
B 5 -142.5 897.5 -137.5 902.5 {name=GHOLD8 dir=in}
L 4 -140 900 -120 900 {}
T {GHOLD8} -115 894 0 0 0.15 0.15 {}
B 5 -142.5 917.5 -137.5 922.5 {name=GHOLD9 dir=in}
L 4 -140 920 -120 920 {}
T {GHOLD9} -115 914 0 0 0.15 0.15 {}
B 5 -142.5 937.5 -137.5 942.5 {name=GHOLD10 dir=in}
L 4 -140 940 -120 940 {}
T {GHOLD10} -115 934 0 0 0.15 0.15 {}
B 5 -142.5 957.5 -137.5 962.5 {name=GHOLD11 dir=in}
L 4 -140 960 -120 960 {}
T {GHOLD11} -115 954 0 0 0.15 0.15 {}
B 5 -142.5 977.5 -137.5 982.5 {name=GDUM0 dir=in}
L 4 -140 980 -120 980 {}
T {GDUM0} -115 974 0 0 0.15 0.15 {}
B 5 -142.5 997.5 -137.5 1002.5 {name=GDUM1 dir=in}
L 4 -140 1000 -120 1000 {}
T {GDUM1} -115 994 0 0 0.15 0.15 {}
B 5 -142.5 1017.5 -137.5 1022.5 {name=GDUM2 dir=in}
L 4 -140 1020 -120 1020 {}
T {GDUM2} -115 1014 0 0 0.15 0.15 {}
B 5 -142.5 1037.5 -137.5 1042.5 {name=GDUM3 dir=in}
L 4 -140 1040 -120 1040 {}
T {GDUM3} -115 1034 0 0 0.15 0.15 {}
B 5 -142.5 1057.5 -137.5 1062.5 {name=GDUM4 dir=in}
L 4 -140 1060 -120 1060 {}
T {GDUM4} -115 1054 0 0 0.15 0.15 {}
B 5 -142.5 1077.5 -137.5 1082.5 {name=GDUM5 dir=in}
L 4 -140 1080 -120 1080 {}
T {GDUM5} -115 1074 0 0 0.15 0.15 {}
B 5 -142.5 1097.5 -137.5 1102.5 {name=GDUM6 dir=in}
L 4 -140 1100 -120 1100 {}
T {GDUM6} -115 1094 0 0 0.15 0.15 {}
B 5 -142.5 1117.5 -137.5 1122.5 {name=GDUM7 dir=in}
L 4 -140 1120 -120 1120 {}
T {GDUM7} -115 1114 0 0 0.15 0.15 {}
B 5 -142.5 1137.5 -137.5 1142.5 {name=GDUM8 dir=in}
L 4 -140 1140 -120 1140 {}
T {GDUM8} -115 1134 0 0 0.15 0.15 {}
B 5 -142.5 1157.5 -137.5 1162.5 {name=GDUM9 dir=in}
L 4 -140 1160 -120 1160 {}
T {GDUM9} -115 1154 0 0 0.15 0.15 {}
B 5 -142.5 1177.5 -137.5 1182.5 {name=GDUM10 dir=in}
L 4 -140 1180 -120 1180 {}
T {GDUM10} -115 1174 0 0 0.15 0.15 {}
B 5 -142.5 1197.5 -137.5 1202.5 {name=GDUM11 dir=in}
L 4 -140 1200 -120 1200 {}
T {GDUM11} -115 1194 0 0 0.15 0.15 {}
