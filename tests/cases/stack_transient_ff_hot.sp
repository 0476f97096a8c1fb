feedback pseudo-resistor stack with its wells on 0.72 V, 20 ms of a 0.2 V 100 Hz swing at ff 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 100
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.option method=gear

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=10.92 well_perimeter=14.30

.subckt element drain source well
xm drain source source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

.subckt stack_four a b w
x1 n1 a w element
x2 n2 n1 w element
x3 n2 n3 w element
x4 n3 b w element
.ends

v_swing swing 0 dc 0.72 sin(0.72 0.2 100)
v_well well 0 dc 0.72
xfour input swing well stack_four
c_input input 0 0.63p

* the exact quiescent point, as in studies/pseudores_shift/shift.sp
.ic v(swing)=0.72 v(well)=0.72 v(input)=0.72 v(xfour.n1)=0.72 v(xfour.n2)=0.72 v(xfour.n3)=0.72

.control
set num_threads=1
save v(input)
stop after 20000
tran 100u 20m 0 100u uic
let points = length(time)
let end_time = time[length(time)-1]
echo "figure end_time $&end_time"
echo "figure time_points $&points"
.endc
.end
