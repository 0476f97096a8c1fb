VPR generators with their four feedback and CMFB stacks, operating point, stack conductance and DC transfer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-3 vntol=1e-4 itl1=1000
.include generators.sp

* The deck's ground is VCM, as in the pseudo-resistor study, so that the
* femtoampere sums near 0.72 V are not lost to the rounding of a double.
.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}

* element 1 has its source on the output end, element 2 on the input, wells on VCM
.subckt stack input output gate
x1 middle gate output 0 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
x2 middle gate input 0 sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
.ends

* the two feedback stacks and the two CMFB stacks on one VPR, the first measured
.subckt load gate node end
xmeasured node end gate stack
xfeedback 0 0 gate stack
xsense_p 0 0 gate stack
xsense_n 0 0 gate stack
.ends

vdd_a vdd_a 0 1.08
vss_a vss_a 0 -0.72
vcm_a vcm_a 0 0
xgen_a vdd_a vss_a vcm_a vpr_a lna_prbias
xload_a vpr_a node_a end_a load
vend_a end_a 0 dc 0 ac 0
cref_a node_a 0 1p
iac_a 0 node_a dc 0 ac 0
iacg_a 0 vpr_a dc 0 ac 0

vdd_b vdd_b 0 1.08
vss_b vss_b 0 -0.72
vcm_b vcm_b 0 0
xgen_b vdd_b vss_b vcm_b vpr_b prbias_three
xload_b vpr_b node_b end_b load
vend_b end_b 0 dc 0 ac 0
cref_b node_b 0 1p
iac_b 0 node_b dc 0 ac 0
iacg_b 0 vpr_b dc 0 ac 0

vdd_c vdd_c 0 1.08
vss_c vss_c 0 -0.72
vcm_c vcm_c 0 0
xgen_c vdd_c vss_c vcm_c vpr_c prbias_six
xload_c vpr_c node_c end_c load
vend_c end_c 0 dc 0 ac 0
cref_c node_c 0 1p
iac_c 0 node_c dc 0 ac 0
iacg_c 0 vpr_c dc 0 ac 0

vdd_d vdd_d 0 1.08
vss_d vss_d 0 -0.72
vcm_d vcm_d 0 0
xgen_d vdd_d vss_d vcm_d vpr_d prbias_off
xload_d vpr_d node_d end_d load
vend_d end_d 0 dc 0 ac 0
cref_d node_d 0 1p
iac_d 0 node_d dc 0 ac 0
iacg_d 0 vpr_d dc 0 ac 0

* a second copy of each generator with VPR forced, swept from below VSS to above VCM
vforce forced 0 dc -0.2
vforce_vdd forced_vdd 0 1.08
vforce_vss forced_vss 0 -0.72
vsense_a forced forced_a 0
xforce_a forced_vdd forced_vss 0 forced_a lna_prbias
vsense_b forced forced_b 0
xforce_b forced_vdd forced_vss 0 forced_b prbias_three
vsense_c forced forced_c 0
xforce_c forced_vdd forced_vss 0 forced_c prbias_six
vsense_d forced forced_d 0
xforce_d forced_vdd forced_vss 0 forced_d prbias_off

.nodeset v(vpr_a)=-0.2 v(vpr_b)=-0.2 v(vpr_c)=-0.2 v(vpr_d)=-0.2
.nodeset v(node_a)=0 v(node_b)=0 v(node_c)=0 v(node_d)=0
.nodeset v(xload_a.xmeasured.middle)=0 v(xload_b.xmeasured.middle)=0 v(xload_c.xmeasured.middle)=0 v(xload_d.xmeasured.middle)=0

.control
set num_threads=1
* no transient operating point: an op that fails stops the run
optran 1 1 1 0 0 0
op
foreach g a b c d
  let vsg = -v(vpr_$g)
  let vdd_current = -i(vdd_$g)
  let vcm_current = -i(vcm_$g)
  let vss_current = i(vss_$g)
  let level = v(node_$g)
  echo "figure $g vsg $&vsg vdd_current $&vdd_current vcm_current $&vcm_current vss_current $&vss_current level $&level"
end

* conductance of the measured stack at its input
foreach g a b c d
  alter iac_$g acmag = 1
end
ac lin 1 1e-6 1e-6
foreach g a b c d
  let conductance = real(1/v(node_$g))
  echo "figure $g conductance $&conductance"
end

* DC transfer from the output end, the input floating
foreach g a b c d
  alter iac_$g acmag = 0
  alter vend_$g acmag = 1
end
ac lin 1 1e-6 1e-6
foreach g a b c d
  let transfer = real(v(node_$g)/v(end_$g))
  echo "figure $g transfer $&transfer"
end

* VPR's own conductance and capacitance, for the settling time by hand
foreach g a b c d
  alter vend_$g acmag = 0
  alter iacg_$g acmag = 1
end
ac lin 1 1 1
foreach g a b c d
  let admittance = 1/v(vpr_$g)
  let vpr_conductance = real(admittance)
  let vpr_capacitance = imag(admittance)/(2*pi)
  echo "figure $g vpr_conductance $&vpr_conductance vpr_capacitance $&vpr_capacitance"
end

* current into each forced VPR, from 0.1 V below VSS to 0.1 V above VCM
dc vforce -0.82 0.1 0.005
wrdata forced.txt i(vsense_a) i(vsense_b) i(vsense_c) i(vsense_d)
echo "done"
.endc
.end
