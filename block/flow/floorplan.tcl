source [file dirname [info script]]/common.tcl
load_libraries
read_verilog $results/1_synth.v
link_design $design

# whole rows and sites, so the cells' tracks stay on the block's
set site_width 0.48
set row_height 3.33
set margin_sites 14
set margin_rows 2
set core_sites $::env(CORE_SITES)
set core_rows $::env(CORE_ROWS)
set core_left [expr {$margin_sites * $site_width}]
set core_bottom [expr {$margin_rows * $row_height}]
set core_right [expr {$core_left + $core_sites * $site_width}]
set core_top [expr {$core_bottom + $core_rows * $row_height}]
initialize_floorplan -site ncl_site \
    -die_area [list 0 0 [expr {$core_right + $core_left}] [expr {$core_top + $core_bottom}]] \
    -core_area [list $core_left $core_bottom $core_right $core_top]

# met1 at 0.37 um from 0.185 and met2 on the site grid, as the template draws them
make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2
write_db $results/2_floorplan.odb
