# Start-up logic: bench clock, the two monitor rings and the ports
current_design agola_startup

create_clock -name clk -period 62.5 [get_ports clk]

# Each ring clocks its own counter. The fastest ring runs at about 94 MHz (fast, 0 C, 0.84 V;
# 94 edges in the 1 us window), so 5 ns bounds both counters with margin.
create_clock -name ro_n -period 5.0 [get_ports ro_n]
create_clock -name ro_p -period 5.0 [get_ports ro_p]

# The counts are sampled two clk cycles after RO_EN falls, when both rings have stopped, and the
# counters leave reset while RO_EN is low, so no path between the three clocks is timed.
set_clock_groups -asynchronous -group {clk} -group {ro_n} -group {ro_p}

# RST_N is asynchronous and enters through the two-register reset synchroniser.
set_false_path -from [get_ports rst_n]

# ports
set_input_delay 12.5 -clock clk [get_ports rst_n]
set_output_delay 12.5 -clock clk [get_ports {ro_en nbl_code[*] bst_code[*] ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n clk ro_n ro_p}]
set_load 0.01 [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
