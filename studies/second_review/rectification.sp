pseudo-resistor stack rectification of a 0.2 V 100 Hz swing into a 1 pF node
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* gmin sits across every junction, and 1e-15 S from a well at 0.7 V leaks 0.7 fA, more than the diode itself
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.option method=gear

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=13.75 well_perimeter=16

.subckt pseudores_stack a b
x1 n1 a a a sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x2 n2 n1 n1 n1 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x3 n2 n3 n3 n3 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x4 n3 b b b sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
.ends

.subckt pseudores_stack_with_wells a b
x1 n1 a a a sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x2 n2 n1 n1 n1 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x3 n2 n3 n3 n3 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x4 n3 b b b sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xd1 0 a sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
xd2 0 n1 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
xd3 0 n3 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
xd4 0 b sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

* bare stack as the kit models it, swing on the output end
xbare bare_input swing pseudores_stack
c_bare bare_input 0 1p

* the same stack with its four n-well diodes
xwells wells_input swing pseudores_stack_with_wells
c_wells wells_input 0 1p

* with wells and no swing, so leakage alone
xleak leak_input quiet pseudores_stack_with_wells
c_leak leak_input 0 1p

* every copy starts from the exact quiescent point of a bare stack, all nodes at 0.7 V.
* The operating point of these nearly floating nodes does not converge at these tolerances, and the
* transient operating point that ngspice falls back on leaves them millivolts off, which drifts like a shift.
.ic v(bare_input)=0.7 v(xbare.n1)=0.7 v(xbare.n2)=0.7 v(xbare.n3)=0.7
.ic v(wells_input)=0.7 v(xwells.n1)=0.7 v(xwells.n2)=0.7 v(xwells.n3)=0.7
.ic v(leak_input)=0.7 v(xleak.n1)=0.7 v(xleak.n2)=0.7 v(xleak.n3)=0.7

v_swing swing 0 dc 0.7 sin(0.7 0.2 100)
v_quiet quiet 0 dc 0.7

.control
set num_threads=1
let stop_time = 200

save v(bare_input) v(wells_input) v(leak_input) v(xbare.n2) v(xwells.n2)
stop after 2100000
tran 100u $&stop_time 0 100u uic
rusage traniter tranpoints
let bare_shift = v(bare_input) - 0.7
let wells_shift = v(wells_input) - 0.7
let leak_shift = v(leak_input) - 0.7
let bare_middle_shift = v(xbare.n2) - 0.7
let wells_middle_shift = v(xwells.n2) - 0.7
let end_time = time[length(time)-1]
echo "figure end_time_s $&end_time"
foreach t 0.05 0.5 1 2 5 10 20 50 100 150 200
  if $t le end_time
    let start = $t - 0.01
    meas tran bare avg bare_shift from=$&start to=$t
    meas tran wells avg wells_shift from=$&start to=$t
    meas tran leak avg leak_shift from=$&start to=$t
    meas tran bare_middle avg bare_middle_shift from=$&start to=$t
    meas tran wells_middle avg wells_middle_shift from=$&start to=$t
    echo "trajectory time $t bare_shift_V $&bare wells_shift_V $&wells leak_only_shift_V $&leak bare_middle_node_shift_V $&bare_middle wells_middle_node_shift_V $&wells_middle"
  end
end
.endc
.end
