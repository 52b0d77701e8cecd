kit comparison, a library cell and a kit cell driven through sky130_fd_sc_hd__inv_1
* models, corner and netlists, which scripts/kit_compare.py writes into the run folder
.include setup.sp

.param step=2n ramp=100p cl=5f ha=0 hb=0 held=0
.csparam vdd={vdd}
.csparam step={step}

* the drivers invert, so A rises at steps 1 and 6 and B at steps 2 and 5
vra ra 0 dc {vdd*(1-ha)} pwl(0 {vdd} {step} {vdd} {step+ramp} 0 {3*step} 0 {3*step+ramp} {vdd}
+ {6*step} {vdd} {6*step+ramp} 0 {8*step} 0 {8*step+ramp} {vdd})
vrb rb 0 dc {vdd*(1-hb)} pwl(0 {vdd} {2*step} {vdd} {2*step+ramp} 0 {4*step} 0 {4*step+ramp} {vdd}
+ {5*step} {vdd} {5*step+ramp} 0 {7*step} 0 {7*step+ramp} {vdd})
vdrive drive 0 {vdd}

* library side
xda_l ra 0 0 drive drive da_l sky130_fd_sc_hd__inv_1
xdb_l rb 0 0 drive drive db_l sky130_fd_sc_hd__inv_1
vpa_l da_l a_l 0
vpb_l db_l b_l 0
xcell_l a_l b_l q_l cell_l 0 library
vcell_l cell_l 0 {vdd}
cload_l q_l 0 {cl}

* kit side
xda_k ra 0 0 drive drive da_k sky130_fd_sc_hd__inv_1
xdb_k rb 0 0 drive drive db_k sky130_fd_sc_hd__inv_1
vpa_k da_k a_k 0
vpb_k db_k b_k 0
xcell_k a_k b_k q_k cell_k 0 kit
vcell_k cell_k 0 {vdd}
cload_k q_k 0 {cl}

.nodeset v(q_l)={held*vdd} v(q_k)={held*vdd}
.option method=gear reltol=1e-4

.control
let half = 0.5*vdd
let low = 0.2*vdd
let high = 0.8*vdd
let stop = 9*step
let t1 = step
let t2 = 2*step
let t3 = 3*step
let t5 = 5*step
let t6 = 6*step
let t7 = 7*step

* the four wavefronts at each load: DATA and NULL with B last, then with A last
foreach load 5e-15 2e-14
  alterparam cl=$load
  alterparam ha=0
  alterparam hb=0
  alterparam held=0
  reset
  tran 1p $&stop 0 5p
  echo load $load
  foreach side l k
    meas tran ar1_$side when v(a_$side)=$&half rise=1
    meas tran ar2_$side when v(a_$side)=$&half rise=2
    meas tran af1_$side when v(a_$side)=$&half fall=1
    meas tran af2_$side when v(a_$side)=$&half fall=2
    meas tran br1_$side when v(b_$side)=$&half rise=1
    meas tran br2_$side when v(b_$side)=$&half rise=2
    meas tran bf1_$side when v(b_$side)=$&half fall=1
    meas tran bf2_$side when v(b_$side)=$&half fall=2
    meas tran qr1_$side when v(q_$side)=$&half rise=1
    meas tran qr2_$side when v(q_$side)=$&half rise=2
    meas tran qf1_$side when v(q_$side)=$&half fall=1
    meas tran qf2_$side when v(q_$side)=$&half fall=2
    meas tran sar1_$side trig v(a_$side) val=$&low rise=1 targ v(a_$side) val=$&high rise=1
    meas tran sar2_$side trig v(a_$side) val=$&low rise=2 targ v(a_$side) val=$&high rise=2
    meas tran saf1_$side trig v(a_$side) val=$&high fall=1 targ v(a_$side) val=$&low fall=1
    meas tran saf2_$side trig v(a_$side) val=$&high fall=2 targ v(a_$side) val=$&low fall=2
    meas tran sbr1_$side trig v(b_$side) val=$&low rise=1 targ v(b_$side) val=$&high rise=1
    meas tran sbr2_$side trig v(b_$side) val=$&low rise=2 targ v(b_$side) val=$&high rise=2
    meas tran sbf1_$side trig v(b_$side) val=$&high fall=1 targ v(b_$side) val=$&low fall=1
    meas tran sbf2_$side trig v(b_$side) val=$&high fall=2 targ v(b_$side) val=$&low fall=2
    meas tran sqr1_$side trig v(q_$side) val=$&low rise=1 targ v(q_$side) val=$&high rise=1
    meas tran sqr2_$side trig v(q_$side) val=$&low rise=2 targ v(q_$side) val=$&high rise=2
    meas tran sqf1_$side trig v(q_$side) val=$&high fall=1 targ v(q_$side) val=$&low fall=1
    meas tran sqf2_$side trig v(q_$side) val=$&high fall=2 targ v(q_$side) val=$&low fall=2
    meas tran w1_$side integ i(vcell_$side) from=$&t1 to=$&t3
    meas tran w2_$side integ i(vcell_$side) from=$&t3 to=$&t5
    meas tran w3_$side integ i(vcell_$side) from=$&t5 to=$&t7
    meas tran w4_$side integ i(vcell_$side) from=$&t7 to=$&stop
    meas tran ca1_$side integ i(vpa_$side) from=$&t1 to=$&t2
    meas tran ca6_$side integ i(vpa_$side) from=$&t6 to=$&t7
    meas tran cb2_$side integ i(vpb_$side) from=$&t2 to=$&t3
    meas tran cb5_$side integ i(vpb_$side) from=$&t5 to=$&t6
  end
end

* leakage with the inputs held and Q started at each value; a state that Q leaves is not a held state.
* the first operating point keeps the default gmin, as the characteriser does, and the second takes it out
foreach ha 0 1
  foreach hb 0 1
    foreach held 0 1
      alterparam ha=$ha
      alterparam hb=$hb
      alterparam held=$held
      reset
      op
      echo state $ha $hb $held
      let base_l = -vdd*i(vcell_l)
      let base_k = -vdd*i(vcell_k)
      print base_l base_k
      option gmin=1e-15
      op
      let leak_l = -vdd*i(vcell_l)
      let leak_k = -vdd*i(vcell_k)
      let out_l = v(q_l)
      let out_k = v(q_k)
      print leak_l leak_k out_l out_k
    end
  end
end
.endc
.end
