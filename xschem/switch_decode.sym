v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 100 0 80 0 {}
T {VDD} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A0B dir=in}
L 4 -100 0 -80 0 {}
T {A0B} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A1 dir=in}
L 4 -100 20 -80 20 {}
T {A1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A2B dir=in}
L 4 -100 40 -80 40 {}
T {A2B} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B1 dir=in}
L 4 -100 60 -80 60 {}
T {B1} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B2B dir=in}
L 4 -100 80 -80 80 {}
T {B2B} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B3 dir=in}
L 4 -100 100 -80 100 {}
T {B3} -75 94 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=GIN dir=out}
L 4 100 40 80 40 {}
T {GIN} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=GCAL dir=out}
L 4 100 60 80 60 {}
T {GCAL} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=GOUT dir=out}
L 4 100 80 80 80 {}
T {GOUT} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=GHOLD dir=out}
L 4 100 100 80 100 {}
T {GHOLD} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=GDUM dir=out}
L 4 100 120 80 120 {}
T {GDUM} 75 114 0 1 0.15 0.15 {}
