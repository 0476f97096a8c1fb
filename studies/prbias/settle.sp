VPR settling of the chosen generator and the off-nfet candidate, from VPR at VCM and from VPR at VSS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-15 gmin=1e-18 reltol=1e-3
.option method=gear
.include generators.sp

* The deck's ground is VCM. Each VPR is held at its start by a switch of the
* bench that opens 1 us into the run, so that every node starts from a solved
* operating point; with uic the nfets' internal body nodes started at VCM and
* threw VPR 40 mV down through the junction capacitance.
.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}

.subckt stack input output gate
x1 middle gate output 0 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x2 middle gate input 0 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
.ends

* the two feedback stacks and the two CMFB stacks, ends on VCM
.subckt load gate
xfeedback_p 0 0 gate stack
xfeedback_n 0 0 gate stack
xsense_p 0 0 gate stack
xsense_n 0 0 gate stack
.ends

vdd vdd 0 1.08
vss vss 0 -0.72

xgen_a_high vdd vss 0 vpr_a_high lna_prbias
xload_a_high vpr_a_high load
xgen_a_low vdd vss 0 vpr_a_low lna_prbias
xload_a_low vpr_a_low load
xgen_d_high vdd vss 0 vpr_d_high prbias_off
xload_d_high vpr_d_high load
xgen_d_low vdd vss 0 vpr_d_low prbias_off
xload_d_low vpr_d_low load

.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21
vrelease release 0 dc 1 pulse(1 0 1u 1n 1n 1e6 2e6)
vhold_high hold_high 0 0
vhold_low hold_low 0 -0.72
s_a_high vpr_a_high hold_high release 0 hold_switch
s_a_low vpr_a_low hold_low release 0 hold_switch
s_d_high vpr_d_high hold_high release 0 hold_switch
s_d_low vpr_d_low hold_low release 0 hold_switch

.control
set num_threads=1
let stop_time = 10
save v(vpr_a_high) v(vpr_a_low) v(vpr_d_high) v(vpr_d_low)
stop after 7000
optran 1 1 1 0 0 0
tran 2m $&stop_time 0 2m
rusage traniter tranpoints
let points = length(time)
let end_time = time[length(time)-1]
echo "figure settle end_time $&end_time time_points $&points"
wrdata settle.txt v(vpr_a_high) v(vpr_a_low) v(vpr_d_high) v(vpr_d_low)
echo "done"
.endc
.end
