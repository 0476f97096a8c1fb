* noise-only injector of 4kT g onto a node
* The resistor sits across a zero-volt source, so it carries no DC current and
* loads neither node. Only its noise current flows, and f_copy puts it on node.
.subckt noise_injector node reference g=1e-12
r_noise inner reference {1/g}
v_hold inner reference dc 0
f_copy node reference v_hold 1
.ends noise_injector
