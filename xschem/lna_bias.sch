v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF is VBN, the gate of every fixed nfet sink. IREF comes from outside, so no branch can rest at zero current
and no start-up device is drawn. All pfet units sit in n-wells on VDD.} -420 180 0 0 0.3 0.3 {}
N 20 -160 20 -220 {lab=IREF}
N 20 -80 20 -40 {lab=M1}
N 20 40 20 60 {lab=VSS}
N -40 -120 -80 -120 {lab=IREF}
N 40 -120 80 -120 {lab=VSS}
N -40 0 -80 0 {lab=IREF}
N 40 0 80 0 {lab=VSS}
N 340 -640 340 -660 {lab=VDD}
N 280 -600 240 -600 {lab=VBP}
N 360 -600 400 -600 {lab=VDD}
N 340 -560 340 -40 {lab=VBP}
N 280 0 240 0 {lab=IREF}
N 360 0 400 0 {lab=VSS}
N 340 40 340 60 {lab=VSS}
N 660 -640 660 -660 {lab=VDD}
N 660 -560 660 -520 {lab=A1}
N 600 -600 560 -600 {lab=VBP}
N 680 -600 720 -600 {lab=VDD}
N 600 -480 560 -480 {lab=VBP}
N 680 -480 720 -480 {lab=VDD}
N 660 -440 660 -150 {lab=VBNC}
N 620 -120 580 -120 {lab=VBNC}
N 660 -120 700 -120 {lab=VSS}
N 660 -90 660 -40 {lab=X}
N 600 0 560 0 {lab=VBNC}
N 680 0 720 0 {lab=VSS}
N 660 40 660 80 {lab=X1}
N 980 -640 980 -660 {lab=VDD}
N 920 -600 880 -600 {lab=VBPC}
N 1000 -600 1040 -600 {lab=VDD}
N 980 -560 980 -160 {lab=VBPC}
N 980 -80 980 -40 {lab=B1}
N 920 -120 880 -120 {lab=IREF}
N 1000 -120 1040 -120 {lab=VSS}
N 920 0 880 0 {lab=IREF}
N 1000 0 1040 0 {lab=VSS}
N 980 40 980 60 {lab=VSS}
N 1300 -280 1300 -300 {lab=VDD}
N 1300 -120 1300 -100 {lab=VSS}
N 1180 -200 1140 -200 {lab=VCM}
N 1420 -200 1460 -200 {lab=VPR}
N 1300 -20 1300 -40 {lab=VDD}
N 1300 140 1300 160 {lab=VSS}
N 1180 60 1140 60 {lab=VCM}
N 1420 60 1460 60 {lab=VPS}
C {lna_nstack.sym} 0 -120 0 0 {name=XIR1 m=1}
C {lna_nstack.sym} 0 0 0 0 {name=XIR2 m=1}
C {lna_pstack.sym} 320 -600 0 0 {name=XBP m=1}
C {lna_nstack.sym} 320 0 0 0 {name=XBN m=1}
C {lna_pstack.sym} 640 -600 0 0 {name=XPC1 m=1}
C {lna_pstack.sym} 640 -480 0 0 {name=XPC2 m=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -120 0 0 {name=MCR
L="tcleval([lna_size bias.ncascode_replica.L])"
W="tcleval([lna_size bias.ncascode_replica.W])"
nf=1
mult="tcleval([lna_size bias.ncascode_replica.m])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lna_nstack.sym} 640 0 0 0 {name=XSR1 m=1}
C {lna_nstack.sym} 960 -120 0 0 {name=XNC1 m=1}
C {lna_nstack.sym} 960 0 0 0 {name=XNC2 m=1}
C {lna_pstack.sym} 960 -600 0 0 {name=XPR1 m=1}
C {lna_prbias.sym} 1300 -200 0 0 {name=XPRB}
C {lna_psbias.sym} 1300 60 0 0 {name=XPSB}
C {lab_pin.sym} 20 -220 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=M1}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -120 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -660 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -600 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 -600 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -560 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 0 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -660 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -560 0 0 {name=l16 sig_type=std_logic lab=A1}
C {lab_pin.sym} 560 -600 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -480 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -480 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -440 0 0 {name=l21 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 580 -120 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 700 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -90 0 0 {name=l24 sig_type=std_logic lab=X}
C {lab_pin.sym} 560 0 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 60 0 0 {name=l27 sig_type=std_logic lab=X1}
C {lna_nstack.sym} 640 120 0 0 {name=XSR2 m=1}
C {lna_nstack.sym} 640 240 0 0 {name=XSR3 m=1}
N 600 120 560 120 {lab=VBNC}
N 680 120 720 120 {lab=VSS}
N 660 160 660 200 {lab=X2}
N 600 240 560 240 {lab=VBNC}
N 680 240 720 240 {lab=VSS}
N 660 280 660 300 {lab=VSS}
C {lab_pin.sym} 560 120 0 0 {name=l60 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 120 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 180 0 0 {name=l62 sig_type=std_logic lab=X2}
C {lab_pin.sym} 560 240 0 0 {name=l63 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 300 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -660 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -600 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1040 -600 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -540 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 -80 0 0 {name=l41 sig_type=std_logic lab=B1}
C {lab_pin.sym} 880 -120 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 -120 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l44 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -300 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -200 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1460 -200 0 1 {name=l50 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 1300 -40 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 60 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1460 60 0 1 {name=l54 sig_type=std_logic lab=VPS}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=VCM}
C {opin.sym} -400 -540 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VBPC}
C {opin.sym} -400 -460 0 0 {name=p7 lab=VBNC}
C {opin.sym} -400 -420 0 0 {name=p8 lab=VPR}
C {opin.sym} -400 -380 0 0 {name=p9 lab=VPS}
