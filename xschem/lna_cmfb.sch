v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top plates (first terminal) on CMS, bottom plates on the outputs.
Pair n-wells on the common source T.} -760 140 0 0 0.3 0.3 {}
N -480 -290 -480 -320 {lab=CMS}
N -240 -290 -240 -320 {lab=CMS}
N -480 -230 -480 -200 {lab=OUTP}
N -240 -230 -240 -200 {lab=OUTN}
N -440 -40 -480 -40 {lab=OUTP}
N -440 0 -480 0 {lab=OUTN}
N -200 -40 -160 -40 {lab=CMS}
N -200 0 -160 0 {lab=CMS}
N -360 -100 -360 -120 {lab=VPS}
N -280 -100 -280 -120 {lab=VCM}
N -320 60 -320 80 {lab=VSS}
N 220 -340 220 -360 {lab=VDD}
N 160 -300 120 -300 {lab=VBP}
N 240 -300 280 -300 {lab=VDD}
N 220 -260 220 -220 {lab=T}
N 80 -190 80 -220 {lab=T}
N 80 -220 220 -220 {lab=T}
N 220 -220 360 -220 {lab=T}
N 360 -220 360 -190 {lab=T}
N 80 -160 120 -160 {lab=T}
N 360 -160 320 -160 {lab=T}
N 40 -160 0 -160 {lab=CMS}
N 400 -160 440 -160 {lab=VCM}
N 80 -130 80 -40 {lab=DA}
N 360 -130 360 -90 {lab=CMC}
N 360 -90 360 -40 {lab=CMC}
N 360 -90 500 -90 {lab=CMC}
N 20 0 -20 0 {lab=DA}
N 300 0 260 0 {lab=CMC}
N 100 0 140 0 {lab=VSS}
N 80 40 80 60 {lab=VSS}
N 380 0 420 0 {lab=VSS}
N 360 40 360 60 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -260 0 0 {name=CSP
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cmfb.sense_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -260 0 0 {name=CSN
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cmfb.sense_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {lna_pseudores.sym} -320 -20 0 0 {name=XSENSE}
C {lna_pstack.sym} 200 -300 0 0 {name=XCT m="tcleval([lna_size cmfb.tail_m])"}
C {sky130_fd_pr/pfet_01v8.sym} 60 -160 0 0 {name=MA
L="tcleval([lna_size cmfb.pair.L])"
W="tcleval([lna_size cmfb.pair.W])"
nf=1
mult="tcleval([lna_size cmfb.pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 1 {name=MB
L="tcleval([lna_size cmfb.pair.L])"
W="tcleval([lna_size cmfb.pair.W])"
nf=1
mult="tcleval([lna_size cmfb.pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lna_nstack.sym} 60 0 0 0 {name=XDA m=1}
C {lna_nstack.sym} 340 0 0 0 {name=XDB m=1}
C {lab_pin.sym} -480 -320 0 0 {name=l1 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -240 -320 0 0 {name=l2 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -480 -200 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -240 -200 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -480 -40 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -480 0 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -160 -40 0 1 {name=l7 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -160 0 0 1 {name=l8 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -360 -120 0 0 {name=l9 sig_type=std_logic lab=VPS}
C {lab_pin.sym} -280 -120 0 0 {name=l10 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -320 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -360 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -300 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -260 0 1 {name=l15 sig_type=std_logic lab=T}
C {lab_pin.sym} 120 -160 0 1 {name=l16 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 -160 0 0 {name=l17 sig_type=std_logic lab=T}
C {lab_pin.sym} 0 -160 0 0 {name=l18 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 440 -160 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 80 -130 0 0 {name=l20 sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 -90 0 1 {name=l21 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=DA}
C {lab_pin.sym} 260 0 0 0 {name=l23 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 140 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {iopin.sym} -740 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -740 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -240 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -760 -200 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -760 -160 0 0 {name=p5 lab=VCM}
C {opin.sym} -740 -120 0 0 {name=p6 lab=CMC}
C {ipin.sym} -760 -80 0 0 {name=p7 lab=VBP}
C {ipin.sym} -760 -40 0 0 {name=p8 lab=VPS}
