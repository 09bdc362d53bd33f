# the hold of flow/keep.tcl, lifted once dead logic has been removed
unset_dont_touch [get_cells {count_* held_*}]
