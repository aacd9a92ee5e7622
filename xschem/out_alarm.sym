v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VDDL dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=NOUT dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=OUT dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=GC dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=IB dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=EN5 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=EN5B dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=ALM dir=out}
L 4 -100 -20 100 -20 {}
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {VDDL} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {NOUT} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {OUT} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {GC} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {IB} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {EN5} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {EN5B} -95 154 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
T {ALM} 95 -6 0 1 0.15 0.15 {}
