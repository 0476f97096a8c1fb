v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VCM dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VBP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VBPC dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VBNC dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VPR dir=out}
B 5 117.5 77.5 122.5 82.5 {name=VPS dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {IREF} -95 -44 0 0 0.2 0.2 {}
T {VCM} -95 36 0 0 0.2 0.2 {}
T {VBP} 95 -64 0 1 0.2 0.2 {}
T {VBPC} 95 -24 0 1 0.2 0.2 {}
T {VBNC} 95 16 0 1 0.2 0.2 {}
T {VPR} 95 56 0 1 0.2 0.2 {}
T {VPS} 95 76 0 1 0.2 0.2 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
