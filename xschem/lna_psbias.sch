v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The generator of the CMFB sense stacks' gates, drawn as lna_prbias with another ratio of
replicas to leaking nfet drains. The sense stacks carry no signal of their own, so
they take a larger gate drive than the feedback stacks, which keeps CMS conducting
under VCM (DR-21). VDD is unused.} -340 260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=VCM}
N 20 0 60 0 {lab=VCM}
N 20 30 20 80 {lab=VPS}
N -20 0 -60 0 {lab=VPS}
N 20 80 20 130 {lab=VPS}
N 20 190 20 220 {lab=VPS}
N 20 160 60 160 {lab=VSS}
N -20 160 -60 160 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR
L="tcleval([lna_size prbias.sense_replica.L])"
W="tcleval([lna_size prbias.sense_replica.W])"
nf=1
mult="tcleval([lna_size prbias.sense_replica.m])"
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
L="tcleval([lna_size prbias.sense_leak.L])"
W="tcleval([lna_size prbias.sense_leak.W])"
nf=1
mult="tcleval([lna_size prbias.sense_leak.m])"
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
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 20 80 0 1 {name=l4 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 60 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 160 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {iopin.sym} -320 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -320 20 0 0 {name=p3 lab=VCM}
C {iopin.sym} -320 60 0 0 {name=p4 lab=VPS}
