v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -60 130 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 100 0 80 0 {}
T {VDD} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=T0B dir=out}
L 4 100 40 80 40 {}
T {T0B} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=T1 dir=out}
L 4 100 60 80 60 {}
T {T1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=T2B dir=out}
L 4 100 80 80 80 {}
T {T2B} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=T3 dir=out}
L 4 100 100 80 100 {}
T {T3} 75 94 0 1 0.15 0.15 {}
