v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCM is made inside by the divider XVCM, and no bench supplies it. A bench drives 1 nA from VDD into IREF.} -960 600 0 0 0.3 0.3 {}
N -760 20 -800 20 {lab=INP}
N -760 60 -800 60 {lab=INN}
N -520 20 -480 20 {lab=VSS}
N -520 60 -480 60 {lab=VSS}
N -640 120 -640 140 {lab=VSS}
N -280 20 -320 20 {lab=INP}
N -280 60 -320 60 {lab=INN}
N -40 -20 0 -20 {lab=GP}
N -40 20 0 20 {lab=GN}
N -40 60 0 60 {lab=OUTP}
N -40 100 0 100 {lab=OUTN}
N -160 140 -160 160 {lab=VSS}
N 200 0 160 0 {lab=GP}
N 200 80 160 80 {lab=GN}
N 520 0 560 0 {lab=OUTP}
N 520 80 560 80 {lab=OUTN}
N 360 -80 360 -100 {lab=VDD}
N 260 160 260 200 {lab=VSS}
N 300 160 300 200 {lab=VBP}
N 340 160 340 200 {lab=VBPC}
N 380 160 380 200 {lab=IREF}
N 420 160 420 200 {lab=VBNC}
N 460 160 460 200 {lab=CMC}
N 240 -280 200 -280 {lab=GP}
N 240 -240 200 -240 {lab=GN}
N 480 -280 520 -280 {lab=OUTN}
N 480 -240 520 -240 {lab=OUTP}
N 320 -340 320 -360 {lab=VPR}
N 400 -340 400 -360 {lab=VCM}
N 360 -180 360 -160 {lab=VSS}
N 740 0 700 0 {lab=OUTP}
N 740 40 700 40 {lab=OUTN}
N 740 80 700 80 {lab=VCM}
N 1020 40 1060 40 {lab=CMC}
N 880 -60 880 -80 {lab=VDD}
N 880 140 880 160 {lab=VSS}
N 820 140 820 160 {lab=VBP}
N 940 140 940 160 {lab=VPS}
N -520 340 -520 320 {lab=VDD}
N -520 500 -520 520 {lab=VSS}
N -420 420 -380 420 {lab=VCM}
N -240 380 -280 380 {lab=IREF}
N -240 460 -280 460 {lab=VCM}
N 0 360 40 360 {lab=VBP}
N 0 400 40 400 {lab=VBPC}
N 0 440 40 440 {lab=VBNC}
N 0 480 40 480 {lab=VPR}
N 0 500 40 500 {lab=VPS}
N -120 300 -120 280 {lab=VDD}
N -120 540 -120 560 {lab=VSS}
C {lna_input_res.sym} -640 40 0 0 {name=XIN}
C {lna_cap_array.sym} -160 40 0 0 {name=XCAP}
C {lna_ota.sym} 360 40 0 0 {name=XOTA}
C {lna_pseudores.sym} 360 -260 0 0 {name=XFB}
C {lna_cmfb.sym} 880 40 0 0 {name=XCMFB}
C {lna_vcm.sym} -520 420 0 0 {name=XVCM}
C {lna_bias.sym} -120 420 0 0 {name=XBIAS}
C {lab_pin.sym} -800 20 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -800 60 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -480 20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -640 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 20 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} -320 60 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 -20 0 1 {name=l8 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 20 0 1 {name=l9 sig_type=std_logic lab=GN}
C {lab_pin.sym} 0 60 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 100 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -160 160 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} 160 80 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 560 0 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 560 80 0 1 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 -100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 200 1 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 200 1 1 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 200 1 1 {name=l20 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 200 1 1 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 200 1 1 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 460 200 1 1 {name=l23 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 200 -280 0 0 {name=l24 sig_type=std_logic lab=GP}
C {lab_pin.sym} 200 -240 0 0 {name=l25 sig_type=std_logic lab=GN}
C {lab_pin.sym} 520 -280 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 -240 0 1 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -360 0 0 {name=l28 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 400 -360 0 0 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 360 -160 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 40 0 0 {name=l32 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 80 0 0 {name=l33 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 40 0 1 {name=l34 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 880 -80 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 160 0 0 {name=l38 sig_type=std_logic lab=VPS}
C {lab_pin.sym} -520 320 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 520 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 420 0 1 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -280 380 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -280 460 0 0 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 40 360 0 1 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 40 400 0 1 {name=l45 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 40 440 0 1 {name=l46 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 40 480 0 1 {name=l47 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 40 500 0 1 {name=l50 sig_type=std_logic lab=VPS}
C {lab_pin.sym} -120 280 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 560 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {iopin.sym} -940 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -940 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -960 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -960 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -940 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -940 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -960 -60 0 0 {name=p7 lab=IREF}
