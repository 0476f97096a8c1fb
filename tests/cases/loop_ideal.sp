ideal differential loop, probed by the probe lines and the control section of benches/loop.sp
* An integrator closed through a feedback resistor onto a gate capacitance
* has the loop gain wu/s / (1 + s rf cg), wu being the integrator's own
* unity crossing. With wu = sqrt(2) / (rf cg) the loop crosses unity at
* 1 / (2 pi rf cg) = 1 kHz with 45 degrees of phase margin, and the
* integrator, which stands for the OTA, crosses at sqrt(2) kHz. Buffers keep
* the feedback resistors off the outputs.
* the kit's compatibility mode knows no pi
.param two_pi=6.283185307179586 crossing=1k rf=1meg co=1p
.param cg={1/(two_pi*crossing*rf)} gm={sqrt(2)*two_pi*crossing*co/2}

.subckt lna_open vdd vss inp inn outp outn iref gp gn ota_gp ota_gn cmc ota_cmc
g_stage outn outp ota_gp ota_gn {gm}
c_out_p outp vss {co}
c_out_n outn vss {co}
r_leak_p outp vss 1e15
r_leak_n outn vss 1e15
e_return_p return_p vss outn vss 1
e_return_n return_n vss outp vss 1
r_feedback_p return_p gp {rf}
r_feedback_n return_n gn {rf}
c_gate_p ota_gp vss {cg}
c_gate_n ota_gn vss {cg}

* ports that the ideal loop leaves unused
r_vdd vdd vss 1meg
r_inp inp vss 1meg
r_inn inn vss 1meg
r_iref iref vss 1meg
r_cmc cmc vss 1meg
r_ota_cmc ota_cmc vss 1meg
.ends lna_open
