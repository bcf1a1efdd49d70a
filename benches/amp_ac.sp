amp_ac: loop gain of both adders' amplifiers in every phase, connected and switched as in the column, loop broken at SUM by Tian's method
.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/adder.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

* ut: the amplifier under test, 1 for adder A's (output U), 2 for adder B's (output R)
.param ut=1 vtarget=0.85 vac=0 iac=0 servo_a=0 servo_b=0
.param a_i1=0 a_i3=0 a_z=0 a_p=0 a_o=0 a_fb=0 a_b=0 a_co=0 a_cz=0
.param b_i1=0 b_i3=0 b_z=0 b_p=0 b_o=0 b_fb=0 b_b=0 b_co=0 b_cz=0
.param c_az=1 c_pr=0 c_uu=0 c_rr=0
* the servo of the amplifier under test aims at the level under test, the other's at mid-scale
.param target_a={ut < 1.5 ? vtarget : 0.85}
.param target_b={ut > 1.5 ? vtarget : 0.85}

* one switch control and its complement, each through 1 kOhm of driver
.subckt ctl EN ENB on=0
VEN en_s 0 {on*vdd}
REN en_s EN 1k
VENB enb_s 0 {(1-on)*vdd}
RENB enb_s ENB 1k
.ends ctl

* supply, references decoupled as in the column rig, and the accumulator's output P
VDD VDDA 0 {vdd}
VREFP refp_s 0 1.25
RREFP refp_s VREFP 50
CREFP VREFP 0 5p
VVCM vcm_s 0 0.85
RVCM vcm_s VCM 50
CVCM VCM 0 5p
VREFN refn_s 0 0.45
RREFN refn_s VREFN 50
CREFN VREFN 0 5p
VP p_s 0 0.85
RP p_s P 1k

* bias, loaded by the accumulator's amplifier
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XLP VDDA 0 VBP VBCP VBCN LOP LOP col_amp
CLOP LOP 0 0.5p

* adder A, u = P + r - d1 Vr, as in the column
XADA VDDA 0 VREFP VCM VREFN P R SUMA U AI1 AI1B AI3 AI3B AZ_ AZB_ AP APB 0 VDDA AO AOB AFB AB ACO ACOB ACZ ACZB col_adder
XAMPA VDDA 0 VBP VBCP VBCN GA U col_amp
XCAI1 AI1 AI1B ctl on={a_i1}
XCAI3 AI3 AI3B ctl on={a_i3}
XCAZ AZ_ AZB_ ctl on={a_z}
XCAP AP APB ctl on={a_p}
XCAO AO AOB ctl on={a_o}
XCAFB AFB AFBX ctl on={a_fb}
XCAB AB ABX ctl on={a_b}
XCACO ACO ACOB ctl on={a_co}
XCACZ ACZ ACZB ctl on={a_cz}

* adder B, r = 2u - d2 Vr
XADB VDDA 0 VREFP VCM VREFN U U SUMB R BI1 BI1B BI3 BI3B BZ BZB BP BPB 0 VDDA BO BOB BFB BB BCO BCOB BCZ BCZB col_adder
XAMPB VDDA 0 VBP VBCP VBCN GB R col_amp
XCBI1 BI1 BI1B ctl on={b_i1}
XCBI3 BI3 BI3B ctl on={b_i3}
XCBZ BZ BZB ctl on={b_z}
XCBP BP BPB ctl on={b_p}
XCBO BO BOB ctl on={b_o}
XCBFB BFB BFBX ctl on={b_fb}
XCBB BB BBX ctl on={b_b}
XCBCO BCO BCOB ctl on={b_co}
XCBCZ BCZ BCZB ctl on={b_cz}
CWU U 0 15f $ the column's wire estimate on U
CWR R 0 15f $ the column's wire estimate on R

* both comparators with their preamplifiers, latches held in reset
XPREH VDDA 0 VBPC 0 XH YH col_preamp
XCMPH VDDA 0 VCM VREFP P R U XH YH CAZ CAZ CAZB CCT CCTB CPR CPRB 0 VDDA CUU CUUB CRR CRRB VDDA OUTH col_comp
XPREL VDDA 0 VBPC 0 XL YL col_preamp
XCMPL VDDA 0 VCM VREFN P R U XL YL CAZ CAZ CAZB CCT CCTB CPR CPRB 0 VDDA CUU CUUB CRR CRRB VDDA OUTL col_comp
XCCAZ CAZ CAZB ctl on={c_az}
XCCCT CCT CCTB ctl on={1 - c_az}
XCCPR CPR CPRB ctl on={c_pr}
XCCUU CUU CUUB ctl on={c_uu}
XCCRR CRR CRRB ctl on={c_rr}
COUTH OUTH 0 5f $ the line to the controller
COUTL OUTL 0 5f $ the line to the controller
* X floats while a comparator compares; a choke holds its DC level there, open above a few hertz
LXH XH xh_t 1e12
RXH xh_t xh_s {c_az > 0.5 ? 1e15 : 1}
VXH xh_s 0 0.6
LXL XL xl_t 1e12
RXL xl_t xl_s {c_az > 0.5 ? 1e15 : 1}
VXL xl_s 0 0.6

* loops broken between each summing node and its amplifier's gate; only the one under test is driven
VIA GA SUMA dc 0 ac {ut < 1.5 ? vac : 0}
IIA 0 GA dc 0 ac {ut < 1.5 ? iac : 0}
VIB GB SUMB dc 0 ac {ut > 1.5 ? vac : 0}
IIB 0 GB dc 0 ac {ut > 1.5 ? iac : 0}

* DC servos for the phases without a DC path to SUM
* Each 1e12 H choke is open above a few hertz. A servo is bounded to 0.35..0.75 V because an
* unbounded one lets the operating point settle on a false solution with the gate at -12 V.
LSA GA sva1 1e12
RSA sva1 sva2 {servo_a > 0.5 ? 1 : 1e15}
ESA sva2 0 vol='0.35 + 0.4/(1 + exp(-100*(V(U) - target_a)))'
LSB GB svb1 1e12
RSB svb1 svb2 {servo_b > 0.5 ? 1 : 1e15}
ESB svb2 0 vol='0.35 + 0.4/(1 + exp(-100*(V(R) - target_b)))'
.nodeset v(GA)=0.55 v(GB)=0.55

.control
set num_threads=1
option klu
* worst margin and gain of each adder and phase, index 4*(adder - 1) + phase - 1
let pmt = vector(8)*0 + 1000
let gnt = vector(8)*0 + 1000

* Gain at the swing of the column benches. Each pair of levels lies 30 mV beyond the settled
* extremes of P, u and r that the column bench printed at one locked corner: tt 0.417 and
* 1.291 V, ss_cold 0.427 and 1.270 V, ff_hot 0.405 and 1.316 V. The servo lands up to 15 mV
* from its target, so its target is moved once by the miss of a first operating point, which
* lands within a few millivolts; each run prints the output level that it reached. These runs
* are made on adder A in P2 (its phase 2) and P5 (its phase 4, with adder B's inputs open).
set swing_levels = ( 0.387 1.321 0.397 1.300 0.375 1.346 )
set sg0 = 1000
set sg1 = 1000
set sg2 = 1000
set sg3 = 1000
set sg4 = 1000
set sg5 = 1000

* The steps of a multiplying cycle as the controller sets them: adder A runs its phases 1 to 3
* in P1 to P3 and holds (phase 4) in P4 to P6; adder B runs phases 1 to 3 in P4 to P6 and holds
* in P1 to P3 and at the final decision (step 7). The comparators compare with P and R on their
* plates in P1, with u in P4 and with R at the final decision, and auto-zero otherwise.
foreach step 1 2 3 4 5 6 7
  alterparam a_i1=0
  alterparam a_i3=0
  alterparam a_p=0
  alterparam a_o=0
  alterparam a_fb=0
  alterparam a_b=0
  alterparam a_co=0
  alterparam a_cz=0
  alterparam b_i1=0
  alterparam b_i3=0
  alterparam b_p=0
  alterparam b_o=0
  alterparam b_fb=0
  alterparam b_b=0
  alterparam b_co=0
  alterparam b_cz=0
  alterparam c_az=1
  alterparam c_pr=0
  alterparam c_uu=0
  alterparam c_rr=0
  alterparam servo_a=0
  alterparam servo_b=0
  set pha = 4
  set phb = 4
  if $step = 1
    set pha = 1
    alterparam c_az=0
    alterparam c_pr=1
  end
  if $step = 2
    set pha = 2
  end
  if $step = 3
    set pha = 3
  end
  if $step = 4
    set phb = 1
    alterparam c_az=0
    alterparam c_uu=1
  end
  if $step = 5
    set phb = 2
  end
  if $step = 6
    set phb = 3
  end
  if $step = 7
    alterparam c_az=0
    alterparam c_rr=1
  end
  if $pha = 1
    alterparam a_i1=1
    alterparam a_fb=1
    alterparam a_b=1
    alterparam a_cz=1
  end
  if $pha = 2
    alterparam a_p=1
    alterparam a_b=1
    alterparam a_co=1
    alterparam servo_a=1
  end
  if $pha = 3
    alterparam a_i3=1
    alterparam a_fb=1
    alterparam a_cz=1
  end
  if $pha = 4
    alterparam a_o=1
    alterparam a_b=1
    alterparam a_cz=1
    alterparam servo_a=1
  end
  if $phb = 1
    alterparam b_i1=1
    alterparam b_fb=1
    alterparam b_b=1
    alterparam b_cz=1
  end
  if $phb = 2
    alterparam b_p=1
    alterparam b_b=1
    alterparam b_co=1
    alterparam servo_b=1
  end
  if $phb = 3
    alterparam b_i3=1
    alterparam b_fb=1
    alterparam b_cz=1
  end
  if $phb = 4
    alterparam b_o=1
    alterparam b_b=1
    alterparam b_cz=1
    alterparam servo_b=1
  end

  foreach ut 1 2
    alterparam ut=$ut
    if $ut = 1
      set ph = $pha
      set an = a
      set vi = via
      set sumn = suma
      set gn = ga
      set outn = u
    else
      set ph = $phb
      set an = b
      set vi = vib
      set sumn = sumb
      set gn = gb
      set outn = r
    end
    * Outputs that must swing are measured at three levels: in phase 2, and in phase 4 at the
    * step where the next stage is off the output (P5 for adder A, P2 for adder B); elsewhere
    * in phase 4, where the margin is large, at mid-scale.
    set levels = ( 0 )
    if $ph = 2
      set levels = ( 0.41 0.85 1.29 )
    end
    if $ph = 4
      set levels = ( 0.85 )
      if ( $ut = 1 and $step = 5 ) or ( $ut = 2 and $step = 2 )
        set levels = ( 0.41 0.85 1.29 )
      end
    end

    foreach level $levels
      alterparam vtarget=$level

      * voltage injection
      alterparam vac=1
      alterparam iac=0
      reset
      op
      let vout_op = v($outn)
      set vop = $&vout_op
      ac dec 20 100 1g
      set vplot = $curplot
      let again = db(v($outn)/v($gn))
      let tv = -v($sumn)/v($gn)

      * current injection
      alterparam vac=0
      alterparam iac=1
      reset
      ac dec 20 100 1g
      let ti = i($vi)/(1 - i($vi))
      let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
      let tdb = db(tloop)
      let tph = 180*cph(tloop)/pi
      * a measure that finds no crossing leaves these, so a missing crossing reads as no margin
      let fcross = 0
      let phcross = -180
      meas ac fcross when tdb=0 fall=1
      meas ac phcross find tph when tdb=0 fall=1
      let pm = 180 + phcross
      let gain = {$vplot}.again[0]
      echo "adder $an, phase $ph, step P$step, output $vop V: gain $&gain dB, crossover $&fcross Hz, margin $&pm deg"
      let k = 4*($ut - 1) + $ph - 1
      if pm < const.pmt[k]
        let const.pmt[k] = pm
      end
      if gain < const.gnt[k]
        let const.gnt[k] = gain
      end
      destroy $vplot
    end

    if $ut = 1 and ( $step = 2 or $step = 5 )
      * the index is a control variable, because reset and each analysis start a new plot
      set k = 0
      foreach level $swing_levels
        alterparam vtarget=$level
        alterparam vac=1
        alterparam iac=0
        reset
        op
        let retarget = 2*$level - v(u)
        set retarget = "$&retarget"
        destroy $curplot
        alterparam vtarget=$retarget
        reset
        op
        let vout_op = v(u)
        set vop = $&vout_op
        ac dec 20 100 1g
        set vplot = $curplot
        let gain = db(v(u)/v(ga))[0]
        echo "adder a, phase $pha, step P$step, swing level, output $vop V: gain $&gain dB"
        if $k = 0 & gain < $sg0
          set sg0 = "$&gain"
        end
        if $k = 1 & gain < $sg1
          set sg1 = "$&gain"
        end
        if $k = 2 & gain < $sg2
          set sg2 = "$&gain"
        end
        if $k = 3 & gain < $sg3
          set sg3 = "$&gain"
        end
        if $k = 4 & gain < $sg4
          set sg4 = "$&gain"
        end
        if $k = 5 & gain < $sg5
          set sg5 = "$&gain"
        end
        destroy $vplot
        let knext = $k + 1
        set k = "$&knext"
      end
    end
  end
end

setplot const
let k = 0
foreach an a b
  foreach ph 1 2 3 4
    let gph = gnt[k]
    let pph = pmt[k]
    echo "gain_{$an}_ph{$ph}_db = $&gph"
    echo "pm_{$an}_ph{$ph}_deg = $&pph"
    let k = k + 1
  end
end
let gain_worst = vecmin(gnt)
let pm_worst = vecmin(pmt)
echo "dc_gain_db = $&gain_worst"
* the least gain of the two levels of each corner
let swing_tt = $sg0
if $sg1 < swing_tt
  let swing_tt = $sg1
end
let swing_ss = $sg2
if $sg3 < swing_ss
  let swing_ss = $sg3
end
let swing_ff = $sg4
if $sg5 < swing_ff
  let swing_ff = $sg5
end
echo "swing_gain_tt_db = $&swing_tt"
echo "swing_gain_ss_cold_db = $&swing_ss"
echo "swing_gain_ff_hot_db = $&swing_ff"
echo "phase_margin_deg = $&pm_worst"
.endc
.end
