source [file dirname [info script]]/common.tcl
load_step 6_final
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

# slew at the far register of each request net, with ki driven as the next stage's ko inverter drives it. In the
# block's top Yosys prefixes adder4's names with its instance's (adder.input_register_0), hence the leading *
set_driving_cell -lib_cell ncl_inv_1 -pin Y [get_ports ki]
estimate_parasitics -placement
proc worst_slew {pins} {
    set worst 0.0
    foreach pin $pins {
        set worst [expr {max($worst, [get_property $pin slew_max])}]
    }
    return [format %.3f $worst]
}
puts "input_request_slew_ns = [worst_slew [get_pins *input_register_*/B]]"
puts "ki_slew_ns = [worst_slew [get_pins *output_register_*/B]]"

# the request closes a loop through the input register, which would otherwise be broken at some data arc; the
# request net is taken off the register in memory only, so that the data paths are timed whole
set register_request [get_lib_pins */ncl_th22n_1/B]
set request_net [get_full_name [get_nets *input_request]]
set request_load 0.0
foreach pin [get_pins *input_register_*/B] {
    set request_load [expr {$request_load + [get_property $register_request capacitance]}]
    disconnect_pin $request_net $pin
}
set_load $request_load [get_nets $request_net]

estimate_parasitics -placement
set data_inputs [get_ports {a_t* a_f* b_t* b_f* cin_t cin_f}]
set completion [get_pins *request_gate_0/Q]

report_checks -unconstrained -path_delay max -rise_from $data_inputs -to $completion -format full_clock_expanded -digits 3
report_checks -unconstrained -path_delay max -fall_from $data_inputs -to $completion -format full_clock_expanded -digits 3

# both paths point by point, with each pin's slew and each driver's load, for scripts/block_second.py
foreach {edge name} {rise data fall null} {
    report_checks -unconstrained -path_delay max -${edge}_from $data_inputs -to $completion -format full \
        -fields {slew cap input_pins} -digits 6 > $results/${name}_path.rpt
}

proc longest {edge} {
    set path [lindex [find_timing_paths -unconstrained -path_delay max -${edge}_from $::data_inputs -to $::completion] 0]
    set end [lindex [get_property $path points] end]
    return [format %.3f [get_property $end arrival]]
}
set data [longest rise]
set null [longest fall]
puts "data_to_completion_ns = $data"
puts "null_to_completion_ns = $null"
puts "cycle_ns = [format %.3f [expr {$data + $null}]]"

# area of the logic cells against the core, the taps and fills apart
set logic_area 0.0
set logic_cells 0
set taps 0
set fills 0
foreach cell [get_cells *] {
    set master [get_lib_cells -of_objects $cell]
    if {[get_name $master] eq "ncl_tap_1"} {
        incr taps
    } elseif {[get_name $master] eq "ncl_fill_1"} {
        incr fills
    } else {
        incr logic_cells
        set logic_area [expr {$logic_area + [get_property $master area]}]
    }
}
set core [ord::get_core_area]
set core_area [expr {([lindex $core 2] - [lindex $core 0]) * ([lindex $core 3] - [lindex $core 1])}]
puts "logic_cells = $logic_cells"
puts "taps = $taps"
puts "fills = $fills"
puts "logic_area_um2 = [format %.1f $logic_area]"
puts "core_area_um2 = [format %.1f $core_area]"
puts "utilisation_pct = [format %.1f [expr {100.0 * $logic_area / $core_area}]]"
