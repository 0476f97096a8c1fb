source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set lna_project [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$lna_project/xschem
set XSCHEM_START_WINDOW $lna_project/xschem/lna_input_pair.sch

# The schematics read every size through lna_size, from the Tcl array that
# kisa_gmid.netlist writes from the sizes file. The batch netlister sources its
# own array file after this one; build/sizes.tcl serves interactive sessions.
proc lna_size {key} {
  global lna_sizes
  if {![info exists lna_sizes($key)]} {
    puts stderr "lna_size: no value for $key, run python3 -m kisa_gmid.netlist first"
    error "no size $key"
  }
  return $lna_sizes($key)
}

if {[file exists $lna_project/build/sizes.tcl]} {
  source $lna_project/build/sizes.tcl
}
