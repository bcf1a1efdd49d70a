comp_trip: trip points of the upper and lower comparators against VCM +/- Vr/4
.include ../circuits/driver.sp
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

.param period=192n
.param vrefp=1.25 vcm=0.85 vrefn=0.45
.param pre_u=-0.3 pre_l=0.3
.param vu=0.1 vl=-0.1

* supplies, one ammeter per comparator
VDD VDDA 0 {vdd}
VIU VDDA VDDU 0
VIL VDDA VDDL 0

* bias, with the gate load of the three amplifier sources
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
CBP VBP 0 10p

* references through 1 kOhm
VRP RPS 0 {vrefp}
RRP RPS REFP 1k
CRP REFP 0 200f
VRC RCS 0 {vcm}
RRC RCS VCM 1k
CRC VCM 0 200f
VRN RNS 0 {vrefn}
RRN RNS REFN 1k
CRN REFN 0 200f

* inputs start far from the trip point and move to the level under test during the second auto-zero
* P and R are split by 100 mV so that their average is what gets compared
VPU PUS 0 PWL(0 {vcm+pre_u+0.05} {4*period+20n} {vcm+pre_u+0.05} {4*period+21n} {vcm+vu+0.05})
RPU PUS PU 1k
CPU PU 0 200f
VRU RUS 0 PWL(0 {vcm+pre_u-0.05} {4*period+20n} {vcm+pre_u-0.05} {4*period+21n} {vcm+vu-0.05})
RRU RUS RU 1k
CRU RU 0 200f
VPL PLS 0 PWL(0 {vcm+pre_l+0.05} {4*period+20n} {vcm+pre_l+0.05} {4*period+21n} {vcm+vl+0.05})
RPL PLS PL 1k
CPL PL 0 200f
VRL RLS 0 PWL(0 {vcm+pre_l-0.05} {4*period+20n} {vcm+pre_l-0.05} {4*period+21n} {vcm+vl-0.05})
RRL RLS RL 1k
CRL RL 0 200f
VUS US 0 {vcm}
RUS US UIN 1k
CUS UIN 0 200f

* controller outputs, 1 ns edges through 1 kOhm
* auto-zero, compare at 3T, auto-zero at 4T and 5T, compare at 6T
* the latch strobe runs from falling clock edge to falling clock edge, as the controller drives it
VEN ENS 0 PWL(0 0 1n 0 2n {vdd})
VAZ AZS 0 PWL(0 0 1n 0 2n {vdd} {3*period} {vdd} {3*period+1n} 0 {4*period} 0 {4*period+1n} {vdd} {6*period} {vdd} {6*period+1n} 0)
VCT CTS 0 PWL(0 0 {3*period} 0 {3*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0 {6*period} 0 {6*period+1n} {vdd})
VPR PRS 0 PWL(0 0 {3*period} 0 {3*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0 {6*period} 0 {6*period+1n} {vdd})
VLAT LATS 0 PWL(0 0 {3.5*period} 0 {3.5*period+1n} {vdd} {4.5*period} {vdd} {4.5*period+1n} 0 {6.5*period} 0 {6.5*period+1n} {vdd})
VOFF OFFS 0 0
REN ENS CEN 1k
RAZ AZS CAZ 1k
RCT CTS CCT 1k
RPR PRS CPR 1k
RLAT LATS CLAT 1k
ROFF OFFS COFF 1k

* drivers, one per control as in the column
XDEN VDDA 0 CEN EN ENB col_drv_tg
XDAZR VDDA 0 CAZ AZR col_drv_sum
XDAZ VDDA 0 CAZ AZ AZB col_drv_tg
XDCT VDDA 0 CCT CT CTB col_drv_tg
XDPR VDDA 0 CPR PR PRB col_drv_tg
XDZR VDDA 0 COFF ZR ZRB col_drv_tg
XDUU VDDA 0 COFF UU UUB col_drv_tg
XDRR VDDA 0 COFF RR RRB col_drv_tg
XDLAT VDDA 0 CLAT LAT LATB col_drv_tg

* upper comparator, VT = VREFP
XPAU VDDU 0 VBPC ENB XU YU col_preamp
XCU VDDU 0 VCM REFP PU RU UIN XU YU AZR AZ AZB CT CTB PR PRB ZR ZRB UU UUB RR RRB LATB OUTU col_comp

* lower comparator, VT = VREFN
XPAL VDDL 0 VBPC ENB XL YL col_preamp
XCL VDDL 0 VCM REFN PL RL UIN XL YL AZR AZ AZB CT CTB PR PRB ZR ZRB UU UUB RR RRB LATB OUTL col_comp

* controller input and wiring
COU OUTU 0 10f
COL OUTL 0 10f

* the latch regenerates in well under 1 ns; a tight truncation limit keeps the solver from stepping over it
.option trtol=1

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

let trip_high_mv = $tu * 1000
let trip_low_mv = $tl * 1000
let error_high = abs(trip_high_mv - 100)
let error_low = abs(trip_low_mv + 100)
let trip_error_mv = error_high
if error_low > error_high
  let trip_error_mv = error_low
end
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_error_mv = $&trip_error_mv"
.endc
.end
