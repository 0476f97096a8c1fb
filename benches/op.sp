op bench of the LNA: quiescent current, VCM and the output common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-17 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* A double near 0.7 V holds a voltage to about 1e-16 V, which the kit's body
* resistors turn into attoamperes on nodes of 1e-14 S, so the pseudo-resistor
* nodes move by a fraction of a millivolt from one Newton iteration to the
* next. vntol of 0.1 mV lets them converge; itl1 and itl2 bound the Newton
* iterations of the first try and of each gmin step.
.option vntol=1e-4 itl1=1000 itl2=1000

.param supply={vdd}
v_supply vdd 0 dc {supply}
i_reference vdd iref dc 1n
xlna vdd 0 inp inn outp outn iref lna

* n-well diode of every pseudo-resistor element, as drawn; Magic extracts none
x_well_fb_p1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_p2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_n1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_n2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_p1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_p2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_n1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_n2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
* the wells of the input stacks sit on VSS, as does the substrate
x_well_in_p1 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p2 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p3 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p4 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n1 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n2 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n3 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n4 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3

.nodeset v(xlna.xvcm.t1)={0.2*supply} v(xlna.vcm)={0.4*supply} v(xlna.xvcm.t3)={0.6*supply} v(xlna.xvcm.t4)={0.8*supply}
.nodeset v(xlna.gp)={0.4*supply} v(xlna.gn)={0.4*supply} v(outp)={0.4*supply} v(outn)={0.4*supply}
* The servo integrates on VT; from a start at 0 V the first operating point
* needs gmin stepping and takes several times as long.
.nodeset v(xlna.xota.vt)={0.33*supply}

.control
set num_threads=1
* Newton, then gmin and source stepping, and no transient operating point:
* ngspice would otherwise fall back on one and report success (DR-18)
optran 1 1 1 0 0 0
op

let iq = -i(v_supply) * 1e9
let vcm = v(xlna.vcm)
let vout_cm = (v(outp) + v(outn)) / 2
echo "iq_na = $&iq"
echo "vcm_v = $&vcm"
echo "vout_cm_v = $&vout_cm"

* branches from VDD, the first device of each
let reference = @i_reference[current] * 1e9
let divider = @m.xlna.xvcm.xm5.msky130_fd_pr__pfet_01v8[id] * 1e9
let bias = (@m.xlna.xbias.xbp.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xlna.xbias.xpc1.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xlna.xbias.xpr1.xm1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let tail = @m.xlna.xota.xtail.xm1.msky130_fd_pr__pfet_01v8[id] * 1e9
let sources = (@m.xlna.xota.xpsp.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xlna.xota.xpsn.xm1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let cmfb = @m.xlna.xcmfb.xct.xm1.msky130_fd_pr__pfet_01v8[id] * 1e9
let servo = @m.xlna.xota.xst1.xm1.msky130_fd_pr__pfet_01v8[id] * 1e9
echo "branch_reference_na = $&reference"
echo "branch_divider_na = $&divider"
echo "branch_bias_na = $&bias"
echo "branch_tail_na = $&tail"
echo "branch_sources_na = $&sources"
echo "branch_cmfb_na = $&cmfb"
echo "branch_servo_na = $&servo"
.endc
.end
