offset bench of the LNA: DC differential voltage at the OTA inputs and at the outputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-17 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* vntol and the iteration counts as in op.sp, whose comment gives the reason
.option vntol=1e-4 itl1=1000 itl2=1000

.param supply={vdd}
v_supply vdd 0 dc {supply}
i_reference vdd iref dc 1n
xlna vdd 0 inp inn outp outn iref lna
c_load_p outp 0 1p
c_load_n outn 0 1p

* bridge in its Thevenin form, VIN/2 on each side behind Cs = 2 Cd + Cpar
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

.nodeset v(xlna.xvcm.t1)={0.2*supply} v(xlna.vcm)={0.4*supply} v(xlna.xvcm.t3)={0.6*supply} v(xlna.xvcm.t4)={0.8*supply}
.nodeset v(xlna.gp)={0.4*supply} v(xlna.gn)={0.4*supply} v(outp)={0.4*supply} v(outn)={0.4*supply}
.nodeset v(xlna.xota.vt)={0.33*supply}

.control
set num_threads=1
* no transient operating point, as in op.sp
optran 1 1 1 0 0 0
op

* The input is coupled through Cin, so the offset is referred to the OTA
* inputs, where the loop holds the OTA's own offset. The feedback stacks
* carry DC from each output to its OTA input with a transfer of about
* 0.16 at tt, so the offset alone splits the outputs by about six times
* itself; the stacks' own mismatch adds to that as far as the outputs'
* common mode sits from VCM.
let offset = (v(xlna.gp) - v(xlna.gn)) * 1e3
let vout_dm = (v(outp) - v(outn)) * 1e3
echo "offset_mv = $&offset"
echo "vout_dm_mv = $&vout_dm"
.endc
.end
