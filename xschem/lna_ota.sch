v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The IREF port carries VBN, the gate of the IREF diode in lna_bias, which the fixed sinks mirror.
DP folds into the OUTN branch and DN into the OUTP branch, so GP rising lowers OUTN.
The common-mode servo compares CMC with VBN and charges the gates of the servo elements on VT,
so that the steered sinks carry a fixed unit's current and the CMFB's error pair stays balanced.} -560 240 0 0 0.3 0.3 {}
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
C {lna_nstack.sym} 1600 -100 0 0 {name=XSVP1 m="tcleval([lna_size servo.element_m])"}
N 1620 -140 1620 -160 {lab=DP}
C {lab_pin.sym} 1620 -160 0 0 {name=l42 sig_type=std_logic lab=DP}
N 1620 -60 1620 -40 {lab=VSS}
C {lab_pin.sym} 1620 -40 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1560 -100 1520 -100 {lab=VT}
C {lab_pin.sym} 1520 -100 0 0 {name=l44 sig_type=std_logic lab=VT}
N 1640 -100 1680 -100 {lab=VSS}
C {lab_pin.sym} 1680 -100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lna_nstack.sym} 1840 -100 0 0 {name=XSVN1 m="tcleval([lna_size servo.element_m])"}
N 1860 -140 1860 -160 {lab=DN}
C {lab_pin.sym} 1860 -160 0 0 {name=l46 sig_type=std_logic lab=DN}
N 1860 -60 1860 -40 {lab=VSS}
C {lab_pin.sym} 1860 -40 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1800 -100 1760 -100 {lab=VT}
C {lab_pin.sym} 1760 -100 0 0 {name=l48 sig_type=std_logic lab=VT}
N 1880 -100 1920 -100 {lab=VSS}
C {lab_pin.sym} 1920 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lna_pstack.sym} 2120 -340 0 0 {name=XST1 m=1}
N 2140 -380 2140 -400 {lab=VDD}
C {lab_pin.sym} 2140 -400 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 2140 -300 2140 -280 {lab=ST1}
C {lab_pin.sym} 2140 -280 0 0 {name=l51 sig_type=std_logic lab=ST1}
N 2080 -340 2040 -340 {lab=VBP}
C {lab_pin.sym} 2040 -340 0 0 {name=l52 sig_type=std_logic lab=VBP}
N 2160 -340 2200 -340 {lab=VDD}
C {lab_pin.sym} 2200 -340 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 -180 0 0 {name=XST2 m=1}
N 2140 -220 2140 -240 {lab=ST1}
C {lab_pin.sym} 2140 -240 0 0 {name=l54 sig_type=std_logic lab=ST1}
N 2140 -140 2140 -120 {lab=ST2}
C {lab_pin.sym} 2140 -120 0 0 {name=l55 sig_type=std_logic lab=ST2}
N 2080 -180 2040 -180 {lab=VBP}
C {lab_pin.sym} 2040 -180 0 0 {name=l56 sig_type=std_logic lab=VBP}
N 2160 -180 2200 -180 {lab=VDD}
C {lab_pin.sym} 2200 -180 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 -20 0 0 {name=XST3 m=1}
N 2140 -60 2140 -80 {lab=ST2}
C {lab_pin.sym} 2140 -80 0 0 {name=l58 sig_type=std_logic lab=ST2}
N 2140 20 2140 40 {lab=ST3}
C {lab_pin.sym} 2140 40 0 0 {name=l59 sig_type=std_logic lab=ST3}
N 2080 -20 2040 -20 {lab=VBP}
C {lab_pin.sym} 2040 -20 0 0 {name=l60 sig_type=std_logic lab=VBP}
N 2160 -20 2200 -20 {lab=VDD}
C {lab_pin.sym} 2200 -20 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 140 0 0 {name=XST4 m=1}
N 2140 100 2140 80 {lab=ST3}
C {lab_pin.sym} 2140 80 0 0 {name=l62 sig_type=std_logic lab=ST3}
N 2140 180 2140 200 {lab=ST4}
C {lab_pin.sym} 2140 200 0 0 {name=l63 sig_type=std_logic lab=ST4}
N 2080 140 2040 140 {lab=VBP}
C {lab_pin.sym} 2040 140 0 0 {name=l64 sig_type=std_logic lab=VBP}
N 2160 140 2200 140 {lab=VDD}
C {lab_pin.sym} 2200 140 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 300 0 0 {name=XST5 m=1}
N 2140 260 2140 240 {lab=ST4}
C {lab_pin.sym} 2140 240 0 0 {name=l66 sig_type=std_logic lab=ST4}
N 2140 340 2140 360 {lab=ST5}
C {lab_pin.sym} 2140 360 0 0 {name=l67 sig_type=std_logic lab=ST5}
N 2080 300 2040 300 {lab=VBP}
C {lab_pin.sym} 2040 300 0 0 {name=l68 sig_type=std_logic lab=VBP}
N 2160 300 2200 300 {lab=VDD}
C {lab_pin.sym} 2200 300 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 460 0 0 {name=XST6 m=1}
N 2140 420 2140 400 {lab=ST5}
C {lab_pin.sym} 2140 400 0 0 {name=l70 sig_type=std_logic lab=ST5}
N 2140 500 2140 520 {lab=ST6}
C {lab_pin.sym} 2140 520 0 0 {name=l71 sig_type=std_logic lab=ST6}
N 2080 460 2040 460 {lab=VBP}
C {lab_pin.sym} 2040 460 0 0 {name=l72 sig_type=std_logic lab=VBP}
N 2160 460 2200 460 {lab=VDD}
C {lab_pin.sym} 2200 460 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 620 0 0 {name=XST7 m=1}
N 2140 580 2140 560 {lab=ST6}
C {lab_pin.sym} 2140 560 0 0 {name=l74 sig_type=std_logic lab=ST6}
N 2140 660 2140 680 {lab=ST7}
C {lab_pin.sym} 2140 680 0 0 {name=l75 sig_type=std_logic lab=ST7}
N 2080 620 2040 620 {lab=VBP}
C {lab_pin.sym} 2040 620 0 0 {name=l76 sig_type=std_logic lab=VBP}
N 2160 620 2200 620 {lab=VDD}
C {lab_pin.sym} 2200 620 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lna_pstack.sym} 2120 780 0 0 {name=XST8 m=1}
N 2140 740 2140 720 {lab=ST7}
C {lab_pin.sym} 2140 720 0 0 {name=l78 sig_type=std_logic lab=ST7}
N 2140 820 2140 840 {lab=TS}
C {lab_pin.sym} 2140 840 0 0 {name=l79 sig_type=std_logic lab=TS}
N 2080 780 2040 780 {lab=VBP}
C {lab_pin.sym} 2040 780 0 0 {name=l80 sig_type=std_logic lab=VBP}
N 2160 780 2200 780 {lab=VDD}
C {lab_pin.sym} 2200 780 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MSA
L="tcleval([lna_size servo.pair.L])"
W="tcleval([lna_size servo.pair.W])"
nf=1
mult="tcleval([lna_size servo.pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2420 -330 2420 -360 {lab=TS}
C {lab_pin.sym} 2420 -360 0 0 {name=l82 sig_type=std_logic lab=TS}
N 2420 -270 2420 -240 {lab=SD}
C {lab_pin.sym} 2420 -240 0 0 {name=l83 sig_type=std_logic lab=SD}
N 2380 -300 2340 -300 {lab=CMC}
C {lab_pin.sym} 2340 -300 0 0 {name=l84 sig_type=std_logic lab=CMC}
N 2420 -300 2460 -300 {lab=TS}
C {lab_pin.sym} 2460 -300 0 1 {name=l85 sig_type=std_logic lab=TS}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -300 0 0 {name=MSB
L="tcleval([lna_size servo.pair.L])"
W="tcleval([lna_size servo.pair.W])"
nf=1
mult="tcleval([lna_size servo.pair.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2660 -330 2660 -360 {lab=TS}
C {lab_pin.sym} 2660 -360 0 0 {name=l86 sig_type=std_logic lab=TS}
N 2660 -270 2660 -240 {lab=VT}
C {lab_pin.sym} 2660 -240 0 0 {name=l87 sig_type=std_logic lab=VT}
N 2620 -300 2580 -300 {lab=IREF}
C {lab_pin.sym} 2580 -300 0 0 {name=l88 sig_type=std_logic lab=IREF}
N 2660 -300 2700 -300 {lab=TS}
C {lab_pin.sym} 2700 -300 0 1 {name=l89 sig_type=std_logic lab=TS}
C {lna_nstack.sym} 2420 -60 0 0 {name=XSD m=1}
N 2440 -100 2440 -120 {lab=SD}
C {lab_pin.sym} 2440 -120 0 0 {name=l90 sig_type=std_logic lab=SD}
N 2440 -20 2440 0 {lab=VSS}
C {lab_pin.sym} 2440 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 2380 -60 2340 -60 {lab=SD}
C {lab_pin.sym} 2340 -60 0 0 {name=l92 sig_type=std_logic lab=SD}
N 2460 -60 2500 -60 {lab=VSS}
C {lab_pin.sym} 2500 -60 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lna_nstack.sym} 2660 -60 0 0 {name=XSM m=1}
N 2680 -100 2680 -120 {lab=VT}
C {lab_pin.sym} 2680 -120 0 0 {name=l94 sig_type=std_logic lab=VT}
N 2680 -20 2680 0 {lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2620 -60 2580 -60 {lab=SD}
C {lab_pin.sym} 2580 -60 0 0 {name=l96 sig_type=std_logic lab=SD}
N 2700 -60 2740 -60 {lab=VSS}
C {lab_pin.sym} 2740 -60 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -300 0 0 {name=MSC
L="tcleval([lna_size servo.cap.L])"
W="tcleval([lna_size servo.cap.W])"
nf=1
mult="tcleval([lna_size servo.cap.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2900 -330 2900 -360 {lab=VSS}
C {lab_pin.sym} 2900 -360 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 2900 -270 2900 -240 {lab=VSS}
C {lab_pin.sym} 2900 -240 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 2860 -300 2820 -300 {lab=VT}
C {lab_pin.sym} 2820 -300 0 0 {name=l100 sig_type=std_logic lab=VT}
N 2900 -300 2940 -300 {lab=VSS}
C {lab_pin.sym} 2940 -300 0 1 {name=l101 sig_type=std_logic lab=VSS}
