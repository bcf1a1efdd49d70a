Comparator preamplifiers: auto-zero loop gain, broken at X
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

.param vrefp=1.25 vcm=0.85 vrefn=0.45

VDD VDDA 0 {vdd}

* bias, with the gate load of the three amplifier sources
XBIAS VDDA 0 VBP VBCP VBCN VBN col_bias
CBP VBP 0 10p

* references and inputs through 1 kOhm
VRP RPS 0 {vrefp}
RRP RPS REFP 1k
CRP REFP 0 200f
VRC RCS 0 {vcm}
RRC RCS VCM 1k
CRC VCM 0 200f
VRN RNS 0 {vrefn}
RRN RNS REFN 1k
CRN REFN 0 200f
VIN INS 0 {vcm}
RIN INS IN 1k
CIN IN 0 200f

* auto-zero levels on the switch gates, latch held in reset
VON ON 0 {vdd}
VOFF OFF 0 0

* loop break at X
* the inductor carries the operating point and the capacitor the test signal, so the preamplifier gate is driven
* by the source and its few fF are missing from the returned side
VAC AC 0 dc 0 ac 1
LBU XCU XPU 1T
CBU AC XPU 1T
LBL XCL XPL 1T
CBL AC XPL 1T

* upper comparator, VT = VREFP
XPAU VDDA 0 VBP OFF XPU YU col_preamp
XCU VDDA 0 VCM REFP IN IN IN XCU YU ON ON OFF OFF ON OFF ON OFF ON OFF ON OFF ON ON OUTU col_comp

* lower comparator, VT = VREFN
XPAL VDDA 0 VBP OFF XPL YL col_preamp
XCL VDDA 0 VCM REFN IN IN IN XCL YL ON ON OFF OFF ON OFF ON OFF ON OFF ON OFF ON ON OUTL col_comp

COU OUTU 0 10f
COL OUTL 0 10f

.control
set num_threads=1

* the loop must sit at its auto-zero point before the AC run means anything
op
let xu = v(xpu)
let xl = v(xpl)
let du = abs(v(yu) - v(xpu))
let dl = abs(v(yl) - v(xpl))
if xu < 0.1 or xu > 1.2 or xl < 0.1 or xl > 1.2 or du > 0.01 or dl > 0.01
  echo "error: auto-zero operating point not reached"
  quit 1
end
set xop = "$&xu"

ac dec 40 1k 10g
let tu = -v(xcu) / v(xpu)
let tl = -v(xcl) / v(xpl)
let magu = db(tu)
let magl = db(tl)
let phu = 180 / pi * cph(tu)
let phl = 180 / pi * cph(tl)
meas ac gain_u find magu at=1k
meas ac gain_l find magl at=1k
let fu = 0
let fl = 0
meas ac fu when magu=0 fall=1
meas ac fl when magl=0 fall=1
if fu eq 0 or fl eq 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
meas ac pu find phu at=fu
meas ac pl find phl at=fl
let margin_u = 180 + pu
let margin_l = 180 + pl
let phase_margin_deg = margin_u
if margin_l < margin_u
  let phase_margin_deg = margin_l
end
let loop_gain_db = gain_u
if gain_l < gain_u
  let loop_gain_db = gain_l
end
let ugf_mhz = fu / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "x_op_v = $xop"
.endc
.end
