thd bench of the LNA, long form: THD at 100 Hz and 0.8 Vpp differential output after a long transient from the operating point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* transient runs keep abstol at 1e-15 A (DR-8)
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

* bridge in its Thevenin form, VIN/2 on each side behind Cs = 2 Cd + Cpar;
* the control section sets the amplitude of the tone
.param source_capacitance=0.5p
.param frequency=100 amplitude=50m
v_in vin 0 dc 0 ac 1 sin(0 {amplitude} {frequency})
e_bridge_p bridge_p 0 vin 0 0.5
e_bridge_n bridge_n 0 vin 0 -0.5
c_source_p bridge_p inp {source_capacitance}
c_source_n bridge_n inn {source_capacitance}

* the differential output peak of 0.8 Vpp, the feedback capacitor whose
* signal current scales the tolerance of the steady state, the whole
* periods that the post script analyses and the time step of the measured
* run, and the steady-state loop's limits
.param output_peak=0.4 feedback_capacitance=50f periods=2 points_per_period=500
.param tolerance_share=1e-3 step_limit=0.1
* the length of the long run and the number of amplitude checkpoints in it
.param settle_time=0.5 checkpoints=10
.csparam settle_time={settle_time}
.csparam checkpoints={checkpoints}
.csparam tone={frequency}
.csparam output_peak={output_peak}
.csparam feedback_capacitance={feedback_capacitance}
.csparam periods={periods}
.csparam points_per_period={points_per_period}
.csparam tolerance_share={tolerance_share}
.csparam step_limit={step_limit}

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

* one pseudo-resistor element as drawn, on nodes of its own that follow
* the element's terminals, as in noise.sp; the branch current of each
* terminal source is the element's current into that node
.subckt element_replica d g s b
e_drain rd 0 d 0 1
e_gate rg 0 g 0 1
e_source rs 0 s 0 1
e_body rb 0 b 0 1
x_device rd rg rs rb sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends element_replica

* feedback stacks
x_replica_fb_p1 xlna.xfb.p1 xlna.vpr xlna.gp xlna.vcm element_replica
x_replica_fb_p2 xlna.xfb.p1 xlna.vpr outn xlna.vcm element_replica
x_replica_fb_n1 xlna.xfb.n1 xlna.vpr xlna.gn xlna.vcm element_replica
x_replica_fb_n2 xlna.xfb.n1 xlna.vpr outp xlna.vcm element_replica
* CMFB sense stacks
x_replica_sense_p1 xlna.xcmfb.xsense.p1 xlna.vps outp xlna.vcm element_replica
x_replica_sense_p2 xlna.xcmfb.xsense.p1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
x_replica_sense_n1 xlna.xcmfb.xsense.n1 xlna.vps outn xlna.vcm element_replica
x_replica_sense_n2 xlna.xcmfb.xsense.n1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
* input stacks, first element
x_replica_in_p1 xlna.xin.p1 inp inp 0 element_replica
x_replica_in_n1 xlna.xin.n1 inn inn 0 element_replica

* Each node that the steady-state loop moves has a copy 1 mV higher, and
* each feedback and sense element on such a node a replica on that copy
* beside its replica on the node itself. The difference of the two
* replicas' mean currents gives the loop its Jacobian. A replica does not
* share its element's mismatch, so the mean currents themselves come from
* the elements.
.param shift=1m
.csparam shift_voltage={shift}
v_shift shifted 0 dc {shift}
e_shifted_gp shifted_gp shifted xlna.gp 0 1
e_shifted_gn shifted_gn shifted xlna.gn 0 1
e_shifted_fb_p1 shifted_fb_p1 shifted xlna.xfb.p1 0 1
e_shifted_fb_n1 shifted_fb_n1 shifted xlna.xfb.n1 0 1
e_shifted_outp shifted_outp shifted outp 0 1
e_shifted_outn shifted_outn shifted outn 0 1
e_shifted_sense_p1 shifted_sense_p1 shifted xlna.xcmfb.xsense.p1 0 1
e_shifted_sense_n1 shifted_sense_n1 shifted xlna.xcmfb.xsense.n1 0 1
e_shifted_inp shifted_inp shifted inp 0 1
e_shifted_inn shifted_inn shifted inn 0 1
x_shifted_fb_p1_gp xlna.xfb.p1 xlna.vpr shifted_gp xlna.vcm element_replica
x_shifted_fb_p1_fb_p1 shifted_fb_p1 xlna.vpr xlna.gp xlna.vcm element_replica
x_shifted_fb_p2_fb_p1 shifted_fb_p1 xlna.vpr outn xlna.vcm element_replica
x_shifted_fb_p2_outn xlna.xfb.p1 xlna.vpr shifted_outn xlna.vcm element_replica
x_shifted_fb_n1_gn xlna.xfb.n1 xlna.vpr shifted_gn xlna.vcm element_replica
x_shifted_fb_n1_fb_n1 shifted_fb_n1 xlna.vpr xlna.gn xlna.vcm element_replica
x_shifted_fb_n2_fb_n1 shifted_fb_n1 xlna.vpr outp xlna.vcm element_replica
x_shifted_fb_n2_outp xlna.xfb.n1 xlna.vpr shifted_outp xlna.vcm element_replica
x_shifted_sense_p1_outp xlna.xcmfb.xsense.p1 xlna.vps shifted_outp xlna.vcm element_replica
x_shifted_sense_p1_sense_p1 shifted_sense_p1 xlna.vps outp xlna.vcm element_replica
x_shifted_sense_p2_sense_p1 shifted_sense_p1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
x_shifted_sense_n1_outn xlna.xcmfb.xsense.n1 xlna.vps shifted_outn xlna.vcm element_replica
x_shifted_sense_n1_sense_n1 shifted_sense_n1 xlna.vps outn xlna.vcm element_replica
x_shifted_sense_n2_sense_n1 shifted_sense_n1 xlna.vps xlna.xcmfb.cms xlna.vcm element_replica
x_shifted_in_p1_inp xlna.xin.p1 shifted_inp shifted_inp 0 element_replica
x_shifted_in_n1_inn xlna.xin.n1 shifted_inn shifted_inn 0 element_replica

* thermal voltage at the run's temperature
b_thermal thermal 0 v=8.617333262e-5*(temper+273.15)

.nodeset v(xlna.xvcm.t1)={0.2*supply} v(xlna.vcm)={0.4*supply} v(xlna.xvcm.t3)={0.6*supply} v(xlna.xvcm.t4)={0.8*supply}
.nodeset v(xlna.gp)={0.4*supply} v(xlna.gn)={0.4*supply} v(outp)={0.4*supply} v(outn)={0.4*supply}
.nodeset v(xlna.xota.vt)={0.33*supply}

* Initial voltages of every node whose only DC paths are pseudo-resistor
* elements and junctions, and of the outputs, which carry the charge of the
* feedback and sense capacitors. The control section sets them; the
* transient's operating point holds these nodes and releases them at time
* zero.
.param ic_gp=0.72 ic_gn=0.72 ic_fb_p1=0.72 ic_fb_n1=0.72 ic_outp=0.72 ic_outn=0.72
.param ic_cms=0.72 ic_sense_p1=0.72 ic_sense_n1=0.72
.param ic_inp=0 ic_in_p1=0 ic_in_p2=0 ic_in_p3=0 ic_inn=0 ic_in_n1=0 ic_in_n2=0 ic_in_n3=0
.ic v(xlna.gp)={ic_gp} v(xlna.gn)={ic_gn} v(xlna.xfb.p1)={ic_fb_p1} v(xlna.xfb.n1)={ic_fb_n1}
.ic v(outp)={ic_outp} v(outn)={ic_outn} v(xlna.xcmfb.cms)={ic_cms}
.ic v(xlna.xcmfb.xsense.p1)={ic_sense_p1} v(xlna.xcmfb.xsense.n1)={ic_sense_n1}
.ic v(inp)={ic_inp} v(xlna.xin.p1)={ic_in_p1} v(xlna.xin.p2)={ic_in_p2} v(xlna.xin.p3)={ic_in_p3}
.ic v(inn)={ic_inn} v(xlna.xin.n1)={ic_in_n1} v(xlna.xin.n2)={ic_in_n2} v(xlna.xin.n3)={ic_in_n3}
* the CM servo's VT is held as in thd.sp, whose comment gives the reason
.param ic_vt=0.6
.ic v(xlna.xota.vt)={ic_vt}

.control
set num_threads=1
* no transient operating point, as in op.sp
optran 1 1 1 0 0 0

* state that outlives each reset
setplot const
let ut = 0
let ac_gain = 0
let ac_phase = 0
let level = 0
let iteration = 0
let settled = 0
let largest = 0
let largest_input = 0
let gain_change = 0
let checkpoint_time = 0
let checkpoint = 0
let bridge_gain = 0
let half = 0
let op_gp = 0
let op_gn = 0
let op_fb_p1 = 0
let op_fb_n1 = 0
let op_outp = 0
let op_outn = 0
let op_cms = 0
let op_sense_p1 = 0
let op_sense_n1 = 0
let op_inp = 0
let op_in_p1 = 0
let op_in_p2 = 0
let op_in_p3 = 0
let op_inn = 0
let op_in_n1 = 0
let op_in_n2 = 0
let op_in_n3 = 0
let op_vt = 0
let start_gp = 0
let start_gn = 0
let start_fb_p1 = 0
let start_fb_n1 = 0
let start_outp = 0
let start_outn = 0
let start_cms = 0
let start_sense_p1 = 0
let start_sense_n1 = 0
let start_inp = 0
let start_in_p1 = 0
let start_in_p2 = 0
let start_in_p3 = 0
let start_inn = 0
let start_in_n1 = 0
let start_in_n2 = 0
let start_in_n3 = 0
let start_vt = 0
let final_gp = 0
let final_gn = 0
let final_fb_p1 = 0
let final_fb_n1 = 0
let final_cms = 0
let final_sense_p1 = 0
let final_sense_n1 = 0
let final_inp = 0
let final_in_p1 = 0
let final_in_p2 = 0
let final_in_p3 = 0
let final_inn = 0
let final_in_n1 = 0
let final_in_n2 = 0
let final_in_n3 = 0
let mean_gp = 0
let mean_gn = 0
let mean_fb_p1 = 0
let mean_fb_n1 = 0
let mean_outp = 0
let mean_outn = 0
let mean_cms = 0
let mean_sense_p1 = 0
let mean_sense_n1 = 0
let mean_inp = 0
let mean_in_p1 = 0
let mean_in_p2 = 0
let mean_in_p3 = 0
let mean_inn = 0
let mean_in_n1 = 0
let mean_in_n2 = 0
let mean_in_n3 = 0
let mean_vt = 0
let residuals = vector(7)
let residuals_input = vector(8)
let factors = vector(9)
let steps = vector(9)
* the mean currents settle below this share of the signal current through one Cf
let tolerance = 2 * pi * tone * feedback_capacitance * output_peak / 2 * tolerance_share
let period = 1 / tone
let coarse = period / 200
let fine = period / points_per_period
let settle = period
let finish = 2 * period
let measured = (1 + periods) * period

op
let ut = v(thermal)
let op_gp = v(xlna.gp)
let start_gp = op_gp
let op_gn = v(xlna.gn)
let start_gn = op_gn
let op_fb_p1 = v(xlna.xfb.p1)
let start_fb_p1 = op_fb_p1
let op_fb_n1 = v(xlna.xfb.n1)
let start_fb_n1 = op_fb_n1
let op_outp = v(outp)
let start_outp = op_outp
let op_outn = v(outn)
let start_outn = op_outn
let op_cms = v(xlna.xcmfb.cms)
let start_cms = op_cms
let op_sense_p1 = v(xlna.xcmfb.xsense.p1)
let start_sense_p1 = op_sense_p1
let op_sense_n1 = v(xlna.xcmfb.xsense.n1)
let start_sense_n1 = op_sense_n1
let op_inp = v(inp)
let start_inp = op_inp
let op_in_p1 = v(xlna.xin.p1)
let start_in_p1 = op_in_p1
let op_in_p2 = v(xlna.xin.p2)
let start_in_p2 = op_in_p2
let op_in_p3 = v(xlna.xin.p3)
let start_in_p3 = op_in_p3
let op_inn = v(inn)
let start_inn = op_inn
let op_in_n1 = v(xlna.xin.n1)
let start_in_n1 = op_in_n1
let op_in_n2 = v(xlna.xin.n2)
let start_in_n2 = op_in_n2
let op_in_n3 = v(xlna.xin.n3)
let start_in_n3 = op_in_n3
let op_vt = v(xlna.xota.vt)
let start_vt = op_vt

* first amplitude from the small-signal gain at the operating point
ac lin 1 $&tone $&tone
let response = (v(outp) - v(outn)) / v(vin)
let ac_gain = mag(response)
let ac_phase = ph(response)
let level = output_peak / ac_gain

echo "thd bench ac gain $&ac_gain phase $&ac_phase rad"

let scale = exp(shift_voltage / ut) - 1
* a factor at or below -1 has no logarithm; it stands for a step of -10 UT
let low = exp(-10) - 1
* The long run: the tone from the operating point for settle_time, with
* the bridge's gain corrected at every checkpoint to the fundamental of the
* last period. Each checkpoint prints the mean voltages of that period.
* settle_time is a whole number of periods, so that the measured run
* starts its tone where the long run ends it.
let checkpoint_time = settle_time / checkpoints
let checkpoint = checkpoint_time
let bridge_gain = 1
alterparam amplitude = $&level
alterparam ic_gp = $&start_gp
alterparam ic_gn = $&start_gn
alterparam ic_fb_p1 = $&start_fb_p1
alterparam ic_fb_n1 = $&start_fb_n1
alterparam ic_outp = $&start_outp
alterparam ic_outn = $&start_outn
alterparam ic_cms = $&start_cms
alterparam ic_sense_p1 = $&start_sense_p1
alterparam ic_sense_n1 = $&start_sense_n1
alterparam ic_inp = $&start_inp
alterparam ic_in_p1 = $&start_in_p1
alterparam ic_in_p2 = $&start_in_p2
alterparam ic_in_p3 = $&start_in_p3
alterparam ic_inn = $&start_inn
alterparam ic_in_n1 = $&start_in_n1
alterparam ic_in_n2 = $&start_in_n2
alterparam ic_in_n3 = $&start_in_n3
alterparam ic_vt = $&start_vt
reset
save v(xlna.gp) v(xlna.gn) v(xlna.xfb.p1) v(xlna.xfb.n1) v(outp) v(outn) v(xlna.xcmfb.cms) v(xlna.xcmfb.xsense.p1) v(xlna.xcmfb.xsense.n1) v(inp) v(xlna.xin.p1) v(xlna.xin.p2) v(xlna.xin.p3) v(inn) v(xlna.xin.n1) v(xlna.xin.n2) v(xlna.xin.n3) v(xlna.xota.vt)
stop when time > $&checkpoint
tran $&coarse $&settle_time 0 $&coarse
repeat $&checkpoints
  let iteration = iteration + 1
  let stopped = time[length(time) - 1]
  let begin = stopped - period
  let output = v(outp) - v(outn)
  let wave = output * sin(2 * pi * tone * time)
  meas tran in_phase integ wave from=$&begin to=$&stopped
  let wave = output * cos(2 * pi * tone * time)
  meas tran quadrature integ wave from=$&begin to=$&stopped
  let fundamental = 2 * tone * sqrt(in_phase^2 + quadrature^2)
  let gain_change = output_peak / fundamental - 1
  let output = (v(outp) + v(outn)) / 2
  meas tran output_mode avg output from=$&begin to=$&stopped
  meas tran input_mode avg v(xlna.gp) from=$&begin to=$&stopped
  meas tran sense_mode avg v(xlna.xcmfb.cms) from=$&begin to=$&stopped
  meas tran middle avg v(xlna.xfb.p1) from=$&begin to=$&stopped
  meas tran proof_mass avg v(inp) from=$&begin to=$&stopped
  echo "thd long checkpoint $&stopped s fundamental $&fundamental V out_cm $&output_mode gp $&input_mode cms $&sense_mode fb_p1 $&middle inp $&proof_mass V"
  if iteration < checkpoints
    let bridge_gain = bridge_gain * (1 + gain_change)
    let half = bridge_gain / 2
    alter e_bridge_p gain = $&half
    let half = -bridge_gain / 2
    alter e_bridge_n gain = $&half
    delete all
    let checkpoint = checkpoint + checkpoint_time
    stop when time > $&checkpoint
    resume
  end
end

* the measured run starts where the long run ended
let end = length(time) - 1
let start_gp = v(xlna.gp)[end]
let start_gn = v(xlna.gn)[end]
let start_fb_p1 = v(xlna.xfb.p1)[end]
let start_fb_n1 = v(xlna.xfb.n1)[end]
let start_outp = v(outp)[end]
let start_outn = v(outn)[end]
let start_cms = v(xlna.xcmfb.cms)[end]
let start_sense_p1 = v(xlna.xcmfb.xsense.p1)[end]
let start_sense_n1 = v(xlna.xcmfb.xsense.n1)[end]
let start_inp = v(inp)[end]
let start_in_p1 = v(xlna.xin.p1)[end]
let start_in_p2 = v(xlna.xin.p2)[end]
let start_in_p3 = v(xlna.xin.p3)[end]
let start_inn = v(inn)[end]
let start_in_n1 = v(xlna.xin.n1)[end]
let start_in_n2 = v(xlna.xin.n2)[end]
let start_in_n3 = v(xlna.xin.n3)[end]
let start_vt = v(xlna.xota.vt)[end]
let level = level * bridge_gain
if abs(gain_change) < 1e-3
  let settled = 1
end
echo "thd long settled $&settled after $&iteration checkpoints"

* the measured run: one period for the fast loops, then the analysed periods
alterparam amplitude = $&level
alterparam ic_gp = $&start_gp
alterparam ic_gn = $&start_gn
alterparam ic_fb_p1 = $&start_fb_p1
alterparam ic_fb_n1 = $&start_fb_n1
alterparam ic_outp = $&start_outp
alterparam ic_outn = $&start_outn
alterparam ic_cms = $&start_cms
alterparam ic_sense_p1 = $&start_sense_p1
alterparam ic_sense_n1 = $&start_sense_n1
alterparam ic_inp = $&start_inp
alterparam ic_in_p1 = $&start_in_p1
alterparam ic_in_p2 = $&start_in_p2
alterparam ic_in_p3 = $&start_in_p3
alterparam ic_inn = $&start_inn
alterparam ic_in_n1 = $&start_in_n1
alterparam ic_in_n2 = $&start_in_n2
alterparam ic_in_n3 = $&start_in_n3
alterparam ic_vt = $&start_vt
reset
save v(xlna.gp) v(xlna.gn) v(xlna.xfb.p1) v(xlna.xfb.n1) v(outp) v(outn) v(xlna.xcmfb.cms) v(xlna.xcmfb.xsense.p1) v(xlna.xcmfb.xsense.n1) v(inp) v(xlna.xin.p1) v(xlna.xin.p2) v(xlna.xin.p3) v(inn) v(xlna.xin.n1) v(xlna.xin.n2) v(xlna.xin.n3) v(xlna.xota.vt)
save @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xfb.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xfb.xmp2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xfb.xmp2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xfb.xmn2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xfb.xmn2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xfb.xmn2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xcmfb.xsense.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xcmfb.xsense.xmp1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xcmfb.xsense.xmp1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xcmfb.xsense.xmn1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xcmfb.xsense.xmn1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xcmfb.xsense.xmn1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmp4.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmp4.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xlna.xin.xmn4.msky130_fd_pr__pfet_01v8[id] @m.xlna.xin.xmn4.msky130_fd_pr__pfet_01v8[ibd] @m.xlna.xin.xmn4.msky130_fd_pr__pfet_01v8[ibs]
save v(xlna.vcm)
tran $&fine $&measured 0 $&fine
set filetype=ascii
write thd.raw v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.xcmfb.cms) v(xlna.vcm)
linearize
let last = length(time) - 2
let first = length(time) - 1 - (length(time) - 1) / (1 + periods)

* mean currents over the last period of the measured run
let channel_fb_p1 = (2 * (v(xlna.gp) gt v(xlna.xfb.p1)) - 1) * @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[id]
let channel_fb_p2 = (2 * (v(outn) gt v(xlna.xfb.p1)) - 1) * @m.xlna.xfb.xmp2.msky130_fd_pr__pfet_01v8[id]
let channel_fb_n1 = (2 * (v(xlna.gn) gt v(xlna.xfb.n1)) - 1) * @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[id]
let channel_fb_n2 = (2 * (v(outp) gt v(xlna.xfb.n1)) - 1) * @m.xlna.xfb.xmn2.msky130_fd_pr__pfet_01v8[id]
let channel_sense_p1 = (2 * (v(outp) gt v(xlna.xcmfb.xsense.p1)) - 1) * @m.xlna.xcmfb.xsense.xmp1.msky130_fd_pr__pfet_01v8[id]
let channel_sense_p2 = (2 * (v(xlna.xcmfb.cms) gt v(xlna.xcmfb.xsense.p1)) - 1) * @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[id]
let channel_sense_n1 = (2 * (v(outn) gt v(xlna.xcmfb.xsense.n1)) - 1) * @m.xlna.xcmfb.xsense.xmn1.msky130_fd_pr__pfet_01v8[id]
let channel_sense_n2 = (2 * (v(xlna.xcmfb.cms) gt v(xlna.xcmfb.xsense.n1)) - 1) * @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[id]
let channel_in_p1 = (2 * (v(inp) gt v(xlna.xin.p1)) - 1) * @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[id]
let channel_in_p2 = (2 * (v(xlna.xin.p1) gt v(xlna.xin.p2)) - 1) * @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[id]
let channel_in_p3 = (2 * (v(xlna.xin.p3) gt v(xlna.xin.p2)) - 1) * @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[id]
let channel_in_p4 = (2 * (0 gt v(xlna.xin.p3)) - 1) * @m.xlna.xin.xmp4.msky130_fd_pr__pfet_01v8[id]
let channel_in_n1 = (2 * (v(inn) gt v(xlna.xin.n1)) - 1) * @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[id]
let channel_in_n2 = (2 * (v(xlna.xin.n1) gt v(xlna.xin.n2)) - 1) * @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[id]
let channel_in_n3 = (2 * (v(xlna.xin.n3) gt v(xlna.xin.n2)) - 1) * @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[id]
let channel_in_n4 = (2 * (0 gt v(xlna.xin.n3)) - 1) * @m.xlna.xin.xmn4.msky130_fd_pr__pfet_01v8[id]
let into = -channel_fb_p1 - @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[ibs]
let final_gp = mean(into[first,last])
let into = -channel_fb_n1 - @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[ibs]
let final_gn = mean(into[first,last])
let into = channel_fb_p1 - @m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8[ibd] + channel_fb_p2 - @m.xlna.xfb.xmp2.msky130_fd_pr__pfet_01v8[ibd]
let final_fb_p1 = mean(into[first,last])
let into = channel_fb_n1 - @m.xlna.xfb.xmn1.msky130_fd_pr__pfet_01v8[ibd] + channel_fb_n2 - @m.xlna.xfb.xmn2.msky130_fd_pr__pfet_01v8[ibd]
let final_fb_n1 = mean(into[first,last])
let into = -channel_sense_p2 - @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[ibs] - channel_sense_n2 - @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[ibs]
let final_cms = mean(into[first,last])
let into = channel_sense_p1 - @m.xlna.xcmfb.xsense.xmp1.msky130_fd_pr__pfet_01v8[ibd] + channel_sense_p2 - @m.xlna.xcmfb.xsense.xmp2.msky130_fd_pr__pfet_01v8[ibd]
let final_sense_p1 = mean(into[first,last])
let into = channel_sense_n1 - @m.xlna.xcmfb.xsense.xmn1.msky130_fd_pr__pfet_01v8[ibd] + channel_sense_n2 - @m.xlna.xcmfb.xsense.xmn2.msky130_fd_pr__pfet_01v8[ibd]
let final_sense_n1 = mean(into[first,last])
let into = -channel_in_p1 - @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[ibs]
let final_inp = mean(into[first,last])
let into = channel_in_p1 - @m.xlna.xin.xmp1.msky130_fd_pr__pfet_01v8[ibd] - channel_in_p2 - @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[ibs]
let final_in_p1 = mean(into[first,last])
let into = channel_in_p2 - @m.xlna.xin.xmp2.msky130_fd_pr__pfet_01v8[ibd] + channel_in_p3 - @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[ibd]
let final_in_p2 = mean(into[first,last])
let into = -channel_in_p3 - @m.xlna.xin.xmp3.msky130_fd_pr__pfet_01v8[ibs] + channel_in_p4 - @m.xlna.xin.xmp4.msky130_fd_pr__pfet_01v8[ibd]
let final_in_p3 = mean(into[first,last])
let into = -channel_in_n1 - @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[ibs]
let final_inn = mean(into[first,last])
let into = channel_in_n1 - @m.xlna.xin.xmn1.msky130_fd_pr__pfet_01v8[ibd] - channel_in_n2 - @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[ibs]
let final_in_n1 = mean(into[first,last])
let into = channel_in_n2 - @m.xlna.xin.xmn2.msky130_fd_pr__pfet_01v8[ibd] + channel_in_n3 - @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[ibd]
let final_in_n2 = mean(into[first,last])
let into = -channel_in_n3 - @m.xlna.xin.xmn3.msky130_fd_pr__pfet_01v8[ibs] + channel_in_n4 - @m.xlna.xin.xmn4.msky130_fd_pr__pfet_01v8[ibd]
let final_in_n3 = mean(into[first,last])

* mean voltages over the same period
let into = v(xlna.gp)
let mean_gp = mean(into[first,last])
let into = v(xlna.gn)
let mean_gn = mean(into[first,last])
let into = v(xlna.xfb.p1)
let mean_fb_p1 = mean(into[first,last])
let into = v(xlna.xfb.n1)
let mean_fb_n1 = mean(into[first,last])
let into = v(outp)
let mean_outp = mean(into[first,last])
let into = v(outn)
let mean_outn = mean(into[first,last])
let into = v(xlna.xcmfb.cms)
let mean_cms = mean(into[first,last])
let into = v(xlna.xcmfb.xsense.p1)
let mean_sense_p1 = mean(into[first,last])
let into = v(xlna.xcmfb.xsense.n1)
let mean_sense_n1 = mean(into[first,last])
let into = v(inp)
let mean_inp = mean(into[first,last])
let into = v(xlna.xin.p1)
let mean_in_p1 = mean(into[first,last])
let into = v(xlna.xin.p2)
let mean_in_p2 = mean(into[first,last])
let into = v(xlna.xin.p3)
let mean_in_p3 = mean(into[first,last])
let into = v(inn)
let mean_inn = mean(into[first,last])
let into = v(xlna.xin.n1)
let mean_in_n1 = mean(into[first,last])
let into = v(xlna.xin.n2)
let mean_in_n2 = mean(into[first,last])
let into = v(xlna.xin.n3)
let mean_in_n3 = mean(into[first,last])
let into = v(xlna.xota.vt)
let mean_vt = mean(into[first,last])

* the record of the steady state, for thd_post.py
setplot new
let point = vector(1)
setscale point
let passes = iteration
let frequency_hz = tone
let periods_analysed = periods
let points = points_per_period
let output_peak_v = output_peak
let converged = settled
let tolerance_a = tolerance
let ac_gain_v_per_v = ac_gain
let sine_amplitude_v = level
let op_gp_v = op_gp
let op_gn_v = op_gn
let op_fb_p1_v = op_fb_p1
let op_fb_n1_v = op_fb_n1
let op_outp_v = op_outp
let op_outn_v = op_outn
let op_cms_v = op_cms
let op_sense_p1_v = op_sense_p1
let op_sense_n1_v = op_sense_n1
let op_inp_v = op_inp
let op_in_p1_v = op_in_p1
let op_in_p2_v = op_in_p2
let op_in_p3_v = op_in_p3
let op_inn_v = op_inn
let op_in_n1_v = op_in_n1
let op_in_n2_v = op_in_n2
let op_in_n3_v = op_in_n3
let op_vt_v = op_vt
let mean_gp_v = mean_gp
let mean_gn_v = mean_gn
let mean_fb_p1_v = mean_fb_p1
let mean_fb_n1_v = mean_fb_n1
let mean_outp_v = mean_outp
let mean_outn_v = mean_outn
let mean_cms_v = mean_cms
let mean_sense_p1_v = mean_sense_p1
let mean_sense_n1_v = mean_sense_n1
let mean_inp_v = mean_inp
let mean_in_p1_v = mean_in_p1
let mean_in_p2_v = mean_in_p2
let mean_in_p3_v = mean_in_p3
let mean_inn_v = mean_inn
let mean_in_n1_v = mean_in_n1
let mean_in_n2_v = mean_in_n2
let mean_in_n3_v = mean_in_n3
let mean_vt_v = mean_vt
let current_gp_a = final_gp
let current_gn_a = final_gn
let current_fb_p1_a = final_fb_p1
let current_fb_n1_a = final_fb_n1
let current_cms_a = final_cms
let current_sense_p1_a = final_sense_p1
let current_sense_n1_a = final_sense_n1
let current_inp_a = final_inp
let current_in_p1_a = final_in_p1
let current_in_p2_a = final_in_p2
let current_in_p3_a = final_in_p3
let current_inn_a = final_inn
let current_in_n1_a = final_in_n1
let current_in_n2_a = final_in_n2
let current_in_n3_a = final_in_n3
write thd_state.raw
.endc
.end
