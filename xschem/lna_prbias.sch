v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The replicas are the feedback element, diode-connected from VCM. The nfets carry no
channel current: their gate is on VSS and both diffusions on VPR, so their
junction leakage alone pulls VPR down, and the replicas' channels follow the
junctions of the feedback stacks over temperature. VDD is unused.} -340 260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=VCM}
N 20 0 60 0 {lab=VCM}
N 20 30 20 80 {lab=VPR}
N -20 0 -60 0 {lab=VPR}
N 20 80 20 130 {lab=VPR}
N 20 190 20 220 {lab=VPR}
N 20 160 60 160 {lab=VSS}
N -20 160 -60 160 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR
L="tcleval([lna_size prbias.replica.L])"
W="tcleval([lna_size prbias.replica.W])"
nf=1
mult="tcleval([lna_size prbias.replica.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=ML
L="tcleval([lna_size prbias.leak.L])"
W="tcleval([lna_size prbias.leak.W])"
nf=1
mult="tcleval([lna_size prbias.leak.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 20 80 0 1 {name=l4 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 60 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {iopin.sym} -320 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -320 20 0 0 {name=p3 lab=VCM}
C {iopin.sym} -320 60 0 0 {name=p4 lab=VPR}
