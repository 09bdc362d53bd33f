# Start-up logic onto the kit's standard cells. agola/gates.py runs it in its output folder
# with AGOLA_LIBERTY set to the kit's typical Liberty.
yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(AGOLA_LIBERTY)

# The code table is read here, so the netlist always follows the table in the tree.
read_slang -D AGOLA_CODE_TABLE="$root/rtl/code_table.txt" $root/rtl/agola_startup.sv --top agola_startup
read_liberty -lib $liberty
hierarchy -check -top agola_startup

synth -top agola_startup -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Plain opt_clean keeps the register names (count_n, count_p) that the benches probe.
opt_clean
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec agola_startup_gates.v
