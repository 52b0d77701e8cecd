source [file dirname [info script]]/common.tcl
load_step 3_place

set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2
global_route -congestion_report_file $results/congestion.rpt
detailed_route -output_drc $results/route_drc.rpt -verbose 0
write_db $results/5_route.odb
