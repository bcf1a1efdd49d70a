Comparators: trip points, decision time and current
.include comp_rig.inc

.control
set num_threads=1
option klu

* bisection on both comparators at once, read 40 ns after the strobe
let tstrobe = 6.5 * 192e-9 + 0.5e-9
let tcheck = tstrobe + 40e-9
set lo_u = 0.0
set hi_u = 0.2
set lo_l = -0.2
set hi_l = 0.0
set bad = 0
let step = 0
while step < 9
  let mid_u = ($lo_u + $hi_u) / 2
  let mid_l = ($lo_l + $hi_l) / 2
  set mu = "$&mid_u"
  set ml = "$&mid_l"
  alterparam vu = $mu
  alterparam vl = $ml
  reset
  tran 1n 1300n
  let vhalf = v(vdda)[0] / 2
  meas tran ou find v(outu) at=$&tcheck
  meas tran ol find v(outl) at=$&tcheck
  if abs(ou - vhalf) < 0.8 * vhalf or abs(ol - vhalf) < 0.8 * vhalf
    set bad = 1
  end
  if ou > vhalf
    set hi_u = $mu
  else
    set lo_u = $mu
  end
  if ol > vhalf
    set hi_l = $ml
  else
    set lo_l = $ml
  end
  destroy all
  let step = step + 1
end
if $bad eq 1
  echo "error: a comparator output was not at a rail 40 ns after the strobe"
  quit 1
end
let trip_u = ($lo_u + $hi_u) / 2
let trip_l = ($lo_l + $hi_l) / 2
set tu = "$&trip_u"
set tl = "$&trip_l"

* 2 mV above both trip points: OUT rises
let above_u = $tu + 0.002
let above_l = $tl + 0.002
set au = "$&above_u"
set al = "$&above_l"
alterparam vu = $au
alterparam vl = $al
reset
tran 1n 1300n
let vhalf = v(vdda)[0] / 2
let tlat = 0
let rise_u = 0
let rise_l = 0
meas tran tlat when v(lats)=$&vhalf rise=2
meas tran rise_u when v(outu)=$&vhalf rise=1 td=1200n
meas tran rise_l when v(outl)=$&vhalf rise=1 td=1200n
if tlat eq 0 or rise_u eq 0 or rise_l eq 0
  echo "error: no decision at 2 mV above a trip point"
  quit 1
end
let up_ns = (rise_u - tlat) * 1e9
if rise_l > rise_u
  let up_ns = (rise_l - tlat) * 1e9
end

* current of one comparator in auto-zero, enabled
meas tran iu avg i(viu) from=900n to=1140n
meas tran il avg i(vil) from=900n to=1140n
let comp_current_ua = iu * 1e6
if il > iu
  let comp_current_ua = il * 1e6
end
set up = "$&up_ns"
set current = "$&comp_current_ua"
destroy all

* 2 mV below: the other side of the latch wins
let below_u = $tu - 0.002
let below_l = $tl - 0.002
set bu = "$&below_u"
set bl = "$&below_l"
alterparam vu = $bu
alterparam vl = $bl
reset
tran 1n 1300n
let vhalf = v(vdda)[0] / 2
let tlat = 0
let fall_u = 0
let fall_l = 0
meas tran tlat when v(lats)=$&vhalf rise=2
meas tran fall_u when v(xcu.orb)=$&vhalf fall=1 td=1200n
meas tran fall_l when v(xcl.orb)=$&vhalf fall=1 td=1200n
meas tran ou find v(outu) at=$&tcheck
meas tran ol find v(outl) at=$&tcheck
if tlat eq 0 or fall_u eq 0 or fall_l eq 0 or ou > vhalf or ol > vhalf
  echo "error: no decision at 2 mV below a trip point"
  quit 1
end
let down_ns = (fall_u - tlat) * 1e9
if fall_l > fall_u
  let down_ns = (fall_l - tlat) * 1e9
end

let trip_high_mv = $tu * 1000
let trip_low_mv = $tl * 1000
let decision_ns = $up
if down_ns > $up
  let decision_ns = down_ns
end
let comp_current_ua = $current
let trip_error_mv = abs(trip_high_mv - 100)
if abs(trip_low_mv + 100) > trip_error_mv
  let trip_error_mv = abs(trip_low_mv + 100)
end
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "decision_ns = $&decision_ns"
echo "comp_current_ua = $&comp_current_ua"
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
