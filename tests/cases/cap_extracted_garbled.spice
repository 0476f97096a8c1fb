* a wiring capacitor whose value is not a number
.subckt lna_cap_array INP INN GP GN OUTP OUTN VSS
X0 GP INP sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 INP GP 4.5x19e-14
.ends lna_cap_array
