v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 0 140 0 {}
L 4 0 -100 0 -80 {}
L 4 -60 80 -60 100 {}
L 4 0 80 0 100 {}
L 4 60 80 60 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=OUTP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=OUTN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=CMC dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=VBP dir=in}
B 5 57.5 97.5 62.5 102.5 {name=VPS dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {OUTP} -115 -44 0 0 0.2 0.2 {}
T {OUTN} -115 -4 0 0 0.2 0.2 {}
T {VCM} -115 36 0 0 0.2 0.2 {}
T {CMC} 115 -4 0 1 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VBP} -55 64 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {VPS} 65 64 0 0 0.2 0.2 {}
