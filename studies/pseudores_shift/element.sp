zero-bias channel and junction conductance of one element, and its current at 0.2 V either way
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-5

.param element_w=0.42 element_l=4 diffusion_area={0.29*element_w} diffusion_perimeter={2*(element_w+0.29)}

* well on a fixed 0.72 V, so the drain current is the channel's alone
xfixed drain source source well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
* well on the source as first drawn, so the drain current holds the drain junction too
xdrawn drain_drawn source_drawn source_drawn source_drawn sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
* every terminal on 0.72 V but the well, so the drain current is one diffusion's junction
xjunction drain_junction quiet quiet junction_well sky130_fd_pr__pfet_01v8 w={element_w} l={element_l} ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}

v_source source 0 0.72
v_source_drawn source_drawn 0 0.72
v_drain drain 0 0.72
v_drain_drawn drain_drawn 0 0.72
v_drain_junction drain_junction 0 0.72
v_well well 0 0.72
v_quiet quiet 0 0.72
v_junction_well junction_well 0 0.72

.control
set num_threads=1
dc v_source 0.719 0.721 0.002
let channel = (i(v_drain)[1] - i(v_drain)[0]) / 0.002
let channel_resistance = 1 / channel
echo "figure channel_zero_bias_ohm $&channel_resistance"
dc v_junction_well 0.719 0.721 0.002
let junction = (i(v_drain_junction)[1] - i(v_drain_junction)[0]) / 0.002
let junction_resistance = 1 / junction
echo "figure junction_zero_bias_ohm $&junction_resistance"
alter v_source dc = 0.52
alter v_source_drawn dc = 0.52
op
let fixed_low = -i(v_drain)
let drawn_low = -i(v_drain_drawn)
echo "figure output_end_low_A well_fixed $&fixed_low well_on_source $&drawn_low"
alter v_source dc = 0.92
alter v_source_drawn dc = 0.92
op
let fixed_high = -i(v_drain)
let drawn_high = -i(v_drain_drawn)
echo "figure output_end_high_A well_fixed $&fixed_high well_on_source $&drawn_high"
.endc
.end
