noise bench of the LNA: input-referred noise and flicker corner, with the bridge attached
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
v_in vin 0 dc 0 ac 1
e_bridge_p bridge_p 0 vin 0 0.5
e_bridge_n bridge_n 0 vin 0 -0.5
c_source_p bridge_p inp {source_capacitance}
c_source_n bridge_n inn {source_capacitance}

* The kit's BSIM4 junctions carry no noise, its well diode gives only 2qI,
* which vanishes at zero bias, and its gate-biased channels give far less
* than 4kT G. Each of these conductances therefore gets a noise-only
* injector of 4kT G, with G read from the kit at this corner and
* temperature once the operating point is known.
.subckt noise_injector node reference g=1e-12
r_noise inner reference {1/g}
v_hold inner reference dc 0
f_copy node reference v_hold 1
.ends noise_injector

* one pseudo-resistor element as drawn, on nodes of its own that follow
* the element's terminals; it reads the element's junction and channel
* conductances without loading the amplifier
.subckt element_replica d g s b
e_drain rd 0 d 0 1
e_gate rg 0 g 0 1
e_source rs 0 s 0 1
e_body rb 0 b 0 1
x_device rd rg rs rb sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends element_replica

* n-well diode of every pseudo-resistor element, as drawn; Magic extracts none
x_well_fb_p1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_p2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_n1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_fb_n2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_p1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_p2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_n1 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_sense_n2 0 xlna.vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
* the wells of the input stacks sit on VSS, as does the substrate, so these
* diodes carry nothing and need no injector
x_well_in_p1 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p2 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p3 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_p4 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n1 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n2 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n3 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3
x_well_in_n4 0 0 sky130_fd_pr__model__parasitic__diode_pd2nw area=10.9174 perim=14.3

* feedback stacks
x_replica_fb_p1 xlna.xfb.p1 xlna.vpr xlna.gp xlna.vcm element_replica
x_replica_fb_p2 xlna.xfb.p1 xlna.vpr outn xlna.vcm element_replica
x_replica_fb_n1 xlna.xfb.n1 xlna.vpr xlna.gn xlna.vcm element_replica
x_replica_fb_n2 xlna.xfb.n1 xlna.vpr outp xlna.vcm element_replica
x_source_fb_p1 xlna.gp xlna.vcm noise_injector
x_drain_fb_p1 xlna.xfb.p1 xlna.vcm noise_injector
x_channel_fb_p1 xlna.xfb.p1 xlna.gp noise_injector
x_source_fb_p2 outn xlna.vcm noise_injector
x_drain_fb_p2 xlna.xfb.p1 xlna.vcm noise_injector
x_channel_fb_p2 xlna.xfb.p1 outn noise_injector
x_source_fb_n1 xlna.gn xlna.vcm noise_injector
x_drain_fb_n1 xlna.xfb.n1 xlna.vcm noise_injector
x_channel_fb_n1 xlna.xfb.n1 xlna.gn noise_injector
x_source_fb_n2 outp xlna.vcm noise_injector
x_drain_fb_n2 xlna.xfb.n1 xlna.vcm noise_injector
x_channel_fb_n2 xlna.xfb.n1 outp noise_injector

* CMFB sense stacks
x_replica_sense_p1 xlna.xcmfb.xsense.p1 xlna.vps outp xlna.vcm element_replica
x_replica_sense_p2 xlna.xcmfb.xsense.p1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
x_replica_sense_n1 xlna.xcmfb.xsense.n1 xlna.vps outn xlna.vcm element_replica
x_replica_sense_n2 xlna.xcmfb.xsense.n1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
x_source_sense_p1 outp xlna.vcm noise_injector
x_drain_sense_p1 xlna.xcmfb.xsense.p1 xlna.vcm noise_injector
x_channel_sense_p1 xlna.xcmfb.xsense.p1 outp noise_injector
x_source_sense_p2 xlna.xcmfb.cms xlna.vcm noise_injector
x_drain_sense_p2 xlna.xcmfb.xsense.p1 xlna.vcm noise_injector
x_channel_sense_p2 xlna.xcmfb.xsense.p1 xlna.xcmfb.cms noise_injector
x_source_sense_n1 outn xlna.vcm noise_injector
x_drain_sense_n1 xlna.xcmfb.xsense.n1 xlna.vcm noise_injector
x_channel_sense_n1 xlna.xcmfb.xsense.n1 outn noise_injector
x_source_sense_n2 xlna.xcmfb.cms xlna.vcm noise_injector
x_drain_sense_n2 xlna.xcmfb.xsense.n1 xlna.vcm noise_injector
x_channel_sense_n2 xlna.xcmfb.xsense.n1 xlna.xcmfb.cms noise_injector

* input stacks
x_replica_in_p1 xlna.xin.p1 inp inp 0 element_replica
x_replica_in_p2 xlna.xin.p2 xlna.xin.p1 xlna.xin.p1 0 element_replica
x_replica_in_p3 xlna.xin.p2 xlna.xin.p3 xlna.xin.p3 0 element_replica
x_replica_in_p4 xlna.xin.p3 0 0 0 element_replica
x_replica_in_n1 xlna.xin.n1 inn inn 0 element_replica
x_replica_in_n2 xlna.xin.n2 xlna.xin.n1 xlna.xin.n1 0 element_replica
x_replica_in_n3 xlna.xin.n2 xlna.xin.n3 xlna.xin.n3 0 element_replica
x_replica_in_n4 xlna.xin.n3 0 0 0 element_replica
x_source_in_p1 inp 0 noise_injector
x_drain_in_p1 xlna.xin.p1 0 noise_injector
x_channel_in_p1 xlna.xin.p1 inp noise_injector
x_source_in_p2 xlna.xin.p1 0 noise_injector
x_drain_in_p2 xlna.xin.p2 0 noise_injector
x_channel_in_p2 xlna.xin.p2 xlna.xin.p1 noise_injector
x_source_in_p3 xlna.xin.p3 0 noise_injector
x_drain_in_p3 xlna.xin.p2 0 noise_injector
x_channel_in_p3 xlna.xin.p2 xlna.xin.p3 noise_injector
x_drain_in_p4 xlna.xin.p3 0 noise_injector
x_channel_in_p4 xlna.xin.p3 0 noise_injector
x_source_in_n1 inn 0 noise_injector
x_drain_in_n1 xlna.xin.n1 0 noise_injector
x_channel_in_n1 xlna.xin.n1 inn noise_injector
x_source_in_n2 xlna.xin.n1 0 noise_injector
x_drain_in_n2 xlna.xin.n2 0 noise_injector
x_channel_in_n2 xlna.xin.n2 xlna.xin.n1 noise_injector
x_source_in_n3 xlna.xin.n3 0 noise_injector
x_drain_in_n3 xlna.xin.n2 0 noise_injector
x_channel_in_n3 xlna.xin.n2 xlna.xin.n3 noise_injector
x_drain_in_n4 xlna.xin.n3 0 noise_injector
x_channel_in_n4 xlna.xin.n3 0 noise_injector

* wells on VCM
x_well_noise_fb_p1 xlna.vcm 0 noise_injector
x_well_noise_fb_p2 xlna.vcm 0 noise_injector
x_well_noise_fb_n1 xlna.vcm 0 noise_injector
x_well_noise_fb_n2 xlna.vcm 0 noise_injector
x_well_noise_sense_p1 xlna.vcm 0 noise_injector
x_well_noise_sense_p2 xlna.vcm 0 noise_injector
x_well_noise_sense_n1 xlna.vcm 0 noise_injector
x_well_noise_sense_n2 xlna.vcm 0 noise_injector

.nodeset v(xlna.xvcm.t1)={0.2*supply} v(xlna.vcm)={0.4*supply} v(xlna.xvcm.t3)={0.6*supply} v(xlna.xvcm.t4)={0.8*supply}
.nodeset v(xlna.gp)={0.4*supply} v(xlna.gn)={0.4*supply} v(outp)={0.4*supply} v(outn)={0.4*supply}
.nodeset v(xlna.xota.vt)={0.33*supply}

.control
set num_threads=1
* no transient operating point, as in op.sp
optran 1 1 1 0 0 0
op

* injector conductances at this operating point
alter @r.x_source_fb_p1.r_noise[resistance] = 1/@m.x_replica_fb_p1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_fb_p1.r_noise[resistance] = 1/@m.x_replica_fb_p1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_fb_p1.r_noise[resistance] = 1/@m.x_replica_fb_p1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_fb_p2.r_noise[resistance] = 1/@m.x_replica_fb_p2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_fb_p2.r_noise[resistance] = 1/@m.x_replica_fb_p2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_fb_p2.r_noise[resistance] = 1/@m.x_replica_fb_p2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_fb_n1.r_noise[resistance] = 1/@m.x_replica_fb_n1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_fb_n1.r_noise[resistance] = 1/@m.x_replica_fb_n1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_fb_n1.r_noise[resistance] = 1/@m.x_replica_fb_n1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_fb_n2.r_noise[resistance] = 1/@m.x_replica_fb_n2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_fb_n2.r_noise[resistance] = 1/@m.x_replica_fb_n2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_fb_n2.r_noise[resistance] = 1/@m.x_replica_fb_n2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_sense_p1.r_noise[resistance] = 1/@m.x_replica_sense_p1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_sense_p1.r_noise[resistance] = 1/@m.x_replica_sense_p1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_sense_p1.r_noise[resistance] = 1/@m.x_replica_sense_p1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_sense_p2.r_noise[resistance] = 1/@m.x_replica_sense_p2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_sense_p2.r_noise[resistance] = 1/@m.x_replica_sense_p2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_sense_p2.r_noise[resistance] = 1/@m.x_replica_sense_p2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_sense_n1.r_noise[resistance] = 1/@m.x_replica_sense_n1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_sense_n1.r_noise[resistance] = 1/@m.x_replica_sense_n1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_sense_n1.r_noise[resistance] = 1/@m.x_replica_sense_n1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_sense_n2.r_noise[resistance] = 1/@m.x_replica_sense_n2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_sense_n2.r_noise[resistance] = 1/@m.x_replica_sense_n2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_sense_n2.r_noise[resistance] = 1/@m.x_replica_sense_n2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_p1.r_noise[resistance] = 1/@m.x_replica_in_p1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_p1.r_noise[resistance] = 1/@m.x_replica_in_p1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_p1.r_noise[resistance] = 1/@m.x_replica_in_p1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_p2.r_noise[resistance] = 1/@m.x_replica_in_p2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_p2.r_noise[resistance] = 1/@m.x_replica_in_p2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_p2.r_noise[resistance] = 1/@m.x_replica_in_p2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_p3.r_noise[resistance] = 1/@m.x_replica_in_p3.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_p3.r_noise[resistance] = 1/@m.x_replica_in_p3.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_p3.r_noise[resistance] = 1/@m.x_replica_in_p3.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_drain_in_p4.r_noise[resistance] = 1/@m.x_replica_in_p4.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_p4.r_noise[resistance] = 1/@m.x_replica_in_p4.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_n1.r_noise[resistance] = 1/@m.x_replica_in_n1.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_n1.r_noise[resistance] = 1/@m.x_replica_in_n1.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_n1.r_noise[resistance] = 1/@m.x_replica_in_n1.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_n2.r_noise[resistance] = 1/@m.x_replica_in_n2.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_n2.r_noise[resistance] = 1/@m.x_replica_in_n2.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_n2.r_noise[resistance] = 1/@m.x_replica_in_n2.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_source_in_n3.r_noise[resistance] = 1/@m.x_replica_in_n3.x_device.msky130_fd_pr__pfet_01v8[gbs]
alter @r.x_drain_in_n3.r_noise[resistance] = 1/@m.x_replica_in_n3.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_n3.r_noise[resistance] = 1/@m.x_replica_in_n3.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_drain_in_n4.r_noise[resistance] = 1/@m.x_replica_in_n4.x_device.msky130_fd_pr__pfet_01v8[gbd]
alter @r.x_channel_in_n4.r_noise[resistance] = 1/@m.x_replica_in_n4.x_device.msky130_fd_pr__pfet_01v8[gds]
alter @r.x_well_noise_fb_p1.r_noise[resistance] = 1/@d.x_well_fb_p1.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_fb_p2.r_noise[resistance] = 1/@d.x_well_fb_p2.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_fb_n1.r_noise[resistance] = 1/@d.x_well_fb_n1.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_fb_n2.r_noise[resistance] = 1/@d.x_well_fb_n2.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_sense_p1.r_noise[resistance] = 1/@d.x_well_sense_p1.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_sense_p2.r_noise[resistance] = 1/@d.x_well_sense_p2.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_sense_n1.r_noise[resistance] = 1/@d.x_well_sense_n1.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]
alter @r.x_well_noise_sense_n2.r_noise[resistance] = 1/@d.x_well_sense_n2.dsky130_fd_pr__model__parasitic__diode_pd2nw[gd]

* the conductance that each injector holds, read back
let g = 1/@r.x_source_fb_p1.r_noise[resistance]
echo "injector x_source_fb_p1 $&g"
let g = 1/@r.x_drain_fb_p1.r_noise[resistance]
echo "injector x_drain_fb_p1 $&g"
let g = 1/@r.x_channel_fb_p1.r_noise[resistance]
echo "injector x_channel_fb_p1 $&g"
let g = 1/@r.x_source_fb_p2.r_noise[resistance]
echo "injector x_source_fb_p2 $&g"
let g = 1/@r.x_drain_fb_p2.r_noise[resistance]
echo "injector x_drain_fb_p2 $&g"
let g = 1/@r.x_channel_fb_p2.r_noise[resistance]
echo "injector x_channel_fb_p2 $&g"
let g = 1/@r.x_source_fb_n1.r_noise[resistance]
echo "injector x_source_fb_n1 $&g"
let g = 1/@r.x_drain_fb_n1.r_noise[resistance]
echo "injector x_drain_fb_n1 $&g"
let g = 1/@r.x_channel_fb_n1.r_noise[resistance]
echo "injector x_channel_fb_n1 $&g"
let g = 1/@r.x_source_fb_n2.r_noise[resistance]
echo "injector x_source_fb_n2 $&g"
let g = 1/@r.x_drain_fb_n2.r_noise[resistance]
echo "injector x_drain_fb_n2 $&g"
let g = 1/@r.x_channel_fb_n2.r_noise[resistance]
echo "injector x_channel_fb_n2 $&g"
let g = 1/@r.x_source_sense_p1.r_noise[resistance]
echo "injector x_source_sense_p1 $&g"
let g = 1/@r.x_drain_sense_p1.r_noise[resistance]
echo "injector x_drain_sense_p1 $&g"
let g = 1/@r.x_channel_sense_p1.r_noise[resistance]
echo "injector x_channel_sense_p1 $&g"
let g = 1/@r.x_source_sense_p2.r_noise[resistance]
echo "injector x_source_sense_p2 $&g"
let g = 1/@r.x_drain_sense_p2.r_noise[resistance]
echo "injector x_drain_sense_p2 $&g"
let g = 1/@r.x_channel_sense_p2.r_noise[resistance]
echo "injector x_channel_sense_p2 $&g"
let g = 1/@r.x_source_sense_n1.r_noise[resistance]
echo "injector x_source_sense_n1 $&g"
let g = 1/@r.x_drain_sense_n1.r_noise[resistance]
echo "injector x_drain_sense_n1 $&g"
let g = 1/@r.x_channel_sense_n1.r_noise[resistance]
echo "injector x_channel_sense_n1 $&g"
let g = 1/@r.x_source_sense_n2.r_noise[resistance]
echo "injector x_source_sense_n2 $&g"
let g = 1/@r.x_drain_sense_n2.r_noise[resistance]
echo "injector x_drain_sense_n2 $&g"
let g = 1/@r.x_channel_sense_n2.r_noise[resistance]
echo "injector x_channel_sense_n2 $&g"
let g = 1/@r.x_source_in_p1.r_noise[resistance]
echo "injector x_source_in_p1 $&g"
let g = 1/@r.x_drain_in_p1.r_noise[resistance]
echo "injector x_drain_in_p1 $&g"
let g = 1/@r.x_channel_in_p1.r_noise[resistance]
echo "injector x_channel_in_p1 $&g"
let g = 1/@r.x_source_in_p2.r_noise[resistance]
echo "injector x_source_in_p2 $&g"
let g = 1/@r.x_drain_in_p2.r_noise[resistance]
echo "injector x_drain_in_p2 $&g"
let g = 1/@r.x_channel_in_p2.r_noise[resistance]
echo "injector x_channel_in_p2 $&g"
let g = 1/@r.x_source_in_p3.r_noise[resistance]
echo "injector x_source_in_p3 $&g"
let g = 1/@r.x_drain_in_p3.r_noise[resistance]
echo "injector x_drain_in_p3 $&g"
let g = 1/@r.x_channel_in_p3.r_noise[resistance]
echo "injector x_channel_in_p3 $&g"
let g = 1/@r.x_drain_in_p4.r_noise[resistance]
echo "injector x_drain_in_p4 $&g"
let g = 1/@r.x_channel_in_p4.r_noise[resistance]
echo "injector x_channel_in_p4 $&g"
let g = 1/@r.x_source_in_n1.r_noise[resistance]
echo "injector x_source_in_n1 $&g"
let g = 1/@r.x_drain_in_n1.r_noise[resistance]
echo "injector x_drain_in_n1 $&g"
let g = 1/@r.x_channel_in_n1.r_noise[resistance]
echo "injector x_channel_in_n1 $&g"
let g = 1/@r.x_source_in_n2.r_noise[resistance]
echo "injector x_source_in_n2 $&g"
let g = 1/@r.x_drain_in_n2.r_noise[resistance]
echo "injector x_drain_in_n2 $&g"
let g = 1/@r.x_channel_in_n2.r_noise[resistance]
echo "injector x_channel_in_n2 $&g"
let g = 1/@r.x_source_in_n3.r_noise[resistance]
echo "injector x_source_in_n3 $&g"
let g = 1/@r.x_drain_in_n3.r_noise[resistance]
echo "injector x_drain_in_n3 $&g"
let g = 1/@r.x_channel_in_n3.r_noise[resistance]
echo "injector x_channel_in_n3 $&g"
let g = 1/@r.x_drain_in_n4.r_noise[resistance]
echo "injector x_drain_in_n4 $&g"
let g = 1/@r.x_channel_in_n4.r_noise[resistance]
echo "injector x_channel_in_n4 $&g"
let g = 1/@r.x_well_noise_fb_p1.r_noise[resistance]
echo "injector x_well_noise_fb_p1 $&g"
let g = 1/@r.x_well_noise_fb_p2.r_noise[resistance]
echo "injector x_well_noise_fb_p2 $&g"
let g = 1/@r.x_well_noise_fb_n1.r_noise[resistance]
echo "injector x_well_noise_fb_n1 $&g"
let g = 1/@r.x_well_noise_fb_n2.r_noise[resistance]
echo "injector x_well_noise_fb_n2 $&g"
let g = 1/@r.x_well_noise_sense_p1.r_noise[resistance]
echo "injector x_well_noise_sense_p1 $&g"
let g = 1/@r.x_well_noise_sense_p2.r_noise[resistance]
echo "injector x_well_noise_sense_p2 $&g"
let g = 1/@r.x_well_noise_sense_n1.r_noise[resistance]
echo "injector x_well_noise_sense_n1 $&g"
let g = 1/@r.x_well_noise_sense_n2.r_noise[resistance]
echo "injector x_well_noise_sense_n2 $&g"

* 5 Hz to 200 Hz, referred to the source v_in, which is VIN; densities in V/sqrt(Hz)
noise v(outp,outn) v_in dec 40 5 200 1
setplot noise1
set filetype=ascii
write noise_band.raw
* ngspice's inoise_total refers each step of the sweep to the gain at its
* upper end, which reads 5% low at the hot corners, where the high-pass
* corner lies in the band. The trapezoidal integral of the spectrum at 40
* points a decade is at most 0.2% high for a 1/f^2 density, and its last
* point is 199 Hz.
let running = integ(inoise_spectrum^2)
let vn = sqrt(running[length(running) - 1]) * 1e6
echo "vn_uvrms = $&vn"

* every device's density over a wide band, for noise_post.py
noise v(outp,outn) v_in dec 10 0.1 1e5 1
setplot noise3
write noise_wide.raw
.endc
.end
