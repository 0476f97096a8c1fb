feedback pseudo-resistor stack between an OTA output swinging 0.2 V at 100 Hz and a 0.63 pF OTA input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* gmin sits across every junction, and 1e-15 S from a well at 0.72 V leaks 0.7 fA, more than the diode itself
.option abstol=1e-15 gmin=1e-18 reltol=1e-5
.option method=gear

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}
.param well_area=10.92 well_perimeter=14.30
.param input_load=0.63p

.subckt element drain source well
xm drain source source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
.ends

* as first drawn, each well on its element's source
.subckt stack_drawn a b
x1 n1 a a element
x2 n2 n1 n1 element
x3 n2 n3 n3 element
x4 n3 b b element
.ends

* every well on the fixed well node w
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

v_swing swing 0 dc 0.72 sin(0.72 0.2 100)
v_quiet quiet 0 dc 0.72
v_well well 0 dc 0.72

* case a, wells on the element nodes
xdrawn drawn_input swing stack_drawn
c_drawn drawn_input 0 {input_load}
xdrawn_quiet drawn_quiet_input quiet stack_drawn
c_drawn_quiet drawn_quiet_input 0 {input_load}

* case b, four elements with wells on 0.72 V
xfour four_input swing well stack_four
c_four four_input 0 {input_load}
xfour_quiet four_quiet_input quiet well stack_four
c_four_quiet four_quiet_input 0 {input_load}

* case c, eight elements with wells on 0.72 V
xeight eight_input swing well stack_eight
c_eight eight_input 0 {input_load}
xeight_quiet eight_quiet_input quiet well stack_eight
c_eight_quiet eight_quiet_input 0 {input_load}

* Every node starts at 0.72 V through .ic and uic, the exact quiescent point of the stacks without
* well leakage. The operating point of these nearly floating nodes does not converge at these
* tolerances, and the transient operating point that ngspice falls back on leaves them wrong,
* the input of case a by 0.7 V at tt 27 C in leak.sp. The driven nodes are listed too, because uic otherwise
* starts the kit's charge states at 0 V there and the first step kicks the input node by 11 mV.
.ic v(swing)=0.72 v(quiet)=0.72 v(well)=0.72
.ic v(drawn_input)=0.72 v(xdrawn.n1)=0.72 v(xdrawn.n2)=0.72 v(xdrawn.n3)=0.72
.ic v(drawn_quiet_input)=0.72 v(xdrawn_quiet.n1)=0.72 v(xdrawn_quiet.n2)=0.72 v(xdrawn_quiet.n3)=0.72
.ic v(four_input)=0.72 v(xfour.n1)=0.72 v(xfour.n2)=0.72 v(xfour.n3)=0.72
.ic v(four_quiet_input)=0.72 v(xfour_quiet.n1)=0.72 v(xfour_quiet.n2)=0.72 v(xfour_quiet.n3)=0.72
.ic v(eight_input)=0.72 v(xeight.n1)=0.72 v(xeight.n2)=0.72 v(xeight.n3)=0.72 v(xeight.n4)=0.72
.ic v(xeight.n5)=0.72 v(xeight.n6)=0.72 v(xeight.n7)=0.72
.ic v(eight_quiet_input)=0.72 v(xeight_quiet.n1)=0.72 v(xeight_quiet.n2)=0.72 v(xeight_quiet.n3)=0.72
.ic v(xeight_quiet.n4)=0.72 v(xeight_quiet.n5)=0.72 v(xeight_quiet.n6)=0.72 v(xeight_quiet.n7)=0.72

.control
set num_threads=1
let stop_time = 200

save v(drawn_input) v(drawn_quiet_input) v(four_input) v(four_quiet_input) v(eight_input) v(eight_quiet_input)
save v(xdrawn.n2) v(xfour.n2) v(xeight.n4)
stop after 2400000
tran 100u $&stop_time 0 100u uic
rusage traniter tranpoints
let points = length(time)
let end_time = time[length(time)-1]
echo "figure end_time_s $&end_time time_points $&points"

let drawn = v(drawn_input) - 0.72
let drawn_quiet = v(drawn_quiet_input) - 0.72
let four = v(four_input) - 0.72
let four_quiet = v(four_quiet_input) - 0.72
let eight = v(eight_input) - 0.72
let eight_quiet = v(eight_quiet_input) - 0.72
let drawn_middle = v(xdrawn.n2) - 0.72
let four_middle = v(xfour.n2) - 0.72
let eight_middle = v(xeight.n4) - 0.72
foreach t 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50 100 150 200
  if $t le end_time
    let start = $t - 0.01
    meas tran drawn_shift avg drawn from=$&start to=$t
    meas tran drawn_quiet_shift avg drawn_quiet from=$&start to=$t
    meas tran four_shift avg four from=$&start to=$t
    meas tran four_quiet_shift avg four_quiet from=$&start to=$t
    meas tran eight_shift avg eight from=$&start to=$t
    meas tran eight_quiet_shift avg eight_quiet from=$&start to=$t
    meas tran drawn_middle_shift avg drawn_middle from=$&start to=$t
    meas tran four_middle_shift avg four_middle from=$&start to=$t
    meas tran eight_middle_shift avg eight_middle from=$&start to=$t
    echo "trajectory time $t drawn $&drawn_shift drawn_quiet $&drawn_quiet_shift four $&four_shift four_quiet $&four_quiet_shift eight $&eight_shift eight_quiet $&eight_quiet_shift drawn_middle $&drawn_middle_shift four_middle $&four_middle_shift eight_middle $&eight_middle_shift"
  end
end
.endc
.end
