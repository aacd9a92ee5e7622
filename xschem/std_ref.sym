v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 270 {}
L 4 80 270 -80 270 {}
L 4 -80 270 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=STDS dir=inout}
T {STDS} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=STDD dir=inout}
T {STDD} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CALH dir=inout}
T {CALH} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VTREF dir=in}
T {VTREF} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VDREF dir=in}
T {VDREF} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=IB dir=inout}
T {IB} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PRE dir=in}
T {PRE} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=GH0 dir=in}
T {GH0} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=GH1 dir=in}
T {GH1} -75 214 0 0 0.2 0.2 {}
T {EN5} -75 234 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=GH2 dir=in}
T {GH2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GH3 dir=in}
T {GH3} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=GH4 dir=in}
T {GH4} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=GH5 dir=in}
T {GH5} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=GH6 dir=in}
T {GH6} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=GH7 dir=in}
T {GH7} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=GH8 dir=in}
T {GH8} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=GH9 dir=in}
T {GH9} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=GH10 dir=in}
T {GH10} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=GH11 dir=in}
T {GH11} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=RNG dir=in}
T {RNG} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=TRK dir=inout}
T {TRK} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=FAST dir=in}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=EN5 dir=in}
T {FAST} 75 254 0 1 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TRKG dir=inout}
T {TRKG} -75 254 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 275 0 0 0.2 0.2 {}
