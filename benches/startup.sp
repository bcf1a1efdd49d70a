startup: bias start-up from fast and slow supply ramps against the forced operating point
.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/preamp.sp

.param tramp=1u

* supply through its source impedance
VSUP vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RSUP vsup VDDA 10

* bias with its column load: three amplifiers and two enabled preamplifiers in auto-zero
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XA1 VDDA 0 VBP VBCP VBCN O1 O1 col_amp
XA2 VDDA 0 VBP VBCP VBCN O2 O2 col_amp
XA3 VDDA 0 VBP VBCP VBCN O3 O3 col_amp
CO1 O1 0 0.5p
CO2 O2 0 0.5p
CO3 O3 0 0.5p
XP1 VDDA 0 VBPC 0 PX1 PX1 col_preamp
XP2 VDDA 0 VBPC 0 PX2 PX2 col_preamp
.nodeset v(VBN)=0.5

.control
set num_threads=1
option klu

* forced point: full supply, core started from its intended state
op
let vnr_forced = v(xb.nr)
let vbn_forced = v(vbn)
echo "vbn_forced_v = $&vbn_forced"
echo "vnr_forced_v = $&vnr_forced"
set vnr_forced = $&vnr_forced
set worst = 1
set settle_worst = 0

* supply ramps; vectors do not outlive their plot, so values are carried in variables
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  let tend = 1.2*$ramp + 30e-6
  let tstart = tend - 5e-6
  set tend = $&tend
  set tstart = $&tstart
  tran 20n $tend 0 100n
  meas tran vnr_end avg v(xb.nr) from=$tstart to=$tend
  meas tran vdd_end avg v(vdda) from=$tstart to=$tend
  * time after the ramp from which the unity-feedback level stays within 0.1 mV of its end value
  meas tran level_end avg v(o1) from=$tstart to=$tend
  let level_error = abs(v(o1) - level_end)
  meas tran level_last when level_error=1e-4 cross=last
  let settle = level_last - $ramp
  let previous_settle = $settle_worst
  echo "ramp $ramp s: unity-feedback level $&level_end V, within 0.1 mV from $&settle s after the ramp"
  if settle > previous_settle
    set settle_worst = $&settle
  end
  let ratio = vnr_end/$vnr_forced
  let previous = $worst
  echo "ramp $ramp s: supply $&vdd_end V, ratio $&ratio"
  if abs(ratio - 1) > abs(previous - 1)
    set worst = $&ratio
  end
  if $ramp = 1e-6
    echo "ratio_fast = $&ratio"
  else
    echo "ratio_slow = $&ratio"
  end
end
echo "ibias_ratio = $worst"
let level_settle_us = 1e6*$settle_worst
echo "level_settle_us = $&level_settle_us"
.endc
.end
