source [file dirname [info script]]/common.tcl
load_step 5_route

# the fill takes every gap, so no gap of one to three sites splits the nwell
filler_placement ncl_fill_1
check_placement -verbose
write_db $results/6_final.odb
write_def $results/6_final.def
write_abstract_lef -bloat_occupied_layers $results/$design.lef
write_verilog $results/6_final.v
write_verilog -include_pwr_gnd $results/6_final_pg.v
