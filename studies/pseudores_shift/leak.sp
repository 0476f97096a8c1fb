operating point of the stack as first drawn with no swing, the settled leakage figure of shift.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-5

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=10.92 well_perimeter=14.30

.subckt element drain source well
xm drain source source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

.subckt stack_drawn a b
x1 n1 a a element
x2 n2 n1 n1 element
x3 n2 n3 n3 element
x4 n3 b b element
.ends

v_quiet quiet 0 dc 0.72
xdrawn_quiet input quiet stack_drawn
.nodeset v(input)=0.72 v(xdrawn_quiet.n1)=0.72 v(xdrawn_quiet.n2)=0.72 v(xdrawn_quiet.n3)=0.72

.control
set num_threads=1
op
let shift = v(input) - 0.72
let middle_shift = v(xdrawn_quiet.n2) - 0.72
echo "figure leakage_shift_V $&shift middle_shift_V $&middle_shift"
.endc
.end
