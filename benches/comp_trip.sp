comp_trip: trip points of both comparators against VCM +/- Vr/4, for the mismatch run
.include comp_rig.inc

.control
set num_threads=1
option klu

* Bisection inside VCM +/- (Vr/4 +/- 50 mV), read 40 ns after the strobe. Six steps give 1.6 mV,
* and a trip point outside the window comes out at its edge, a 50 mV error.
let tcheck = 6.5 * 192e-9 + 0.5e-9 + 40e-9
set lo_u = 0.05
set hi_u = 0.15
set lo_l = -0.15
set hi_l = -0.05
let step = 0
while step < 6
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
    echo "error: a comparator output was not at a rail 40 ns after the strobe"
    quit 1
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

let trip_high_mv = 500 * ($lo_u + $hi_u)
let trip_low_mv = 500 * ($lo_l + $hi_l)
let trip_error_mv = abs(trip_high_mv - 100)
if abs(trip_low_mv + 100) > trip_error_mv
  let trip_error_mv = abs(trip_low_mv + 100)
end
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
