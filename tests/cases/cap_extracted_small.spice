* two input units and one feedback unit, with wiring
.subckt lna_cap_array INP INN GP GN OUTP OUTN VSS
X0 GP INP sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 GP INP sky130_fd_pr__cap_mim_m3_1
+ l=4.85 w=4.85
X2 GP OUTN sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 INP GP 2e-15
Cw1 GP OUTN 1.5f
Cw2 GN INP 1e-15
Rsubstrate untied_substrate 0 1m
.ends lna_cap_array
