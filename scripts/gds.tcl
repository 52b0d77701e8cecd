# writes build/gds/CELL.gds for each CELL in the list given after -c
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/gds.tcl
set cells $::env(CELLS)
addpath build/mag
file mkdir build/gds
foreach cell $cells {
    load $cell -dereference
    select top cell
    gds write build/gds/$cell.gds
}
quit -noprompt
