ac bench of the LNA: differential gain and its high-pass corner, PSRR and CMRR at 100 Hz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-17 gmin=1e-18 reltol=1e-5
.param vdd=1.8

* vntol and the iteration counts as in op.sp, whose comment gives the reason
.option vntol=1e-4 itl1=1000 itl2=1000

.param supply={vdd}
v_supply vdd 0 dc {supply} ac 0
i_reference vdd iref dc 1n
xlna vdd 0 inp inn outp outn iref lna
c_load_p outp 0 1p
c_load_n outn 0 1p

* bridge in its Thevenin form, VIN/2 on each side behind Cs = 2 Cd + Cpar,
* both sides on one common-mode source
.param source_capacitance=0.5p
v_in vin 0 dc 0 ac 1
v_common common 0 dc 0 ac 0
e_bridge_p bridge_p common vin 0 0.5
e_bridge_n bridge_n common vin 0 -0.5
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

* differential gain from VIN for ac_post.py
* The high-pass corner lies near 1 mHz at 0 C, 0.03 Hz at tt and 40 Hz at
* 100 C, and the input nodes add a lower one of their own, so the sweep
* starts five decades under the cold corner.
ac dec 20 1e-8 1e5
let gain = mag(v(outp) - v(outn))
setplot new
let frequency = real(ac1.frequency)
let gain = ac1.gain
settype frequency frequency
settype notype gain
set filetype=ascii
write ac_gain.raw frequency gain

* each source alone at 100 Hz
ac lin 1 100 100
let differential = mag(v(outp) - v(outn))
alter v_in ac 0
alter v_supply ac 1
ac lin 1 100 100
let supply = mag(v(outp) - v(outn))
alter v_supply ac 0
alter v_common ac 1
ac lin 1 100 100
let common = mag(v(outp) - v(outn))

* Without mismatch the two halves are equal, and the supply and common-mode
* responses at the differential output are rounding residue, at most about
* 4e-4 of the differential gain at the five corners, which another linear
* solver moves by orders of magnitude. An exact zero stops the deck on a
* division error.
let gain_db = 20 * log10(ac2.differential)
let psrr_db = 20 * log10(ac2.differential / ac3.supply)
let cmrr_db = 20 * log10(ac2.differential / ac4.common)
echo "gain_db = $&gain_db"
echo "psrr_db = $&psrr_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
