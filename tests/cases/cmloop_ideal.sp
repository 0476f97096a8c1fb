ideal common-mode loop, probed by the probe lines and the control section of benches/cmloop.sp
* An inverting integrator closed through a feedback resistor onto a gate
* capacitance has the loop gain wu/s / (1 + s rf cg). With
* wu = 2 / (3 rf cg) the loop crosses unity at 1 / (sqrt(3) 2 pi rf cg),
* 1.732 kHz for a pole at 3 kHz, with 60 degrees of phase margin.
* the kit's compatibility mode knows no pi
.param two_pi=6.283185307179586 pole=3k rf=1meg co=1p
.param cg={1/(two_pi*pole*rf)} gm={2*two_pi*pole*co/3}

.subckt lna_open vdd vss inp inn outp outn iref gp gn ota_gp ota_gn cmc ota_cmc
g_stage outp vss ota_cmc vss {gm}
c_out outp vss {co}
r_leak outp vss 1e15
e_return return vss outp vss 1
r_feedback return cmc {rf}
c_gate ota_cmc vss {cg}

* ports that the ideal loop leaves unused
r_vdd vdd vss 1meg
r_inp inp vss 1meg
r_inn inn vss 1meg
r_outn outn vss 1meg
r_iref iref vss 1meg
r_gp gp vss 1meg
r_gn gn vss 1meg
r_ota_gp ota_gp vss 1meg
r_ota_gn ota_gn vss 1meg
.ends lna_open
