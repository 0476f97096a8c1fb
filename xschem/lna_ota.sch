v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The IREF port carries VBN, the gate of the IREF diode in lna_bias, which the fixed sinks mirror.
DP folds into the OUTN branch and DN into the OUTP branch, so GP rising lowers OUTN.} -560 240 0 0 0.3 0.3 {}
N 20 -380 20 -400 {lab=VDD}
N -40 -340 -80 -340 {lab=VBP}
N 40 -340 80 -340 {lab=VDD}
N 20 -300 20 -260 {lab=S}
N -100 -200 -140 -200 {lab=GP}
N -100 -160 -140 -160 {lab=GN}
N 140 -200 180 -200 {lab=DP}
N 140 -160 180 -160 {lab=DN}
N 20 -100 20 -80 {lab=VSS}
N 500 -380 500 -400 {lab=VDD}
N 440 -340 400 -340 {lab=VBP}
N 520 -340 560 -340 {lab=VDD}
N 500 -300 500 -250 {lab=EP}
N 460 -220 420 -220 {lab=VBPC}
N 500 -220 540 -220 {lab=VDD}
N 500 -190 500 -140 {lab=OUTN}
N 500 -140 500 -90 {lab=OUTN}
N 500 -140 620 -140 {lab=OUTN}
N 460 -60 420 -60 {lab=VBNC}
N 500 -60 540 -60 {lab=VSS}
N 500 -30 500 -10 {lab=DP}
N 400 60 400 -10 {lab=DP}
N 400 -10 500 -10 {lab=DP}
N 500 -10 700 -10 {lab=DP}
N 700 -10 700 60 {lab=DP}
N 340 100 300 100 {lab=IREF}
N 640 100 600 100 {lab=CMC}
N 420 100 460 100 {lab=VSS}
N 400 140 400 160 {lab=VSS}
N 720 100 760 100 {lab=VSS}
N 700 140 700 160 {lab=VSS}
N 1100 -380 1100 -400 {lab=VDD}
N 1040 -340 1000 -340 {lab=VBP}
N 1120 -340 1160 -340 {lab=VDD}
N 1100 -300 1100 -250 {lab=EN}
N 1060 -220 1020 -220 {lab=VBPC}
N 1100 -220 1140 -220 {lab=VDD}
N 1100 -190 1100 -140 {lab=OUTP}
N 1100 -140 1100 -90 {lab=OUTP}
N 1100 -140 1220 -140 {lab=OUTP}
N 1060 -60 1020 -60 {lab=VBNC}
N 1100 -60 1140 -60 {lab=VSS}
N 1100 -30 1100 -10 {lab=DN}
N 1000 60 1000 -10 {lab=DN}
N 1000 -10 1100 -10 {lab=DN}
N 1100 -10 1300 -10 {lab=DN}
N 1300 -10 1300 60 {lab=DN}
N 940 100 900 100 {lab=IREF}
N 1240 100 1200 100 {lab=CMC}
N 1020 100 1060 100 {lab=VSS}
N 1000 140 1000 160 {lab=VSS}
N 1320 100 1360 100 {lab=VSS}
N 1300 140 1300 160 {lab=VSS}
C {lna_pstack.sym} 0 -340 0 0 {name=XTAIL m="tcleval([lna_size ota.tail_m])"}
C {lna_input_pair.sym} 20 -180 0 0 {name=XPAIR}
C {lna_pstack.sym} 480 -340 0 0 {name=XPSP m="tcleval([lna_size ota.source_m])"}
C {sky130_fd_pr/pfet_01v8.sym} 480 -220 0 0 {name=MPCP
L="tcleval([lna_size ota.pcascode.L])"
W="tcleval([lna_size ota.pcascode.W])"
nf=1
mult="tcleval([lna_size ota.pcascode.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MNCP
L="tcleval([lna_size ota.ncascode.L])"
W="tcleval([lna_size ota.ncascode.W])"
nf=1
mult="tcleval([lna_size ota.ncascode.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lna_nstack.sym} 380 100 0 0 {name=XSFP m="tcleval([lna_size ota.fixed_m])"}
C {lna_nstack.sym} 680 100 0 0 {name=XSCP m="tcleval([lna_size ota.steered_m])"}
C {lna_pstack.sym} 1080 -340 0 0 {name=XPSN m="tcleval([lna_size ota.source_m])"}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -220 0 0 {name=MPCN
L="tcleval([lna_size ota.pcascode.L])"
W="tcleval([lna_size ota.pcascode.W])"
nf=1
mult="tcleval([lna_size ota.pcascode.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -60 0 0 {name=MNCN
L="tcleval([lna_size ota.ncascode.L])"
W="tcleval([lna_size ota.ncascode.W])"
nf=1
mult="tcleval([lna_size ota.ncascode.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lna_nstack.sym} 980 100 0 0 {name=XSFN m="tcleval([lna_size ota.fixed_m])"}
C {lna_nstack.sym} 1280 100 0 0 {name=XSCN m="tcleval([lna_size ota.steered_m])"}
C {lab_pin.sym} 20 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -340 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=S}
C {lab_pin.sym} -140 -200 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} -140 -160 0 0 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 180 -200 0 1 {name=l7 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -160 0 1 {name=l8 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -80 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -400 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -340 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 -340 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -300 0 0 {name=l13 sig_type=std_logic lab=EP}
C {lab_pin.sym} 420 -220 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 540 -220 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -140 0 1 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 -60 0 0 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 540 -60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -30 0 0 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 300 100 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 600 100 0 0 {name=l21 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 460 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 160 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -400 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -340 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 -340 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -300 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 -220 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1140 -220 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -140 0 1 {name=l32 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 -60 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1140 -60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -30 0 0 {name=l35 sig_type=std_logic lab=DN}
C {lab_pin.sym} 900 100 0 0 {name=l36 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1200 100 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1060 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 160 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 160 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {iopin.sym} -540 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -540 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=GP}
C {ipin.sym} -560 -260 0 0 {name=p4 lab=GN}
C {opin.sym} -540 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -540 -180 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -560 -140 0 0 {name=p7 lab=VBP}
C {ipin.sym} -560 -100 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -560 -60 0 0 {name=p9 lab=IREF}
C {ipin.sym} -560 -20 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -560 20 0 0 {name=p11 lab=CMC}
