leakage of one replica n-well on VCM into the substrate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-17 gmin=1e-18 reltol=1e-3

* The ground here is VSS: with the anode below the deck's ground the kit's
* well diode gave microamperes of rounding noise in place of its current.
.param well_area=10.92 well_perimeter=14.30
vcm vcm 0 0.72
xwell 0 vcm sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}

.control
set num_threads=1
optran 1 1 1 0 0 0
op
let well_current = -i(vcm)
echo "figure well well_current $&well_current"
echo "done"
.endc
.end
