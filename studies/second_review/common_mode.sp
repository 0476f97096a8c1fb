common-mode reference candidates against the input pair and tail headroom
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-15

.param supply=1.8 vcm_nominal=0.7 fold_node=0.3

v_supply vdd 0 dc {supply}

* input pair device, 40 fingers of 4.5/0.5, n-well on its source, 12 nA, gate at 0.7 V, drain at the folding node
x_input fold_input gate_input source_input source_input sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 m=40
i_input vdd source_input dc 12n
v_gate_input gate_input 0 dc {vcm_nominal}
v_fold_input fold_input 0 dc {fold_node}

* two nfet diodes from VSS, bodies on the substrate, 2 nA
x_nfet_lower nfet_middle nfet_middle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4
x_nfet_upper nfet_top nfet_top nfet_middle 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4
i_nfet vdd nfet_top dc 2n

* two pfet diodes from VDD, each n-well on its own source, 2 nA
x_pfet_upper pfet_middle pfet_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
x_pfet_lower pfet_bottom pfet_bottom pfet_middle pfet_middle sky130_fd_pr__pfet_01v8 w=0.42 l=4
i_pfet pfet_bottom 0 dc 2n

* tail replica: one diode at the input pair's current density (one 4.5/0.5 finger at 0.3 nA is 1/40 of 12 nA),
* here 3 fingers at 0.9 nA, under a headroom diode from VDD
x_headroom replica_middle replica_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
x_replica replica_bottom replica_bottom replica_middle replica_middle sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 m=3
i_replica replica_bottom 0 dc 0.9n

* ratioed divider, five identical pfet diodes across the supply, each n-well on its own source, tap at 2/5 of VDD
v_divider vdd divider_top dc 0
x_divider1 divider1 divider1 divider_top divider_top sky130_fd_pr__pfet_01v8 w=4.5 l=0.5
x_divider2 divider2 divider2 divider1 divider1 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5
x_divider3 divider3 divider3 divider2 divider2 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5
x_divider4 divider4 divider4 divider3 divider3 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5
x_divider5 0 0 divider4 divider4 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5

.control
set num_threads=1
op
let vsg_input = v(source_input) - v(gate_input)
let tail_headroom_at_0v7 = v(vdd) - v(source_input)
let nfet_vcm = v(nfet_top)
let pfet_vcm = v(pfet_bottom)
let replica_vcm = v(replica_bottom)
let headroom_vsg = v(vdd) - v(replica_middle)
let nfet_tail = v(vdd) - nfet_vcm - vsg_input
let pfet_tail = v(vdd) - pfet_vcm - vsg_input
let replica_tail = v(vdd) - replica_vcm - vsg_input
let divider_vcm = v(divider3)
let divider_current = i(v_divider)
let divider_tail = v(vdd) - divider_vcm - vsg_input
echo "figure vsg_input_12nA_V $&vsg_input"
echo "figure tail_headroom_at_vcm_0v7_V $&tail_headroom_at_0v7"
echo "figure nfet_diodes_vcm_V $&nfet_vcm"
echo "figure nfet_diodes_tail_headroom_V $&nfet_tail"
echo "figure pfet_diodes_vcm_V $&pfet_vcm"
echo "figure pfet_diodes_tail_headroom_V $&pfet_tail"
echo "figure tail_replica_vcm_V $&replica_vcm"
echo "figure tail_replica_headroom_diode_vsg_V $&headroom_vsg"
echo "figure tail_replica_tail_headroom_V $&replica_tail"
echo "figure divider_vcm_V $&divider_vcm"
echo "figure divider_current_A $&divider_current"
echo "figure divider_tail_headroom_V $&divider_tail"
.endc
.end
