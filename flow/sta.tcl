# Routed start-up logic at the slow and fast corners; flow/run.py reads the "sta:" lines
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $::env(AGOLA_SLOW_LIB)
read_liberty -corner fast $::env(AGOLA_FAST_LIB)
read_db $::env(AGOLA_ODB)
read_sdc $::env(AGOLA_SDC)
foreach corner $corners {
  read_spef -corner $corner $::env(AGOLA_SPEF)
}
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# constraints
sta::redirect_string_begin
check_setup -verbose
set setup_text [sta::redirect_string_end]
puts $setup_text
puts "sta: check_setup_lines [llength [split [string trim $setup_text] "\n"]]"

# SPEF coverage; only the clock tree's dummy loads drive nothing
report_parasitic_annotation -report_unannotated

# slack
foreach corner $corners {
  puts "sta: setup $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts "sta: hold $corner [format %.4f [worst_slack -corner $corner -min]]"
  report_checks -path_delay max -corner $corner -fields {slew cap fanout} -format full_clock_expanded
  report_checks -path_delay min -corner $corner -fields {slew cap fanout} -format full_clock_expanded
}

# Liberty's slew, capacitance and fanout limits. The counts come after the report, because
# max_fanout_violation_count crashes in a session that has not checked limits yet.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: max_slew [sta::max_slew_violation_count]"
puts "sta: max_capacitance [sta::max_capacitance_violation_count]"
puts "sta: max_fanout [sta::max_fanout_violation_count]"
puts "sta: done"
