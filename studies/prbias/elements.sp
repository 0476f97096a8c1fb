junctions of one lone-finger diffusion, p+ into a VCM well and n+ into the substrate, for the hand checks
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-3

* ground at VCM; each device has drain and source on one node, so that no
* channel current flows and its two diffusions carry the current
vss vss 0 -0.72
xp p 0 p 0 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp p 0 0
xn n vss n vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn n vss 0.5

.control
set num_threads=1
optran 1 1 1 0 0 0
dc vp -0.001 0.001 0.002
let p_conductance = -(i(vp)[1] - i(vp)[0]) / 0.002 / 2
echo "figure element p_conductance $&p_conductance"
alter vp dc = -0.2
op
let p_reverse = i(vp) / 2
echo "figure element p_reverse $&p_reverse"
op
let n_reverse = -i(vn) / 2
echo "figure element n_reverse $&n_reverse"
echo "done"
.endc
.end
