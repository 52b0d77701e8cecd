* ncl_fill_1: current between its supplies
xdut vgnd vnb vpb vpwr ncl_fill_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
.control
op
let current = (abs(i(vvpwr)) + abs(i(vvpb))) * 1e12
echo "supply_current_pa = $&current"
.endc
.end
