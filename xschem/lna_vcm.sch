v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five equal pfet diodes, each in its own n-well tied to its source. VCM is the second tap from VSS.} -340 620 0 0 0.3 0.3 {}
N -20 480 -60 480 {lab=VSS}
N 20 480 60 480 {lab=T1}
N 20 510 20 540 {lab=VSS}
N -20 360 -60 360 {lab=T1}
N 20 360 60 360 {lab=VCM}
N 20 390 20 420 {lab=T1}
N 20 420 20 450 {lab=T1}
N -20 240 -60 240 {lab=VCM}
N 20 240 60 240 {lab=T3}
N 20 270 20 300 {lab=VCM}
N 20 300 20 330 {lab=VCM}
N -20 120 -60 120 {lab=T3}
N 20 120 60 120 {lab=T4}
N 20 150 20 180 {lab=T3}
N 20 180 20 210 {lab=T3}
N -20 0 -60 0 {lab=T4}
N 20 0 60 0 {lab=VDD}
N 20 -30 20 -60 {lab=VDD}
N 20 30 20 60 {lab=T4}
N 20 60 20 90 {lab=T4}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M1
L="tcleval([lna_size vcm.L])"
W="tcleval([lna_size vcm.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M2
L="tcleval([lna_size vcm.L])"
W="tcleval([lna_size vcm.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M3
L="tcleval([lna_size vcm.L])"
W="tcleval([lna_size vcm.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M4
L="tcleval([lna_size vcm.L])"
W="tcleval([lna_size vcm.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5
L="tcleval([lna_size vcm.L])"
W="tcleval([lna_size vcm.W])"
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
C {lab_pin.sym} -60 480 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 480 0 1 {name=l2 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 540 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 360 0 0 {name=l4 sig_type=std_logic lab=T1}
C {lab_pin.sym} 60 360 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 420 0 0 {name=l6 sig_type=std_logic lab=T1}
C {lab_pin.sym} -60 240 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 240 0 1 {name=l8 sig_type=std_logic lab=T3}
C {lab_pin.sym} 20 300 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -60 120 0 0 {name=l10 sig_type=std_logic lab=T3}
C {lab_pin.sym} 60 120 0 1 {name=l11 sig_type=std_logic lab=T4}
C {lab_pin.sym} 20 180 0 0 {name=l12 sig_type=std_logic lab=T3}
C {lab_pin.sym} -60 0 0 0 {name=l13 sig_type=std_logic lab=T4}
C {lab_pin.sym} 60 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l16 sig_type=std_logic lab=T4}
C {iopin.sym} -320 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -320 20 0 0 {name=p3 lab=VCM}
