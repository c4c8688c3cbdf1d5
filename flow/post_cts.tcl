# Timing repair against the built tree

# Port budgets from the tree's mean arrival
set ::clock_tree_built 1
source $::env(SKORVI_SDC)

# trk1 leaves its register for the analog block half a cycle before the
# first strobe, so its register drives the port without the port buffer.
set driver [get_pins -of_objects [get_nets trk1] -filter "direction == output"]
set buffer [get_cells -of_objects $driver]
if {![string match "*buf*" [get_property $buffer ref_name]]} {
  error "trk1: no port buffer behind the port"
}
remove_buffers $buffer

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
