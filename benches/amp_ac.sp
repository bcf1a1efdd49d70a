amp_ac: adder amplifier loop gain in each adder phase, loop broken at SUM by Tian's method
.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/adder.sp

.param on_i1=0 on_i3=0 on_z=0 on_p=0 on_n=0 on_o=0 on_fb=0 on_b=0 on_co=0 on_cz=0
.param servo=0 vtarget=0.85 vac=0 iac=0

* supply, references and inputs
VDD VDDA 0 {vdd}
VREFP refp_s 0 1.25
RREFP refp_s VREFP 1k
VVCM vcm_s 0 0.85
RVCM vcm_s VCM 1k
VREFN refn_s 0 0.45
RREFN refn_s VREFN 1k
VIN1 in1_s 0 0.85
RIN1 in1_s IN1 1k
VIN3 in3_s 0 0.85
RIN3 in3_s IN3 1k

* bias, loaded by the other two amplifiers
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XL1 VDDA 0 VBP VBCP VBCN LO1 LO1 col_amp
XL2 VDDA 0 VBP VBCP VBCN LO2 LO2 col_amp
CLO1 LO1 0 0.5p
CLO2 LO2 0 0.5p

* adder with static control levels
XAD VDDA 0 VREFP VCM VREFN IN1 IN3 SUM OUT I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB col_adder
VCI1 ctl_i1 0 {on_i1*vdd}
RCI1 ctl_i1 I1 1k
VCI1B ctl_i1b 0 {(1-on_i1)*vdd}
RCI1B ctl_i1b I1B 1k
VCI3 ctl_i3 0 {on_i3*vdd}
RCI3 ctl_i3 I3 1k
VCI3B ctl_i3b 0 {(1-on_i3)*vdd}
RCI3B ctl_i3b I3B 1k
VCZ ctl_z 0 {on_z*vdd}
RCZ ctl_z Z 1k
VCZB ctl_zb 0 {(1-on_z)*vdd}
RCZB ctl_zb ZB 1k
VCP ctl_p 0 {on_p*vdd}
RCP ctl_p P 1k
VCPB ctl_pb 0 {(1-on_p)*vdd}
RCPB ctl_pb PB 1k
VCN ctl_n 0 {on_n*vdd}
RCN ctl_n N 1k
VCNB ctl_nb 0 {(1-on_n)*vdd}
RCNB ctl_nb NB 1k
VCO ctl_o 0 {on_o*vdd}
RCO ctl_o O 1k
VCOB ctl_ob 0 {(1-on_o)*vdd}
RCOB ctl_ob OB 1k
VCFB ctl_fb 0 {on_fb*vdd}
RCFB ctl_fb FB 1k
VCB ctl_b 0 {on_b*vdd}
RCB ctl_b B 1k
VCCO ctl_co 0 {on_co*vdd}
RCCO ctl_co CO 1k
VCCOB ctl_cob 0 {(1-on_co)*vdd}
RCCOB ctl_cob COB 1k
VCCZ ctl_cz 0 {on_cz*vdd}
RCCZ ctl_cz CZ 1k
VCCZB ctl_czb 0 {(1-on_cz)*vdd}
RCCZB ctl_czb CZB 1k

* next stage: the other adder's C1 through its input gate, four comparator inputs, wiring
XNSN OUT VDDA NSA 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSP OUT 0 NSA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC1 NSA NSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
VNSS NSS 0 0.55
XCA1 OUT NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA2 OUT NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA3 OUT NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA4 OUT NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
VNCX NCX 0 0.9
Cw_next OUT 0 10f $ estimated wire load to the next stage

* amplifier, loop broken between SUM and its gate G
XA VDDA 0 VBP VBCP VBCN G OUT col_amp
Vi G SUM dc 0 ac {vac}
Ii 0 G dc 0 ac {iac}

* DC servo for the phases without a DC path to SUM
* The 1e12 H choke is open above a few hertz. The servo is bounded to 0.35..0.75 V because an
* unbounded one lets the operating point settle on a false solution with the gate at -12 V.
Ls G sv1 1e12
Rs sv1 sv2 {servo > 0.5 ? 1 : 1e15}
Es sv2 0 vol='0.35 + 0.4/(1 + exp(-100*(V(OUT) - vtarget)))'
.nodeset v(G)=0.55

.control
set num_threads=1
option klu
let gain_worst = 1000
let pm_worst = 1000

* Gain at the swing of the column benches. Each pair of levels lies 30 mV beyond the settled
* extremes of P, u and r that the column bench printed at one locked corner: tt 0.417 and
* 1.291 V, ss_cold 0.427 and 1.270 V, ff_hot 0.405 and 1.316 V. The servo lands up to 15 mV
* from its target, so its target is moved once by the miss of a first operating point, which
* lands within a few millivolts; each run prints the output level that it reached.
set swing_levels = ( 0.387 1.321 0.397 1.300 0.375 1.346 )
set sg0 = 1000
set sg1 = 1000
set sg2 = 1000
set sg3 = 1000
set sg4 = 1000
set sg5 = 1000

foreach ph 1 2 3 4
  alterparam on_i1=0
  alterparam on_i3=0
  alterparam on_p=0
  alterparam on_o=0
  alterparam on_fb=0
  alterparam on_b=0
  alterparam on_co=0
  alterparam on_cz=0
  alterparam servo=0
  set levels = ( 0 )
  if $ph = 1
    alterparam on_i1=1
    alterparam on_fb=1
    alterparam on_b=1
    alterparam on_cz=1
  end
  if $ph = 2
    alterparam on_p=1
    alterparam on_b=1
    alterparam on_co=1
    alterparam servo=1
    set levels = ( 0.41 0.85 1.29 )
  end
  if $ph = 3
    alterparam on_i3=1
    alterparam on_fb=1
    alterparam on_cz=1
  end
  if $ph = 4
    alterparam on_o=1
    alterparam on_b=1
    alterparam on_cz=1
    alterparam servo=1
    set levels = ( 0.41 0.85 1.29 )
  end
  let gain_phase = 1000
  let pm_phase = 1000

  foreach level $levels
    alterparam vtarget=$level

    * voltage injection
    alterparam vac=1
    alterparam iac=0
    reset
    op
    let vout_op = v(out)
    set vop = $&vout_op
    ac dec 20 100 1g
    set vplot = $curplot
    let again = db(v(out)/v(g))
    let tv = -v(sum)/v(g)

    * current injection
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 20 100 1g
    let ti = i(Vi)/(1 - i(Vi))
    let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180*cph(tloop)/pi
    meas ac fcross when tdb=0 fall=1
    meas ac phcross find tph when tdb=0 fall=1
    let pm = 180 + phcross
    let gain = {$vplot}.again[0]
    echo "phase $ph, output $vop V: gain $&gain dB, crossover $&fcross Hz, margin $&pm deg"
    if gain < gain_phase
      let gain_phase = gain
    end
    if pm < pm_phase
      let pm_phase = pm
    end
    destroy $vplot
  end

  if $ph = 2 or $ph = 4
    * the index is a control variable, because reset and each analysis start a new plot
    set k = 0
    foreach level $swing_levels
      alterparam vtarget=$level
      alterparam vac=1
      alterparam iac=0
      reset
      op
      let retarget = 2*$level - v(out)
      set retarget = "$&retarget"
      destroy $curplot
      alterparam vtarget=$retarget
      reset
      op
      let vout_op = v(out)
      set vop = $&vout_op
      ac dec 20 100 1g
      set vplot = $curplot
      let gain = db(v(out)/v(g))[0]
      echo "phase $ph, swing level, output $vop V: gain $&gain dB"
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

  echo "gain_ph{$ph}_db = $&gain_phase"
  echo "pm_ph{$ph}_deg = $&pm_phase"
  if gain_phase < gain_worst
    let gain_worst = gain_phase
  end
  if pm_phase < pm_worst
    let pm_worst = pm_phase
  end
end

echo "dc_gain_db = $&gain_worst"
* the least gain of the two levels of each corner, kept in control variables, which outlive
* the plots that each analysis makes and destroys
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
