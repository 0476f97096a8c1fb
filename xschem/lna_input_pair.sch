v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N-well at S. Dummies and the VSS guard ring are in the layout only.} -260 140 0 0 0.3 0.3 {}
N -60 0 -20 0 {lab=GP}
N 20 30 20 80 {lab=DP}
N 20 -80 20 -30 {lab=S}
N 20 0 60 0 {lab=S}
N 60 -80 60 0 {lab=S}
N 20 -80 60 -80 {lab=S}
N 60 -80 120 -80 {lab=S}
N 120 -80 180 -80 {lab=S}
N 180 -80 220 -80 {lab=S}
N 180 -80 180 0 {lab=S}
N 180 0 220 0 {lab=S}
N 220 -80 220 -30 {lab=S}
N 120 -120 120 -80 {lab=S}
N 220 30 220 80 {lab=DN}
N 260 0 300 0 {lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L="tcleval([lna_size input_pair.L])"
W="tcleval([lna_size input_pair.W])"
nf=1
mult="tcleval([lna_size input_pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 1 {name=M2
L="tcleval([lna_size input_pair.L])"
W="tcleval([lna_size input_pair.W])"
nf=1
mult="tcleval([lna_size input_pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 80 0 0 {name=l2 sig_type=std_logic lab=DP}
C {lab_pin.sym} 120 -120 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 80 0 1 {name=l4 sig_type=std_logic lab=DN}
C {lab_pin.sym} 300 0 0 1 {name=l5 sig_type=std_logic lab=GN}
C {ipin.sym} -260 -120 0 0 {name=p1 lab=GP}
C {ipin.sym} -260 -80 0 0 {name=p2 lab=GN}
C {iopin.sym} -240 -40 0 0 {name=p3 lab=DP}
C {iopin.sym} -240 0 0 0 {name=p4 lab=DN}
C {iopin.sym} -240 40 0 0 {name=p5 lab=S}
C {iopin.sym} -240 80 0 0 {name=p6 lab=VSS}
