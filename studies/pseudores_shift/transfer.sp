DC transfer from the output end of a stack to the OTA input, wells on 0.72 V against the bare stack as first drawn
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-5

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=10.92 well_perimeter=14.30

.subckt element drain source well
xm drain source source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

* as first drawn but without the well diodes, so that nothing leaks
.subckt stack_bare a b
x1 n1 a a a sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x2 n2 n1 n1 n1 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x3 n2 n3 n3 n3 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x4 n3 b b b sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
.ends

.subckt stack_four a b w
x1 n1 a w element
x2 n2 n1 w element
x3 n2 n3 w element
x4 n3 b w element
.ends

.subckt stack_eight a b w
x1 n1 a w element
x2 n2 n1 w element
x3 n3 n2 w element
x4 n4 n3 w element
x5 n4 n5 w element
x6 n5 n6 w element
x7 n6 n7 w element
x8 n7 b w element
.ends

v_output output 0 dc 0.72
v_well well 0 dc 0.72
xbare bare_input output stack_bare
xfour four_input output well stack_four
xeight eight_input output well stack_eight
.nodeset v(bare_input)=0.72 v(four_input)=0.72 v(eight_input)=0.72

.control
set num_threads=1
dc v_output 0.71 0.73 0.02
let bare = (v(bare_input)[1] - v(bare_input)[0]) / 0.02
let four = (v(four_input)[1] - v(four_input)[0]) / 0.02
let eight = (v(eight_input)[1] - v(eight_input)[0]) / 0.02
echo "figure dc_transfer bare $&bare four $&four eight $&eight"
.endc
.end
