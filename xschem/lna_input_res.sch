v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each element has its own n-well, tied to VSS. The VSS guard ring is in the layout only.} -300 600 0 0 0.3 0.3 {}
N -60 0 -20 0 {lab=PA}
N 20 0 60 0 {lab=VSS}
N 20 -60 20 -30 {lab=PA}
N 20 30 20 60 {lab=P1}
N -60 120 -20 120 {lab=P1}
N 20 120 60 120 {lab=VSS}
N 20 60 20 90 {lab=P1}
N 20 150 20 180 {lab=P2}
N -60 240 -20 240 {lab=P3}
N 20 240 60 240 {lab=VSS}
N 20 180 20 210 {lab=P2}
N 20 270 20 300 {lab=P3}
N -60 360 -20 360 {lab=PB}
N 20 360 60 360 {lab=VSS}
N 20 300 20 330 {lab=P3}
N 20 390 20 420 {lab=PB}
N 300 0 340 0 {lab=NA}
N 380 0 420 0 {lab=VSS}
N 380 -60 380 -30 {lab=NA}
N 380 30 380 60 {lab=N1}
N 300 120 340 120 {lab=N1}
N 380 120 420 120 {lab=VSS}
N 380 60 380 90 {lab=N1}
N 380 150 380 180 {lab=N2}
N 300 240 340 240 {lab=N3}
N 380 240 420 240 {lab=VSS}
N 380 180 380 210 {lab=N2}
N 380 270 380 300 {lab=N3}
N 300 360 340 360 {lab=NB}
N 380 360 420 360 {lab=VSS}
N 380 300 380 330 {lab=N3}
N 380 390 380 420 {lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP2
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 240 2 1 {name=MP3
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 0 360 2 1 {name=MP4
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MN1
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=MN2
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 360 240 2 1 {name=MN3
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {sky130_fd_pr/pfet_01v8.sym} 360 360 2 1 {name=MN4
L="tcleval([lna_size input_res.L])"
W="tcleval([lna_size input_res.W])"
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
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=PA}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l3 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} -60 120 0 0 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} 60 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=P2}
C {lab_pin.sym} -60 240 0 0 {name=l8 sig_type=std_logic lab=P3}
C {lab_pin.sym} 60 240 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=P3}
C {lab_pin.sym} -60 360 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 60 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 300 0 0 0 {name=l14 sig_type=std_logic lab=NA}
C {lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -60 0 0 {name=l16 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 60 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 300 120 0 0 {name=l18 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 120 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 180 0 0 {name=l20 sig_type=std_logic lab=N2}
C {lab_pin.sym} 300 240 0 0 {name=l21 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l23 sig_type=std_logic lab=N3}
C {lab_pin.sym} 300 360 0 0 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 360 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 420 0 0 {name=l26 sig_type=std_logic lab=NB}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=PA}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=PB}
C {iopin.sym} -300 20 0 0 {name=p3 lab=NA}
C {iopin.sym} -300 60 0 0 {name=p4 lab=NB}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
