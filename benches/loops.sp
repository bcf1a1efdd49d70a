loops: accumulator and comparator preamplifier loops, broken at the summing node
.include ../circuits/accumulator.sp
.include ../circuits/amplifier.sp
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

.param inject_v=1 inject_i=0

* one accumulator with its amplifier, loop broken between SUM (return) and IN (amplifier)
* Tian's double injection: a series source for the voltage run, a shunt source for the current run.
.subckt accum_loop VDDA VCM COLR COLS R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B load=50f servo=0 level=0.85
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XACC VDDA 0 VCM COLR COLS RET OUT R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B col_accum
XAMP VDDA 0 VBP VBCP VBCN IN OUT col_amp
VINJ RET IN DC 0 AC {inject_v}
IINJ 0 IN DC 0 AC {inject_i}
* DC servo where the summing node has no DC path, open above a few hertz
* It holds the output at the level under test and is bounded, so it can't find a false operating point.
LSERVO IN SERVO 1e12
RSERVO SERVO SERVODRIVE {servo > 0.5 ? 1 : 1e15}
ESERVO SERVODRIVE 0 vol='0.35 + 0.4/(1 + exp(-100*(V(OUT) - level)))'
* next stage: adder A's C1 and two comparator inputs while P is held, wiring otherwise
CLOAD OUT 0 {load}
.ends accum_loop

* one comparator preamplifier in auto-zero, loop broken between X (return) and the preamplifier input
.subckt comp_loop VDDA VCM VT SIG ON OFF
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
CBP VBP 0 10p
XPRE VDDA 0 VBPC OFF IN Y col_preamp
XCMP VDDA 0 VCM VT SIG SIG SIG RET Y ON ON OFF OFF ON OFF ON OFF ON OFF ON OFF ON ON OUT col_comp
VINJ RET IN DC 0 AC {inject_v}
IINJ 0 IN DC 0 AC {inject_i}
COUT OUT 0 10f
.ends comp_loop

VDD VDDA 0 {vdd}
VCM0 VCM 0 0.85
VCOLR0 COLRS 0 1.25
RCOLR COLRS COLR 1k
VCOLS0 COLSS 0 0.45
RCOLS COLSS COLS 1k
VHI HI 0 {vdd}
VREFP0 REFPS 0 1.25
RREFP REFPS REFP 1k
CREFP REFP 0 200f
VREFN0 REFNS 0 0.45
RREFN REFNS REFN 1k
CREFN REFN 0 200f
VIN0 INS 0 0.85
RIN INS IN 1k
CIN IN 0 200f

* comparator preamplifiers in auto-zero, upper and lower
XCU VDDA VCM REFP IN HI 0 comp_loop
XCL VDDA VCM REFN IN HI 0 comp_loop

* phi1: unity feedback, Cf near plates floating, far plates on VCM, Cs on COLR
XL10 VDDA VCM COLR COLS HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 0 HI 0 HI 0 HI accum_loop load=50f
XL11 VDDA VCM COLR COLS HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 0 HI 0 HI accum_loop load=50f
XL12 VDDA VCM COLR COLS HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 HI 0 0 HI accum_loop load=50f
XL13 VDDA VCM COLR COLS HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 HI 0 HI 0 accum_loop load=50f
* phi2: Cf in feedback, Cs on COLS
XL200 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=0.45
XL201 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=0.85
XL202 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=1.25
XL210 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=0.45
XL211 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=0.85
XL212 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=1.25
XL220 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=0.45
XL221 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=0.85
XL222 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=1.25
XL230 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=0.45
XL231 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=0.85
XL232 VDDA VCM COLR COLS 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=1.25
* hold: Cf in feedback, Cs floating, P loaded by adder A and both comparators
XL300 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=0.45
XL301 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=0.85
XL302 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=1.25
XL310 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=0.45
XL311 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=0.85
XL312 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=1.25
XL320 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=0.45
XL321 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=0.85
XL322 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=1.25
XL330 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=0.45
XL331 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=0.85
XL332 VDDA VCM COLR COLS 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=1.25

.control
set num_threads=1
option sparse
ac dec 40 10 10G
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 10 10G
let worst = 180
foreach loop xcu xcl xl10 xl11 xl12 xl13 xl200 xl201 xl202 xl210 xl211 xl212 xl220 xl221 xl222 xl230 xl231 xl232 xl300 xl301 xl302 xl310 xl311 xl312 xl320 xl321 xl322 xl330 xl331 xl332
  setplot ac2
  let tv = -ac1.v({$loop}.ret)/ac1.v({$loop}.in)
  let ti = -i(v.{$loop}.vinj)/(i(v.{$loop}.vinj) + 1)
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  let dcgain = gain[0]
  if dcgain > 0
    meas ac crossing when gain=0 fall=1
    meas ac lag find phase when gain=0 fall=1
    let margin = 180 + lag
  else
    let margin = 180
  end
  echo "margin_$loop = $&margin"
  echo "loopgain_$loop = $&dcgain"
  if margin < worst
    let worst = margin
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end
