v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 80 0 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=GP dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=GN dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=OUTP dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=OUTN dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {INP} -95 -24 0 0 0.2 0.2 {}
T {INN} -95 16 0 0 0.2 0.2 {}
T {GP} 95 -64 0 1 0.2 0.2 {}
T {GN} 95 -24 0 1 0.2 0.2 {}
T {OUTP} 95 16 0 1 0.2 0.2 {}
T {OUTN} 95 56 0 1 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
