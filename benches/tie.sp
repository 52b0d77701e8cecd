* ncl_tie_1 output levels under load and start-up from the wrong state
.csparam vdd_cs = {vdd}
.param supply_start=0 held=0 load=0 ramp=10u
.csparam ramp_cs = {ramp}
xdut hi lo vgnd vnb vpb vpwr ncl_tie_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpwr vpwr 0 pwl(0 {supply_start} {ramp} {vdd})
vvpb vpb vpwr 0
ihi hi vgnd {load}
ilo vpwr lo {load}

* the wrong state (HI low, LO high) is forced through the ramp and let go 1 ns after it; the open switch's 1e-18 S
* is far under the leakage that moves the pair
vhold hold 0 pwl(0 {held} {ramp} {held} {ramp+1n} 0)
shi hi vgnd hold 0 hold_switch
slo lo vpwr hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e18
.nodeset v(hi)={vdd} v(lo)=0

.control
set wr_singlescale
set wr_vecnames

* levels with 1 uA drawn from HI and into LO
alterparam supply_start=$&vdd_cs
alterparam held=0
alterparam load=1u
reset
op
echo "hi $&v(hi)" > tie.levels
echo "lo $&v(lo)" >> tie.levels
echo "vpwr $&v(vpwr)" >> tie.levels
destroy all

* start-up with no load, 200 us after the release
alterparam supply_start=0
alterparam held=1
alterparam load=0
reset
let release = ramp_cs + 1e-9
let stop = ramp_cs + 200e-6
tran 10n $&stop 0 0.1u
echo "release $&release" >> tie.levels
wrdata tie.waves v(hi) v(lo) v(vpwr)
.endc
.end
