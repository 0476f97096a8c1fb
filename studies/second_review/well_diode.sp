pseudo-resistor n-well to substrate diode against the stack conductance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* gmin sits across every junction and 1e-15 S would be a third of the well diode's own conductance at 27 C
.option abstol=1e-17 gmin=1e-18

* one element's drawn n-well, 2.5 um x 5.5 um, anode p-substrate, cathode n-well
.param well_area=13.75 well_perimeter=16
.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}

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

* well alone at 0 V and at 0.7 V reverse
xwell_zero 0 well_zero sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
v_well_zero well_zero 0 dc 0 ac 1
xwell_reverse 0 well_reverse sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}
v_well_reverse well_reverse 0 dc 0.7

* stack alone, both ends at 0 V
xstack stack_a stack_b pseudores_stack
v_stack_a stack_a 0 dc 0 ac 1
v_stack_b stack_b 0 dc 0

* feedback path, output end at 0.7 V, OTA input end held only by the stack
xfeedback feedback_input feedback_output pseudores_stack_with_wells
v_feedback_output feedback_output 0 dc 0.7

* input path, proof-mass end and substrate end at 0 V
xinput input_node 0 pseudores_stack_with_wells
v_input input_node 0 dc 0 ac 1

* starting guesses for the nearly floating nodes, without which the cold corner does not converge
.nodeset v(xstack.n1)=0 v(xstack.n2)=0 v(xstack.n3)=0
.nodeset v(feedback_input)=0.7 v(xfeedback.n1)=0.7 v(xfeedback.n2)=0.7 v(xfeedback.n3)=0.7
.nodeset v(xinput.n1)=0 v(xinput.n2)=0 v(xinput.n3)=0

.control
set num_threads=1
op
let well_leak_reverse = -i(v_well_reverse)
let feedback_input = v(feedback_input)
let feedback_n1 = v(xfeedback.n1)
let feedback_n3 = v(xfeedback.n3)
let feedback_shift = v(feedback_output) - v(feedback_input)
ac lin 1 1m 1m
let well_g_zero = -real(i(v_well_zero))
let stack_g_zero = -real(i(v_stack_a))
let input_path_g = -real(i(v_input))
let stack_r_zero = 1/stack_g_zero
let well_r_zero = 1/well_g_zero
let input_path_r = 1/input_path_g
echo "figure well_g_zero_S $&well_g_zero"
echo "figure well_r_zero_ohm $&well_r_zero"
echo "figure well_leak_0v7_A $&op1.well_leak_reverse"
echo "figure stack_g_zero_S $&stack_g_zero"
echo "figure stack_r_zero_ohm $&stack_r_zero"
echo "figure input_path_r_with_wells_ohm $&input_path_r"
echo "figure feedback_input_V $&op1.feedback_input"
echo "figure feedback_n1_V $&op1.feedback_n1"
echo "figure feedback_n3_V $&op1.feedback_n3"
echo "figure feedback_shift_V $&op1.feedback_shift"

* temperature at which each falls below the 56 TOhm path
foreach temperature 35 40 45 50 55 60 70 80
  option temp=$temperature
  ac lin 1 1m 1m
  let well_r = -1/real(i(v_well_zero))
  let stack_r = -1/real(i(v_stack_a))
  echo "sweep temperature $temperature well_r_ohm $&well_r stack_r_ohm $&stack_r"
end
.endc
.end
