v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top plate (capm) is the first terminal. The dummy ring at VSS is in the layout only.} -260 200 0 0 0.3 0.3 {}
N 0 -80 0 -30 {lab=GP}
N 0 30 0 80 {lab=INP}
N 160 -80 160 -30 {lab=GN}
N 160 30 160 80 {lab=INN}
N 320 -80 320 -30 {lab=GP}
N 320 30 320 80 {lab=OUTN}
N 480 -80 480 -30 {lab=GN}
N 480 30 480 80 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cin_p
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cap_array.cin_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=Cin_n
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cap_array.cin_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=Cf_p
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cap_array.cf_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Cf_n
W="tcleval([lna_size cap_array.W])"
L="tcleval([lna_size cap_array.L])"
MF="tcleval([lna_size cap_array.cf_m])"
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 160 -80 0 0 {name=l3 sig_type=std_logic lab=GN}
C {lab_pin.sym} 160 80 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -80 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 80 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 -80 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 480 80 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {ipin.sym} -260 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -260 -80 0 0 {name=p2 lab=INN}
C {iopin.sym} -240 -40 0 0 {name=p3 lab=GP}
C {iopin.sym} -240 0 0 0 {name=p4 lab=GN}
C {iopin.sym} -240 40 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -240 80 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -240 120 0 0 {name=p7 lab=VSS}
