source [file dirname [info script]]/common.tcl
load_step 2_floorplan

# ncl_tap_1 at the tap distance; ncl_fill_1 fills the gaps after routing
tapcell -distance 14 -tapcell_master ncl_tap_1
write_db $results/2_tapcell.odb
