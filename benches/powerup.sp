power-up bench of the LNA: VDD from 0 V, the bias cell from zero and the output common mode settling to VCM
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* vntol and the iteration counts as in op.sp, whose comment gives the reason
.option vntol=1e-4 itl1=1000 itl2=1000
.option method=gear

* The supply ramps in 1 ms. powerup_post.py wants the output common mode in
* its band over the second half of the run, so a run of 1000 s reads settling
* times up to 500 s and fails a later one. The step ceiling is a 5000th of the
* run, and 'stop after' bounds the count of points.
.param ramp=1m stop=1000 points=5000
.csparam stop={stop}
.csparam step={stop/points}

.param supply={vdd}
v_supply vdd 0 dc {supply} pwl(0 0 {ramp} {supply})

* IREF comes from a pfet mirror on the same supply, which delivers its 1 nA
* only once VDD stands a few thermal voltages above IREF and never lifts IREF
* above VDD; a plain current source would drive IREF from a supply at 0 V
.param reference=1n
b_reference vdd iref i={reference}*(1-exp(-max(v(vdd,iref),0)/(8.617333e-5*(temper+273.15))))
xlna vdd 0 inp inn outp outn iref lna
c_load_p outp 0 1p
c_load_n outn 0 1p

* bridge in its Thevenin form as in noise.sp, at rest
.param source_capacitance=0.5p
v_in vin 0 dc 0
e_bridge_p bridge_p 0 vin 0 0.5
e_bridge_n bridge_n 0 vin 0 -0.5
c_source_p bridge_p inp {source_capacitance}
c_source_n bridge_n inn {source_capacitance}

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

* No .nodeset here: with uic ngspice loads nodeset values as the starting
* voltages, and every node must start at 0 V.

.control
set num_threads=1
optran 1 1 1 0 0 0
save v(vdd) v(iref) v(xlna.vcm) v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.vpr) v(xlna.vbp) v(xlna.vbnc) v(xlna.vbpc) v(xlna.cmc) v(xlna.xcmfb.cms) i(v_supply)
stop after 20000
* uic starts every node, the inner nodes of every stack among them, at 0 V
* without an operating point, which at a supply of 0 V would only solve for
* those zeros through the gmin of floating nodes
tran $&step $&stop 0 $&step uic
rusage traniter tranpoints

* the post script takes the planned end from the raw file, so that a run
* halted by its step count cannot pass on a cut waveform
let planned_stop = 0 * time + stop
set filetype=ascii
write powerup.raw v(vdd) v(iref) v(xlna.vcm) v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.vpr) v(xlna.vbp) v(xlna.vbnc) v(xlna.vbpc) v(xlna.cmc) v(xlna.xcmfb.cms) i(v_supply) planned_stop
.endc
.end
