v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VPS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
T {VCM} -95 -4 0 0 0.2 0.2 {}
T {VPS} 95 -4 0 1 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
