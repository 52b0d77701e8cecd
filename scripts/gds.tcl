# streams build/mag/CELL.mag to build/gds/CELL.gds for each cell named in $CELLS
set cells $::env(CELLS)
addpath build/mag
file mkdir build/gds
foreach cell $cells {
    load $cell -dereference
    select top cell
    gds write build/gds/$cell.gds
}
quit -noprompt
