# Calibration counters and their samples: kept whatever the code table holds, as the RTL keeps
# them, since floorplanning removes logic whose outputs reach no port. flow/release.tcl lifts
# the hold after that step, so that placement and repair may still buffer their nets.
set kept [get_cells {count_* held_*}]
if {[llength $kept] < 28} {
  error "found [llength $kept] counter and sample flops, 28 expected"
}
set_dont_touch $kept
