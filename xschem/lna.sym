v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 60 -120 60 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=INN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OUTN dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=IREF dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {INP} -115 -44 0 0 0.2 0.2 {}
T {INN} -115 -4 0 0 0.2 0.2 {}
T {IREF} -115 56 0 0 0.2 0.2 {}
T {OUTP} 115 -44 0 1 0.2 0.2 {}
T {OUTN} 115 36 0 1 0.2 0.2 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
