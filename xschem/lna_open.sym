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
L 4 -100 100 -100 120 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 60 100 60 120 {}
L 4 100 100 100 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=INN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTP dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OUTN dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=IREF dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=GP dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=GN dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=OTA_GP dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=OTA_GN dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=CMC dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=OTA_CMC dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {INP} -115 -44 0 0 0.2 0.2 {}
T {INN} -115 -4 0 0 0.2 0.2 {}
T {IREF} -115 56 0 0 0.2 0.2 {}
T {OUTP} 115 -44 0 1 0.2 0.2 {}
T {OUTN} 115 36 0 1 0.2 0.2 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {GP} -100 96 3 0 0.15 0.15 {}
T {GN} -60 96 3 0 0.15 0.15 {}
T {OTA_GP} -20 96 3 0 0.15 0.15 {}
T {OTA_GN} 20 96 3 0 0.15 0.15 {}
T {CMC} 60 96 3 0 0.15 0.15 {}
T {OTA_CMC} 100 96 3 0 0.15 0.15 {}
