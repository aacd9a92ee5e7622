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
B 5 117.5 -2.5 122.5 2.5 {name=G dir=in}
B 5 117.5 17.5 122.5 22.5 {name=VDREF dir=inout}
L 4 -100 -20 100 -20 {}
L 4 -100 40 100 40 {}
L 4 -100 -20 -100 40 {}
L 4 100 -20 100 40 {}
T {@symname} -60 45 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
T {G} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {VDREF} 95 14 0 1 0.15 0.15 {}
