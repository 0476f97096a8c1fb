v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -100 140 -100 {}
L 4 -140 100 140 100 {}
L 4 -140 -100 -140 100 {}
L 4 140 -100 140 100 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 40 -140 40 {}
L 4 140 -40 160 -40 {}
L 4 140 40 160 40 {}
L 4 0 -120 0 -100 {}
L 4 -100 100 -100 120 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 60 100 60 120 {}
L 4 100 100 100 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=GP dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=GN dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=OUTP dir=out}
B 5 157.5 37.5 162.5 42.5 {name=OUTN dir=out}
B 5 -62.5 117.5 -57.5 122.5 {name=VBP dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=VBPC dir=in}
B 5 17.5 117.5 22.5 122.5 {name=IREF dir=in}
B 5 57.5 117.5 62.5 122.5 {name=VBNC dir=in}
B 5 97.5 117.5 102.5 122.5 {name=CMC dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -120 0 0 0.2 0.2 {}
T {GP} -135 -44 0 0 0.2 0.2 {}
T {GN} -135 36 0 0 0.2 0.2 {}
T {OUTP} 135 -44 0 1 0.2 0.2 {}
T {OUTN} 135 36 0 1 0.2 0.2 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
T {VSS} -95 84 0 0 0.2 0.2 {}
T {VBP} -55 84 0 0 0.2 0.2 {}
T {VBPC} -15 84 0 0 0.2 0.2 {}
T {IREF} 25 84 0 0 0.2 0.2 {}
T {VBNC} 65 84 0 0 0.2 0.2 {}
T {CMC} 105 84 0 0 0.2 0.2 {}
