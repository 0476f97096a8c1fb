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
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 60 0 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PA dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=PB dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=NA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=NB dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
T {PA} -95 -24 0 0 0.2 0.2 {}
T {NA} -95 16 0 0 0.2 0.2 {}
T {PB} 95 -24 0 1 0.2 0.2 {}
T {NB} 95 16 0 1 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
