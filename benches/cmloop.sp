common-mode loop bench of the LNA: CMFB loop gain through a probe between the CMFB and the OTA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-17 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* vntol and the iteration counts as in op.sp, whose comment gives the reason
.option vntol=1e-4 itl1=1000 itl2=1000

.param supply={vdd}
v_supply vdd 0 dc {supply}
i_reference vdd iref dc 1n

* CMC is an inner net of lna, so the bench drives lna_open, the same
* amplifier with the OTA's gates and its CMC pin on ports of their own.
* The OTA's gates are joined here.

xlna vdd 0 inp inn outp outn iref gp gn gp gn cmc ota_cmc lna_open
c_load_p outp 0 1p
c_load_n outn 0 1p

* bridge in its Thevenin form as in noise.sp, VIN at AC ground
.param source_capacitance=0.5p
v_in vin 0 dc 0
e_bridge_p bridge_p 0 vin 0 0.5
e_bridge_n bridge_n 0 vin 0 -0.5
c_source_p bridge_p inp {source_capacitance}
c_source_n bridge_n inn {source_capacitance}

* probe in the break between the CMFB's output and the OTA's steered sinks:
* a series source from the CMFB's side to the probe node, an ammeter from
* the probe node to the OTA's CMC pin and a current into the probe node; the
* control section turns on the series source for one run and the current for
* the other
v_probe probe cmc dc 0 ac 1
v_forward probe ota_cmc dc 0
i_probe 0 probe dc 0 ac 1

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
.nodeset v(gp)={0.4*supply} v(gn)={0.4*supply} v(outp)={0.4*supply} v(outn)={0.4*supply}
* The servo integrates on VT; from a start at 0 V the first operating point
* needs gmin stepping and takes several times as long.
.nodeset v(xlna.xota.vt)={0.33*supply}

.control
set num_threads=1
* no transient operating point, as in op.sp
optran 1 1 1 0 0 0
set filetype=ascii

* voltage injection
alter @i_probe[acmag] = 0
ac dec 50 1 10meg
write cmloop_voltage.raw v(cmc) v(ota_cmc) v(outp) v(outn) i(v_probe) i(v_forward)

* current injection
alter @v_probe[acmag] = 0
alter @i_probe[acmag] = 1
ac dec 50 1 10meg
write cmloop_current.raw v(cmc) v(ota_cmc) v(outp) v(outn) i(v_probe) i(v_forward)
.endc
.end
