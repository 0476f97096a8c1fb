v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One unit is punit.series elements in series on one gate, in one n-well on B.} -320 400 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=S}
N 20 30 20 50 {lab=P1}
N 20 50 20 70 {lab=P1}
N -20 0 -60 0 {lab=G}
N 20 0 60 0 {lab=B}
N -60 0 -60 100 {lab=G}
N 60 0 60 100 {lab=B}
N -60 0 -100 0 {lab=G}
N 60 0 100 0 {lab=B}
N 20 130 20 150 {lab=P2}
N 20 150 20 170 {lab=P2}
N -20 100 -60 100 {lab=G}
N 20 100 60 100 {lab=B}
N -60 100 -60 200 {lab=G}
N 60 100 60 200 {lab=B}
N 20 230 20 250 {lab=P3}
N 20 250 20 270 {lab=P3}
N -20 200 -60 200 {lab=G}
N 20 200 60 200 {lab=B}
N -60 200 -60 300 {lab=G}
N 60 200 60 300 {lab=B}
N 20 330 20 360 {lab=D}
N -20 300 -60 300 {lab=G}
N 20 300 60 300 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L="tcleval([lna_size punit.L])"
W="tcleval([lna_size punit.W])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2
L="tcleval([lna_size punit.L])"
W="tcleval([lna_size punit.W])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3
L="tcleval([lna_size punit.L])"
W="tcleval([lna_size punit.W])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M4
L="tcleval([lna_size punit.L])"
W="tcleval([lna_size punit.W])"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 150 0 0 {name=l5 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 250 0 0 {name=l6 sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 360 0 0 {name=l7 sig_type=std_logic lab=D}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -320 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -300 20 0 0 {name=p3 lab=S}
C {iopin.sym} -300 60 0 0 {name=p4 lab=B}
