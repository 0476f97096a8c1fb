gate-biased feedback pseudo-resistor stack between an OTA output swinging 0.2 V at 100 Hz and a 0.63 pF OTA input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* gmin sits across every junction, and 1e-15 S from a well at 0.72 V leaks 0.7 fA, more than the diode itself
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.option method=gear

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=10.92 well_perimeter=14.30
.param input_load=0.63p
.param vsg=0.3

.subckt biased_element drain source gate well
xm drain gate source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

* element 1 has its source on the output end and element 2 on the OTA input, both drains on the middle node
.subckt stack_biased input output gate well
x1 middle output gate well biased_element
x2 middle input gate well biased_element
.ends

v_swing swing 0 dc 0.72 sin(0.72 0.2 100)
v_quiet quiet 0 dc 0.72
* each copy has its own well and gate sources, so that the currents that the swing drives into them show
v_well well 0 dc 0.72
v_well_quiet well_quiet 0 dc 0.72
v_gate gate 0 dc {0.72-vsg}
v_gate_quiet gate_quiet 0 dc {0.72-vsg}

* case d, two gate-biased elements with wells on 0.72 V
* the zero-volt sources read the current that the stack delivers to the load
xbiased biased_input swing gate well stack_biased
v_load biased_input biased_load 0
c_biased biased_load 0 {input_load}
xbiased_quiet biased_quiet_input quiet gate_quiet well_quiet stack_biased
v_quiet_load biased_quiet_input biased_quiet_load 0
c_biased_quiet biased_quiet_load 0 {input_load}

* Every node starts at its quiescent point through .ic and uic, as in shift.sp. The study's
* operating points of this stack were taken at reltol 1e-3 with the deck's ground at VCM, and at
* these tolerances a failed operating point falls back on a transient one that can leave nearly
* floating nodes wrong. The driven nodes are listed too, because uic otherwise starts the kit's
* charge states at 0 V there.
.ic v(swing)=0.72 v(quiet)=0.72 v(well)=0.72 v(well_quiet)=0.72 v(gate)={0.72-vsg} v(gate_quiet)={0.72-vsg}
.ic v(biased_input)=0.72 v(biased_load)=0.72 v(xbiased.middle)=0.72
.ic v(biased_quiet_input)=0.72 v(biased_quiet_load)=0.72 v(xbiased_quiet.middle)=0.72

.control
set num_threads=1
let stop_time = 20

save v(biased_input) v(biased_quiet_input) v(xbiased.middle) v(xbiased_quiet.middle) i(v_load)
save i(v_well) i(v_well_quiet) i(v_gate) i(v_gate_quiet) i(v_swing)
stop after 240000
tran 100u $&stop_time 0 100u uic
rusage traniter tranpoints
let points = length(time)
let end_time = time[length(time)-1]
echo "figure end_time_s $&end_time time_points $&points"

let biased = v(biased_input) - 0.72
let biased_quiet = v(biased_quiet_input) - 0.72
let biased_middle = v(xbiased.middle) - 0.72
let biased_quiet_middle = v(xbiased_quiet.middle) - 0.72
foreach t 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50 100 150 200
  if $t le end_time
    let start = $t - 0.01
    meas tran biased_shift avg biased from=$&start to=$t
    meas tran biased_quiet_shift avg biased_quiet from=$&start to=$t
    meas tran biased_middle_shift avg biased_middle from=$&start to=$t
    meas tran biased_quiet_middle_shift avg biased_quiet_middle from=$&start to=$t
    echo "trajectory time $t biased $&biased_shift biased_quiet $&biased_quiet_shift biased_middle $&biased_middle_shift biased_quiet_middle $&biased_quiet_middle_shift"
  end
end

* last period
let start = end_time - 0.01
meas tran final_shift avg biased from=$&start to=$&end_time
meas tran final_quiet_shift avg biased_quiet from=$&start to=$&end_time
meas tran ripple pp biased from=$&start to=$&end_time
meas tran middle_ripple pp biased_middle from=$&start to=$&end_time
let rectification = final_shift - final_quiet_shift
echo "figure final shift $&final_shift quiet $&final_quiet_shift rectification $&rectification ripple_pp $&ripple middle_ripple_pp $&middle_ripple"

* currents into the well and gate sources at their positive terminals, and out of the output end
let well_current = i(v_well)
let well_quiet_current = i(v_well_quiet)
let gate_current = i(v_gate)
let gate_quiet_current = i(v_gate_quiet)
let output_current = -i(v_swing)
meas tran well_mean avg well_current from=$&start to=$&end_time
meas tran well_quiet_mean avg well_quiet_current from=$&start to=$&end_time
meas tran gate_mean avg gate_current from=$&start to=$&end_time
meas tran gate_quiet_mean avg gate_quiet_current from=$&start to=$&end_time
meas tran output_mean avg output_current from=$&start to=$&end_time
echo "figure well_current_A $&well_mean quiet $&well_quiet_mean gate_current_A $&gate_mean quiet $&gate_quiet_mean output_end_current_A $&output_mean"

* harmonics of the load current over the last ten periods, by correlation
let start = end_time - 0.1
let phase = 2 * pi * 100 * time
let load_current = i(v_load)
let sine_1 = load_current * sin(phase)
let cosine_1 = load_current * cos(phase)
let sine_2 = load_current * sin(2 * phase)
let cosine_2 = load_current * cos(2 * phase)
let sine_3 = load_current * sin(3 * phase)
let cosine_3 = load_current * cos(3 * phase)
meas tran s1 integ sine_1 from=$&start to=$&end_time
meas tran c1 integ cosine_1 from=$&start to=$&end_time
meas tran s2 integ sine_2 from=$&start to=$&end_time
meas tran c2 integ cosine_2 from=$&start to=$&end_time
meas tran s3 integ sine_3 from=$&start to=$&end_time
meas tran c3 integ cosine_3 from=$&start to=$&end_time
meas tran mean_current avg load_current from=$&start to=$&end_time
let first = 20 * sqrt(s1^2 + c1^2)
let second = 20 * sqrt(s2^2 + c2^2)
let third = 20 * sqrt(s3^2 + c3^2)
let second_ratio = second / first
let third_ratio = third / first
echo "figure load_current first_A $&first second_A $&second third_A $&third second_ratio $&second_ratio third_ratio $&third_ratio mean_A $&mean_current"

* ngspice's own Fourier analysis of the last period, a second reading of the same figures
fourier 100 i(v_load) v(biased_input)
.endc
.end
