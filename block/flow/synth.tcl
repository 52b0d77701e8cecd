yosys -import
read_liberty -lib $::env(LIBERTY)
read_verilog $::env(NETLIST)
hierarchy -check -top $::env(DESIGN)
check -assert
flatten
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec $::env(RESULTS_DIR)/1_synth.v
stat -liberty $::env(LIBERTY)
