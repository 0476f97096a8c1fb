dr bench of the LNA: THD of a 100 Hz tone stepped up in amplitude, with the bridge attached
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* vntol and the iteration counts as in op.sp, whose comment gives the reason
.option vntol=1e-4 itl1=1000 itl2=1000

.param supply={vdd}
v_supply vdd 0 dc {supply}
i_reference vdd iref dc 1n
xlna vdd 0 inp inn outp outn iref lna
c_load_p outp 0 1p
c_load_n outn 0 1p

* VIN steps up by one ratio every step_periods periods, at a zero crossing
* of the tone, from 3 mV to 0.33 V. benches/dr.py reads these values back
* from the log and replaces this line for its run around the 1% point.
.param frequency=100 step_periods=4 first_amplitude=3m ratio=1.6 steps=11
.param step_time={step_periods/frequency}
.csparam frequency={frequency} step_time={step_time} first_amplitude={first_amplitude} ratio={ratio}
.csparam steps={steps} stop_time={steps*step_time}
b_tone vin 0 v = {first_amplitude} * pow({ratio}, floor(time/{step_time} + 1e-6)) * sin(2*pi*{frequency}*time)

* bridge in its Thevenin form, VIN/2 on each side behind Cs = 2 Cd + Cpar
.param source_capacitance=0.5p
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
* a step ceiling of 200 points a period, which benches/dr.py resamples
tran 50u $&stop_time 0 50u
set filetype=ascii
write dr_staircase.raw v(vin) v(outp) v(outn)
echo "staircase frequency $&frequency"
echo "staircase step_time $&step_time"
echo "staircase first_amplitude $&first_amplitude"
echo "staircase ratio $&ratio"
echo "staircase steps $&steps"
.endc
.end
