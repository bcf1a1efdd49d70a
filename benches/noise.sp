noise: input-referred noise at the residue, an estimate from .noise of each switched-capacitor configuration
.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/accumulator.sp
.include ../circuits/adder.sp

* ngspice has no periodic noise analysis, so every switched-capacitor configuration
* is held static here and its .noise is integrated from 10 kHz to 10 GHz. The
* integral is taken as the charge noise frozen when the configuration's switches
* open. Below about 10 kHz the unity-feedback samples cancel the amplifiers' 1/f
* noise, which is why the integral starts there.

* nominal capacitors: Cs/Cf at H = 1 and H = 4, C2/C1, Cs and C1
.param gain1=0.5 gain4=0.125 ratio=2 csample=100f cone=200f
.param shift=0.3 cpar=60f

* supply, references and column lines
VDD VDDA 0 {vdd}
VREFP refp_s 0 1.25
RREFP refp_s VREFP 1k
VVCM vcm_s 0 dc 0.85 ac 1
RVCM vcm_s VCM 1k
VREFN refn_s 0 0.45
RREFN refn_s VREFN 1k
VCOLR colr_s 0 0.85
RCOLR colr_s COLR 1k
VCOLS cols_s 0 0.85
RCOLS cols_s COLS 1k

* bias loaded by two more amplifiers, for the input capacitance run
.subckt bias_set VDDA VBP VBCP VBCN
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XL1 VDDA 0 VBP VBCP VBCN LO1 LO1 col_amp
XL2 VDDA 0 VBP VBCP VBCN LO2 LO2 col_amp
CLO1 LO1 0 0.5p
CLO2 LO2 0 0.5p
.nodeset v(lo1)=0.5 v(lo2)=0.5 v(xl1.x)=0.1 v(xl2.x)=0.1
.ends bias_set

* next stage: an adder's C1 through its input gate and the Ca or Cb of both comparators
* Its switches are closed while it samples (on=1). Otherwise its plates get a DC tie
* through a choke, because a floating node sent the operating point into gmin stepping.
.subckt next_stage VDDA IN on=0
VLN LN 0 {on*vdd}
VLP LP 0 {(1 - on)*vdd}
XSN IN LN NA 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP IN LP NA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 NA NS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
VNS NS 0 0.5
XCN IN LN NB 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP IN LP NB VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA1 NB NX sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2 NB NX sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA3 NB NX sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA4 NB NX sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
VNX NX 0 0.4
LTA NA TA 1e12
RTA TA NREST {on > 0.5 ? 1e15 : 1}
LTB NB TB 1e12
RTB TB NREST {on > 0.5 ? 1e15 : 1}
VREST NREST 0 0.85
Cw_next IN 0 15f $ estimated wire load between blocks
.ends next_stage

* DC path for configurations with no DC feedback: the summing node follows OUT less
* shift, and shift is set below so that OUT sits at VCM. The 1e12 H choke is open
* above a few hertz, so this sets the operating point and nothing else. The 10 MOhm
* limits the path to leakage currents, because with a stiff path ss_cold found a second
* solution with the summing node below ground and FB conducting.
.subckt servo SUM OUT on=0
LS SUM S1 1e12
RS S1 S2 {on > 0.5 ? 1e7 : 1e15}
ES S2 BASE OUT 0 1
VBASE BASE 0 {-shift}
.ends servo

* accumulator with its amplifier and load
.subckt acc_stage VDDA VCM COLR COLS VBP VBCP VBCN R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B on=0 load=0
XACC VDDA 0 VCM COLR COLS SUM OUT R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B col_accum
XAMP VDDA 0 VBP VBCP VBCN SUM OUT col_amp
XNEXT VDDA OUT next_stage on={load}
XSV SUM OUT servo on={on}
* near the operating point, the input drain x included, so that Newton needs no gmin stepping
.nodeset v(sum)=0.5 v(out)={on > 0.5 ? 0.5 + shift : 0.5} v(xamp.x)=0.1
.ends acc_stage

* adder with its amplifier and load
.subckt add_stage VDDA VREFP VCM VREFN VBP VBCP VBCN IN1 IN3 I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB on=0 load=0
XADD VDDA 0 VREFP VCM VREFN IN1 IN3 SUM OUT I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB col_adder
XAMP VDDA 0 VBP VBCP VBCN SUM OUT col_amp
XNEXT VDDA OUT next_stage on={load}
XSV SUM OUT servo on={on}
.nodeset v(sum)=0.5 v(out)={on > 0.5 ? 0.5 + shift : 0.5} v(xamp.x)=0.1
.ends add_stage

* Each bias feeds three amplifiers, as in the column. A bias of its own for every configuration,
* loaded by two idle amplifiers, gave the same figures with three times the devices.
XBIAS1 VDDA 0 VBP1 VBCP1 VBCN1 VBN1 VBPC1 col_bias
XBIAS2 VDDA 0 VBP2 VBCP2 VBCN2 VBN2 VBPC2 col_bias
XBIAS3 VDDA 0 VBP3 VBCP3 VBCN3 VBN3 VBPC3 col_bias
XBIAS4 VDDA 0 VBP4 VBCP4 VBCN4 VBN4 VBPC4 col_bias

* accumulator configurations at H = 1 (suffix 1) and H = 4 (suffix 4)
* controls: R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B
XRESET1 VDDA VCM COLR COLS VBP1 VBCP1 VBCN1 VDDA 0 0 VDDA 0 VDDA VDDA VDDA VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA 0 VDDA acc_stage
XPHI11 VDDA VCM COLR COLS VBP1 VBCP1 VBCN1 VDDA 0 0 VDDA 0 VDDA VDDA 0 VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA 0 VDDA acc_stage
XPHI21 VDDA VCM COLR COLS VBP1 VBCP1 VBCN1 0 VDDA VDDA 0 0 VDDA 0 VDDA VDDA VDDA 0 0 VDDA 0 VDDA 0 VDDA 0 VDDA acc_stage on=1
XHOLD1 VDDA VCM COLR COLS VBP2 VBCP2 VBCN2 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 0 VDDA 0 VDDA 0 VDDA 0 VDDA acc_stage on=1 load=1
XRESET4 VDDA VCM COLR COLS VBP2 VBCP2 VBCN2 VDDA 0 0 VDDA 0 VDDA VDDA VDDA VDDA 0 VDDA VDDA 0 VDDA 0 VDDA 0 0 VDDA acc_stage
XPHI14 VDDA VCM COLR COLS VBP2 VBCP2 VBCN2 VDDA 0 0 VDDA 0 VDDA VDDA 0 VDDA 0 VDDA VDDA 0 VDDA 0 VDDA 0 0 VDDA acc_stage
XPHI24 VDDA VCM COLR COLS VBP3 VBCP3 VBCN3 0 VDDA VDDA 0 0 VDDA 0 VDDA VDDA VDDA 0 0 VDDA VDDA 0 VDDA 0 0 VDDA acc_stage on=1
XHOLD4 VDDA VCM COLR COLS VBP3 VBCP3 VBCN3 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 0 VDDA VDDA 0 VDDA 0 0 VDDA acc_stage on=1 load=1

* adder phases, decision d = 0 in ph2
* controls: I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB
XPH1 VDDA VREFP VCM VREFN VBP3 VBCP3 VBCN3 VCM VCM VDDA 0 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA VDDA 0 VDDA VDDA 0 add_stage
XPH2 VDDA VREFP VCM VREFN VBP4 VBCP4 VBCN4 VCM VCM 0 VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 0 VDDA add_stage on=1
XPH3 VDDA VREFP VCM VREFN VBP4 VBCP4 VBCN4 VCM VCM 0 VDDA VDDA 0 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 0 VDDA VDDA 0 add_stage
XPH4 VDDA VREFP VCM VREFN VBP4 VBCP4 VBCN4 VCM VCM 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA VDDA 0 add_stage on=1 load=1

* DC ties for plates that float in a configuration; open above a few hertz
LTIE1 xphi11.xacc.near xphi11.sum 1e12
LTIE2 xphi14.xacc.near xphi14.sum 1e12
LTIE3 xhold1.xacc.top xhold1.sum 1e12
LTIE4 xhold4.xacc.top xhold4.sum 1e12
LTIE5 xhold1.xacc.a VCM 1e12
LTIE6 xhold4.xacc.a VCM 1e12
LTIE7 xph3.xadd.nb2 xph3.sum 1e12

* amplifier input capacitance, measured below as cpar
XPB VDDA PBP PBCP PBCN bias_set
XPA VDDA 0 PBP PBCP PBCN PIN POUT col_amp
LPA PIN POUT 1e12
CPA POUT 0 0.5p
IPA 0 PIN dc 0 ac 1
.nodeset v(pin)=0.5 v(pout)=0.5 v(xpa.x)=0.1

* Frozen quantities referred to the stage output. The amplifier's input capacitance
* sits on the summing node, so a summing-node sample also freezes cpar times its voltage.
* reset: Cf charge, Cs charge and the input capacitance, all over Cf
EQR1A qr1a 0 xreset1.xacc.near xreset1.xacc.far 1
EQR1B qr1b qr1a xreset1.xacc.top xreset1.xacc.a {gain1}
EQR1 qr1 qr1b xreset1.sum 0 {gain1*cpar/csample}
EQR4A qr4a 0 xreset4.xacc.near xreset4.xacc.far 1
EQR4B qr4b qr4a xreset4.xacc.top xreset4.xacc.a {gain4}
EQR4 qr4 qr4b xreset4.sum 0 {gain4*cpar/csample}
* phi1: Cs charge and the input capacitance, over Cs
EQS1A qs1a 0 xphi11.xacc.top xphi11.xacc.a 1
EQS1 qs1 qs1a xphi11.sum 0 {cpar/csample}
EQS4A qs4a 0 xphi14.xacc.top xphi14.xacc.a 1
EQS4 qs4 qs4a xphi14.sum 0 {cpar/csample}
* ph1: C1 charge, C2 charge and the input capacitance, over C1
EQA1A qa1a 0 xph1.sum xph1.xadd.a 1
EQA1B qa1b qa1a xph1.xadd.nb2 xph1.xadd.c {ratio}
EQA1 qa1 qa1b xph1.sum 0 {cpar/cone}
* ph3: C1 charge and the input capacitance, over C1
EQA3A qa3a 0 xph3.sum xph3.xadd.a 1
EQA3 qa3 qa3a xph3.sum 0 {cpar/cone}

.control
set num_threads=1
option sparse
echo "noise: estimate from .noise of static switch configurations (ngspice has no periodic noise analysis)"

* held outputs at VCM, input capacitance at 1 MHz
op
let shift = 0.85 - v(xph1.sum)
set shift = "$&shift"
ac lin 1 1meg 1meg
let cin = -1/(2*pi*1e6*imag(v(pin)))
let cin_ff = 1e15*cin
echo "amp_input_ff = $&cin_ff"
alterparam shift = $shift
alterparam cpar = $&cin
destroy all
reset
op
let level_low = 10
let level_high = -10
foreach stage xphi21 xphi24 xhold1 xhold4 xph2 xph4
  let level = v({$stage}.out)
  if level < level_low
    let level_low = level
  end
  if level > level_high
    let level_high = level
  end
end
echo "held_level_low_v = $&level_low"
echo "held_level_high_v = $&level_high"
set levels_ok = 1
if level_low < 0.8
  set levels_ok = 0
end
if level_high > 0.9
  set levels_ok = 0
end
destroy all

* accumulator, H = 1 and H = 4
noise v(qr1) VVCM dec 20 10k 10G
set reset1 = "$&onoise_total"
destroy all
noise v(qs1) VVCM dec 20 10k 10G
set sample1 = "$&onoise_total"
destroy all
noise v(xphi21.xacc.near, xphi21.xacc.far) VVCM dec 20 10k 10G
set transfer1 = "$&onoise_total"
destroy all
noise v(xphi21.xacc.top, xphi21.xacc.a) VVCM dec 20 10k 10G
set release1 = "$&onoise_total"
destroy all
noise v(xhold1.out) VVCM dec 20 10k 10G
set hold1 = "$&onoise_total"
destroy all
noise v(qr4) VVCM dec 20 10k 10G
set reset4 = "$&onoise_total"
destroy all
noise v(qs4) VVCM dec 20 10k 10G
set sample4 = "$&onoise_total"
destroy all
noise v(xphi24.xacc.near, xphi24.xacc.far) VVCM dec 20 10k 10G
set transfer4 = "$&onoise_total"
destroy all
noise v(xphi24.xacc.top, xphi24.xacc.a) VVCM dec 20 10k 10G
set release4 = "$&onoise_total"
destroy all
noise v(xhold4.out) VVCM dec 20 10k 10G
set hold4 = "$&onoise_total"
destroy all

* adder phases; the ph4 run also lists every device's share
noise v(qa1) VVCM dec 20 10k 10G
set adder1 = "$&onoise_total"
destroy all
noise v(xph2.xadd.nb2, xph2.xadd.c) VVCM dec 20 10k 10G
set adder2 = "$&onoise_total"
destroy all
noise v(qa3) VVCM dec 20 10k 10G
set adder3 = "$&onoise_total"
destroy all
noise v(xph4.out) VVCM dec 20 10k 10G 1
set adder4 = "$&onoise_total"
let resistor = onoise_total_r.xbias4.xr1.rbody
set resistor = "$&resistor"
destroy all

* accumulator output variance for H = 1 and H = 4
let g1 = 0.5
let g4 = 0.125
let var_p1 = $reset1^2 + (g1*$release1)^2 + $hold1^2
let var_p4 = $reset4^2 + 3*((g4*$sample4)^2 + $transfer4^2) + (g4*$release4)^2 + $hold4^2

* adder output: frozen part and the live ph4 part
let frozen = $adder1^2 + 4*$adder2^2 + $adder3^2
let live = $adder4^2

* Adder B samples u twice (ph1 and ph3), so the live ph4 noise of adder A enters r
* as two independent samples and counts half as much as a frozen error on u.
let var_t_adders = 0
let var_t_p1 = 0
let var_t_p4 = 0
let k = 1
while k <= 8
  let var_t_adders = var_t_adders + (frozen + live/2)/4^k + (frozen + live)/4^(k+1)
  if k <= 4
    let var_t_p1 = var_t_p1 + var_p1/4^k
    let var_t_p4 = var_t_p4 + var_p4/4^k
  end
  let k = k + 1
end

let lsb = 3.125e-3
let lsb_h1 = sqrt(var_t_adders + var_t_p1)/lsb
let lsb_h4 = sqrt(var_t_adders + var_t_p4)/lsb
let worst = lsb_h1
if lsb_h4 > worst
  let worst = lsb_h4
end

let uv_reset1 = 1e6*$reset1
let uv_sample1 = 1e6*$sample1
let uv_transfer1 = 1e6*$transfer1
let uv_hold1 = 1e6*$hold1
let uv_release1 = 1e6*$release1
let uv_release4 = 1e6*$release4
let uv_reset4 = 1e6*$reset4
let uv_sample4 = 1e6*$sample4
let uv_transfer4 = 1e6*$transfer4
let uv_hold4 = 1e6*$hold4
let uv_adder1 = 1e6*$adder1
let uv_adder2 = 1e6*$adder2
let uv_adder3 = 1e6*$adder3
let uv_adder4 = 1e6*$adder4
let uv_resistor = 1e6*$resistor
let uv_p1 = 1e6*sqrt(var_p1)
let uv_p4 = 1e6*sqrt(var_p4)
let uv_adder = 1e6*sqrt(frozen + live)
let lsb_adders = sqrt(var_t_adders)/lsb
echo "acc_reset_h1_uv = $&uv_reset1"
echo "acc_sample_h1_uv = $&uv_sample1"
echo "acc_transfer_h1_uv = $&uv_transfer1"
echo "acc_release_h1_uv = $&uv_release1"
echo "acc_hold_h1_uv = $&uv_hold1"
echo "acc_reset_h4_uv = $&uv_reset4"
echo "acc_sample_h4_uv = $&uv_sample4"
echo "acc_transfer_h4_uv = $&uv_transfer4"
echo "acc_release_h4_uv = $&uv_release4"
echo "acc_hold_h4_uv = $&uv_hold4"
echo "adder_ph1_uv = $&uv_adder1"
echo "adder_ph2_uv = $&uv_adder2"
echo "adder_ph3_uv = $&uv_adder3"
echo "adder_ph4_uv = $&uv_adder4"
echo "accum_out_h1_uv = $&uv_p1"
echo "accum_out_h4_uv = $&uv_p4"
echo "adder_out_uv = $&uv_adder"
echo "bias_resistor_ph4_uv = $&uv_resistor"
echo "adders_lsb_rms = $&lsb_adders"
echo "residue_h1_lsb_rms = $&lsb_h1"
echo "residue_h4_lsb_rms = $&lsb_h4"
* A held output off VCM means a false operating point, so no figure is given then.
if $levels_ok = 1
  echo "residue_lsb_rms = $&worst"
else
  echo "noise: a held output is off VCM, residue_lsb_rms not given"
end
.endc
.end
