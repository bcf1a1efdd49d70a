adder: transient of the three-input adder with its amplifier and bias over six input sets
.include ../circuits/bias.sp
.include ../circuits/amplifier.sp
.include ../circuits/adder.sp

* supply and references
VDD VDDA 0 {vdd}
VREFP refp_s 0 1.25
RREFP refp_s VREFP 1k
VVCM vcm_s 0 0.85
RVCM vcm_s VCM 1k
VREFN refn_s 0 0.45
RREFN refn_s VREFN 1k

* inputs, each changed while it is not sampled
VIN1 in1_s 0 pwl(0n 0.85 2604n 0.85 2605n 0.85 3372n 0.85 3373n 0.85 4140n 0.85 4141n 1.05 4908n 1.05 4909n 0.65 5676n 0.65 5677n 1.0 6444n 1.0 6445n 1.0 7212n 1.0 7213n 0.7)
RIN1 in1_s IN1 1k
VIN3 in3_s 0 pwl(0n 0.85 2954n 0.85 2955n 0.85 3722n 0.85 3723n 0.85 4490n 0.85 4491n 0.65 5258n 0.65 5259n 1.05 6026n 1.05 6027n 0.95 6794n 0.95 6795n 1.0 7562n 1.0 7563n 0.7)
RIN3 in3_s IN3 1k

* bias, loaded by the other two amplifiers
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XL1 VDDA 0 VBP VBCP VBCN LO1 LO1 col_amp
XL2 VDDA 0 VBP VBCP VBCN LO2 LO2 col_amp
CLO1 LO1 0 0.5p
CLO2 LO2 0 0.5p

* amplifier and adder
XA VDDA 0 VBP VBCP VBCN SUM OUT col_amp
XAD VDDA 0 VREFP VCM VREFN IN1 IN3 SUM OUT I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB col_adder

* phase controls, 192 ns phases, four phases a set
* After the last set the adder holds in ph4 for the eleven phases that adder B waits between
* multiplying cycles, with its summing node floating.
* Summing-node switches open at the phase edge and close 4 ns after it. Gates open 2 ns after the
* edge and close 5 ns after it, so nothing on a node closes before the other switch there is off.
VCFB ctl_fb 0 pulse(0 {vdd} 4n 1n 1n 187n 384n 22)
RCFB ctl_fb FB 1k
VCB ctl_b 0 pulse({vdd} 0 384n 1n 1n 195n 768n 11)
RCB ctl_b B 1k
VCI1 ctl_i1 0 pulse(0 {vdd} 5n 1n 1n 188n 768n 11)
RCI1 ctl_i1 I1 1k
VCI1B ctl_i1b 0 pulse({vdd} 0 5n 1n 1n 188n 768n 11)
RCI1B ctl_i1b I1B 1k
VCCZ ctl_cz 0 pulse({vdd} 0 194n 1n 1n 194n 768n 11)
RCCZ ctl_cz CZ 1k
VCCZB ctl_czb 0 pulse(0 {vdd} 194n 1n 1n 194n 768n 11)
RCCZB ctl_czb CZB 1k
VCCO ctl_co 0 pulse(0 {vdd} 197n 1n 1n 188n 768n 11)
RCCO ctl_co CO 1k
VCCOB ctl_cob 0 pulse({vdd} 0 197n 1n 1n 188n 768n 11)
RCCOB ctl_cob COB 1k
VCI3 ctl_i3 0 pulse(0 {vdd} 389n 1n 1n 188n 768n 11)
RCI3 ctl_i3 I3 1k
VCI3B ctl_i3b 0 pulse({vdd} 0 389n 1n 1n 188n 768n 11)
RCI3B ctl_i3b I3B 1k
VCO ctl_o 0 pwl(0n 0 581n 0 582n {vdd} 770n {vdd} 771n 0 1349n 0 1350n {vdd} 1538n {vdd} 1539n 0 2117n 0 2118n {vdd} 2306n {vdd} 2307n 0 2885n 0 2886n {vdd} 3074n {vdd} 3075n 0 3653n 0 3654n {vdd} 3842n {vdd} 3843n 0 4421n 0 4422n {vdd} 4610n {vdd} 4611n 0 5189n 0 5190n {vdd} 5378n {vdd} 5379n 0 5957n 0 5958n {vdd} 6146n {vdd} 6147n 0 6725n 0 6726n {vdd} 6914n {vdd} 6915n 0 7493n 0 7494n {vdd} 7682n {vdd} 7683n 0 8261n 0 8262n {vdd})
RCO ctl_o O 1k
VCOB ctl_ob 0 pwl(0n {vdd} 581n {vdd} 582n 0 770n 0 771n {vdd} 1349n {vdd} 1350n 0 1538n 0 1539n {vdd} 2117n {vdd} 2118n 0 2306n 0 2307n {vdd} 2885n {vdd} 2886n 0 3074n 0 3075n {vdd} 3653n {vdd} 3654n 0 3842n 0 3843n {vdd} 4421n {vdd} 4422n 0 4610n 0 4611n {vdd} 5189n {vdd} 5190n 0 5378n 0 5379n {vdd} 5957n {vdd} 5958n 0 6146n 0 6147n {vdd} 6725n {vdd} 6726n 0 6914n 0 6915n {vdd} 7493n {vdd} 7494n 0 7682n 0 7683n {vdd} 8261n {vdd} 8262n 0)
RCOB ctl_ob OB 1k

* reference chosen for each set in ph2
VCP ctl_p 0 pwl(0n 0 5573n 0 5574n {vdd} 5762n {vdd} 5763n 0 7109n 0 7110n {vdd} 7298n {vdd} 7299n 0)
RCP ctl_p P 1k
VCPB ctl_pb 0 pwl(0n {vdd} 5573n {vdd} 5574n 0 5762n 0 5763n {vdd} 7109n {vdd} 7110n 0 7298n 0 7299n {vdd})
RCPB ctl_pb PB 1k
VCZ ctl_z 0 pwl(0n 0 197n 0 198n {vdd} 386n {vdd} 387n 0 965n 0 966n {vdd} 1154n {vdd} 1155n 0 1733n 0 1734n {vdd} 1922n {vdd} 1923n 0 2501n 0 2502n {vdd} 2690n {vdd} 2691n 0 3269n 0 3270n {vdd} 3458n {vdd} 3459n 0 4037n 0 4038n {vdd} 4226n {vdd} 4227n 0 6341n 0 6342n {vdd} 6530n {vdd} 6531n 0)
RCZ ctl_z Z 1k
VCZB ctl_zb 0 pwl(0n {vdd} 197n {vdd} 198n 0 386n 0 387n {vdd} 965n {vdd} 966n 0 1154n 0 1155n {vdd} 1733n {vdd} 1734n 0 1922n 0 1923n {vdd} 2501n {vdd} 2502n 0 2690n 0 2691n {vdd} 3269n {vdd} 3270n 0 3458n 0 3459n {vdd} 4037n {vdd} 4038n 0 4226n 0 4227n {vdd} 6341n {vdd} 6342n 0 6530n 0 6531n {vdd})
RCZB ctl_zb ZB 1k
VCN ctl_n 0 pwl(0n 0 4805n 0 4806n {vdd} 4994n {vdd} 4995n 0 7877n 0 7878n {vdd} 8066n {vdd} 8067n 0)
RCN ctl_n N 1k
VCNB ctl_nb 0 pwl(0n {vdd} 4805n {vdd} 4806n 0 4994n 0 4995n {vdd} 7877n {vdd} 7878n 0 8066n 0 8067n {vdd})
RCNB ctl_nb NB 1k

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

.control
set num_threads=1
option klu
tran 0.2n 10560n 0 1n

* Vin1 - Vin2 + Vin3 of each set
* Sets 0 to 4 only let the bias settle. The cascode gates of the three amplifiers drift for about
* 3 us after the operating point, which moved the first measured sets by a millivolt.
compose expected values 0.850 0.850 0.850 0.850 0.850 0.850 1.250 0.450 1.100 0.750 0.950
compose errors values 0 0 0 0 0 0
let worst_error = 0
let worst_settle = 0
let k = 0

foreach set 5 6 7 8 9 10
  let tph4 = $set*768e-9 + 576e-9
  let tend = $set*768e-9 + 766e-9
  meas tran out_end find v(out) at=$&tend
  let target = expected[$set]
  let error = 1000*(out_end - target)
  let errors[k] = error
  let k = k + 1

  * settling: last time the output is more than 1.5 mV (half an LSB) from its final value
  let window = (time ge tph4) * (time le tend)
  let outside = window * (abs(v(out) - out_end) gt 1.5e-3)
  let settle = 1e9*(vecmax(outside*time) - tph4)

  echo "set $set: out $&out_end V, expected $&target V, error $&error mV, settled after $&settle ns"
  if abs(error) > abs(worst_error)
    let worst_error = error
  end
  if settle > worst_settle
    let worst_settle = settle
  end
end

* leakage of the floating summing node over the hold after set 10
meas tran hold_start find v(out) at=8446n
meas tran hold_end find v(out) at=10558n
let hold_drift_mv = 1000*(hold_end - hold_start)
echo "hold_drift_mv = $&hold_drift_mv"

* spread about the mean, since the calibration removes the offset common to every set
let offset = mean(errors)
let spread = vecmax(abs(errors - offset))
echo "adder_offset_mv = $&offset"
echo "adder_spread_mv = $&spread"

let worst_abs = abs(worst_error)
echo "adder_error_mv = $&worst_abs"
echo "adder_error_signed_mv = $&worst_error"
echo "settle_ns = $&worst_settle"
.endc
.end
