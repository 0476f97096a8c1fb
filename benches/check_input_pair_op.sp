* input pair operating point at the nominal tail current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/lna_input_pair.spice
.option abstol=1e-17 gmin=1e-15

Xpair GP GN DP DN S 0 lna_input_pair
VDD VDD 0 1.8
Itail VDD S 24n
VGP GP 0 0.7
VGN GN 0 0.7
VDP DP 0 0.3
VDN DN 0 0.3

.control
set num_threads=1
op
let id1 = @m.xpair.xm1.msky130_fd_pr__pfet_01v8[id]
let id2 = @m.xpair.xm2.msky130_fd_pr__pfet_01v8[id]
let gm1 = @m.xpair.xm1.msky130_fd_pr__pfet_01v8[gm]
let gm2 = @m.xpair.xm2.msky130_fd_pr__pfet_01v8[gm]
let gm_id1 = gm1 / abs(id1)
let gm_id2 = gm2 / abs(id2)
let vsg = v(S) - v(GP)
print i(VDP) i(VDN) id1 id2 gm1 gm2 gm_id1 gm_id2 vsg
.endc
.end
