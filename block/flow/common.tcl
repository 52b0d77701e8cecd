set design $::env(DESIGN)
set results $::env(RESULTS_DIR)
set platform $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

proc load_libraries {} {
    read_lef $::platform/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $::env(SITE_LEF)
    foreach lef $::env(CELL_LEFS) {
        read_lef $lef
    }
    read_liberty $::env(LIBERTY)
}

proc load_step {name} {
    load_libraries
    read_db $::results/$name.odb
}
