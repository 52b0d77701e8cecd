* ncl_th22_2 state holding: input disturbance and retention in each hold state
.csparam vdd_cs = {vdd}
.param fa=0 fb=0 ha=0 hb=0 pa=0 pb=0 amp=0
xdut a b q vgnd vnb vpb vpwr ncl_th22_2
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
* force until 1 ns, hold from 1.1 ns, a pulse of amp from 4 ns: 0.1 ns edges, 10 ns at its height
va a 0 pwl(0 {fa} 1n {fa} 1.1n {ha} 4n {ha} 4.1n {ha+pa*amp} 14.1n {ha+pa*amp} 14.2n {ha})
vb b 0 pwl(0 {fb} 1n {fb} 1.1n {hb} 4n {hb} 4.1n {hb+pb*amp} 14.1n {hb+pb*amp} 14.2n {hb})
cq q 0 5f
.control
* the four hold states, in columns: Q high with A high, Q high with B high, Q low with A high, Q low with B high;
* the input at Q's rail is pulsed toward the other rail
setplot const
compose held values 1 1 0 0
compose force_a values 1 1 0 0
compose force_b values 1 1 0 0
compose hold_a values 1 0 1 0
compose hold_b values 0 1 0 1
compose pulse_a values 1 0 0 1
compose pulse_b values 0 1 1 0
foreach state 0 1 2 3
  let level = force_a[$state] * vdd_cs
  alterparam fa=$&level
  let level = force_b[$state] * vdd_cs
  alterparam fb=$&level
  let level = hold_a[$state] * vdd_cs
  alterparam ha=$&level
  let level = hold_b[$state] * vdd_cs
  alterparam hb=$&level
  let level = pulse_a[$state] * (1 - 2 * held[$state])
  alterparam pa=$&level
  let level = pulse_b[$state] * (1 - 2 * held[$state])
  alterparam pb=$&level

  * disturbance: bisection on the pulse height, 9 steps
  set lo = 0
  set hi = "$&vdd_cs"
  repeat 9
    let mid = ($lo + $hi) / 2
    alterparam amp=$&mid
    reset
    tran 10p 20n
    meas tran qend find v(q) at=19.9n
    let flipped = (qend gt vdd_cs / 2) ne held[$state]
    if flipped
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  echo "disturbance = $hi"

  * retention: no pulse, 20 us held
  alterparam amp=0
  reset
  tran 1n 20.2u 0 50n
  meas tran qb_start find v(xdut.qb) at=0.2u
  meas tran qb_end find v(xdut.qb) at=20.2u
  let drift = abs(qb_end - qb_start) * 1000
  echo "drift_mv = $&drift"
  destroy all
end
.endc
.end
