source [file dirname [info script]]/common.tcl
load_step 2_pdn

set_routing_layers -signal met1-met4
global_placement -density 0.6
detailed_placement
check_placement -verbose
write_db $results/3_place.odb
