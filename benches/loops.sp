loops: accumulator and comparator preamplifier loops, broken at the summing node
.include ../circuits/accumulator.sp
.include ../circuits/amplifier.sp
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

.param inject_v=1 inject_i=0

* one accumulator with its amplifier, loop broken between SUM (return) and IN (amplifier)
* Tian's double injection: a series source for the voltage run, a shunt source for the current run.
.subckt accum_loop VDDA VCM COLR COLS REF R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B load=50f servo=0 level=0.85 tie_near=0 tie_cs=0
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XACC VDDA 0 VCM COLR COLS RET OUT R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B col_accum
XAMP VDDA 0 VBP VBCP VBCN IN OUT col_amp
VINJ RET IN DC 0 AC {inject_v}
IINJ 0 IN DC 0 AC {inject_i}
* DC servo where the summing node has no DC path, open above about 1 Hz
* The input follows the output at unit slope around REF, the input level of an amplifier in unity
* feedback, so the output lands within a fraction of a millivolt of the level under test. The tanh
* bounds the input to REF +/- 0.2 V, because an unbounded servo found a false point with the
* summing node near -1 V and the feedback switch conducting. A sigmoid of slope 100 V/V stalled
* Newton once the amplifier was extracted.
LSERVO IN SERVO 1e15
RSERVO SERVO SERVODRIVE {servo > 0.5 ? 1 : 1e15}
ESERVO SERVODRIVE 0 vol='V(REF) + 0.2*tanh(5*(V(OUT) - level))'
* next stage: adder A's C1 and two comparator inputs while P is held, wiring otherwise
CLOAD OUT 0 {load}

* DC ties of the plates that float in phi1 (Cf near plates) and in hold (both plates of Cs)
* Without them the operating point comes only from ngspice's transient fallback, in which the
* servo choke never conducts and the output misses its level. Each tie is open above a
* few hertz and reaches an inner net of the accumulator by its hierarchical name.
LNEAR xacc.near NEARTIE 1e12
RNEAR NEARTIE VCM {tie_near > 0.5 ? 1 : 1e15}
LPLATE xacc.a PLATETIE 1e12
RPLATE PLATETIE VCM {tie_cs > 0.5 ? 1 : 1e15}
LTOP xacc.top TOPTIE 1e12
RTOP TOPTIE VCM {tie_cs > 0.5 ? 1 : 1e15}
* An amplifier in unity feedback needed gmin stepping unless its input drain x was set as well.
.nodeset v(in)=0.5 v(out)={servo > 0.5 ? level : 0.5} v(xamp.x)=0.1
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
* the latch tail and the preamplifier source are held only by devices that are off or nearly so
.nodeset v(in)=0.6 v(y)=0.6 v(xpre.s)=1.0 v(xcmp.tail)=0.75 v(xcmp.yr)=0.6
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

* servo reference, the input level of an amplifier in unity feedback
XREFBIAS VDDA 0 REFVBP REFVBCP REFVBCN REFVBN REFVBPC col_bias
XREFAMP VDDA 0 REFVBP REFVBCP REFVBCN REF REF col_amp
.nodeset v(ref)=0.5 v(xrefamp.x)=0.1

* comparator preamplifiers in auto-zero, upper and lower
XCU VDDA VCM REFP IN HI 0 comp_loop
XCL VDDA VCM REFN IN HI 0 comp_loop

* phi1: unity feedback, Cf near plates tied to VCM for DC only, far plates on VCM, Cs on COLR
XL10 VDDA VCM COLR COLS REF HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 0 HI 0 HI 0 HI accum_loop load=50f tie_near=1
XL11 VDDA VCM COLR COLS REF HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 0 HI 0 HI accum_loop load=50f tie_near=1
XL12 VDDA VCM COLR COLS REF HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 HI 0 0 HI accum_loop load=50f tie_near=1
XL13 VDDA VCM COLR COLS REF HI 0 0 HI 0 HI HI 0 HI 0 HI HI 0 HI 0 HI 0 HI 0 accum_loop load=50f tie_near=1
* phi2: Cf in feedback, Cs on COLS
* At H = 8 (XL23x) the whole of Cf charges through XMFON, XMFOP and the far-plate select gates.
XL200 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=0.41
XL201 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=0.85
XL202 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=50f servo=1 level=1.29
XL210 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=0.41
XL211 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=0.85
XL212 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=50f servo=1 level=1.29
XL220 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=0.41
XL221 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=0.85
XL222 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=50f servo=1 level=1.29
XL230 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=0.41
XL231 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=0.85
XL232 VDDA VCM COLR COLS REF 0 HI HI 0 0 HI 0 HI HI HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=50f servo=1 level=1.29
* hold: Cf in feedback, Cs plates tied to VCM for DC only, P loaded by adder A and both comparators
XL300 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=0.41 tie_cs=1
XL301 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=0.85 tie_cs=1
XL302 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI 0 HI 0 HI 0 HI accum_loop load=350f servo=1 level=1.29 tie_cs=1
XL310 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=0.41 tie_cs=1
XL311 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=0.85 tie_cs=1
XL312 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 0 HI 0 HI accum_loop load=350f servo=1 level=1.29 tie_cs=1
XL320 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=0.41 tie_cs=1
XL321 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=0.85 tie_cs=1
XL322 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 0 HI accum_loop load=350f servo=1 level=1.29 tie_cs=1
XL330 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=0.41 tie_cs=1
XL331 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=0.85 tie_cs=1
XL332 VDDA VCM COLR COLS REF 0 HI 0 HI 0 HI 0 HI 0 HI 0 0 HI HI 0 HI 0 HI 0 accum_loop load=350f servo=1 level=1.29 tie_cs=1

.control
set num_threads=1
* Sparse 1.3 fails on the 1e12 H chokes and falls back to a transient operating point.
option klu

* servoed outputs at their levels
* A servo that can't reach its level leaves the loop at another output, so a miss fails the row.
op
let missed = 0
foreach ph 2 3
  foreach h 0 1 2 3
    let n = 0
    foreach level 0.41 0.85 1.29
      set loop = xl{$ph}{$h}$&n
      let out = v({$loop}.out)
      echo "output_$loop = $&out"
      if abs(out - $level) > 0.005
        echo "$loop misses its $level V level"
        let missed = missed + 1
      end
      let n = n + 1
    end
  end
end
set missed = $&missed

ac dec 40 10 10G
* current injection by alter, because a reset sent the second operating point to the transient fallback
foreach loop xcu xcl xl10 xl11 xl12 xl13 xl200 xl201 xl202 xl210 xl211 xl212 xl220 xl221 xl222 xl230 xl231 xl232 xl300 xl301 xl302 xl310 xl311 xl312 xl320 xl321 xl322 xl330 xl331 xl332
  alter @v.{$loop}.vinj[acmag] = 0
  alter @i.{$loop}.iinj[acmag] = 1
end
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
    * a measure that finds no crossing keeps its old value, so start from a zero margin
    let lag = -180
    meas ac crossing when gain=0 fall=1
    meas ac lag find phase when gain=0 fall=1
    let margin = 180 + lag
    if margin > 180
      let margin = margin - 360
    end
  else
    let margin = 180
  end
  echo "margin_$loop = $&margin"
  let margin_{$loop} = margin
  echo "loopgain_$loop = $&dcgain"
  if margin < worst
    let worst = margin
  end
end
let phi2_h8 = margin_xl230
foreach loop xl231 xl232
  let candidate = margin_{$loop}
  if candidate < phi2_h8
    let phi2_h8 = candidate
  end
end
echo "phase_margin_phi2_h8_deg = $&phi2_h8"
if $missed > 0
  let worst = 0
end
echo "phase_margin_deg = $&worst"
.endc
.end
