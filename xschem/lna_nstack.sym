v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -40 0 -12.5 0 {}
L 4 -12.5 -25 -12.5 25 {}
L 4 0 -27.5 0 -17.5 {}
L 4 0 -12.5 0 -2.5 {}
L 4 0 2.5 0 12.5 {}
L 4 0 17.5 0 27.5 {}
L 4 0 -22.5 20 -22.5 {}
L 4 20 -40 20 -22.5 {}
L 4 0 22.5 20 22.5 {}
L 4 20 22.5 20 40 {}
L 4 0 0 40 0 {}
P 4 4 15 17.5 20 22.5 15 27.5 15 17.5 {fill=true}
B 5 17.5 -42.5 22.5 -37.5 {name=D dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 17.5 37.5 22.5 42.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
T {D} 25 -38 0 0 0.15 0.15 {layer=7}
T {S} 25 26 0 0 0.15 0.15 {layer=7}
T {G} -36 -14 0 0 0.15 0.15 {layer=7}
T {B} 30 -14 0 0 0.15 0.15 {layer=7}
T {@name} -17.5 -40 0 1 0.2 0.2 {}
T {@symname} -17.5 8 0 1 0.2 0.2 {}
T {m=@m} -17.5 22 0 1 0.2 0.2 {layer=13}
