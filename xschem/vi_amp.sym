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
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VIN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SENSE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=G dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IB dir=in}
B 5 117.5 37.5 122.5 42.5 {name=RNG dir=in}
B 5 117.5 57.5 122.5 62.5 {name=RNGB dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=EN5 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=EN5B dir=in}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {VIN} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
T {SENSE} -95 54 0 0 0.15 0.15 {}
T {EN5} -95 74 0 0 0.15 0.15 {}
T {EN5B} -95 94 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
T {G} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {IB} 95 14 0 1 0.15 0.15 {}
L 4 120 40 100 40 {}
T {RNG} 95 34 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
T {RNGB} 95 54 0 1 0.15 0.15 {}
