model_adder: adders A and B with the references crossed with output levels, for the column model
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

* inputs
* Adder A's Vin1 and Vin3 are set apart, so that each reference meets the outputs VCM and VCM +/- Vr
* with two splits of Vin1 - Vin2 against Vin3. Inputs stay within 0.4 to 1.3 V, where the column's
* outputs settle. Adder B's two inputs are one node, as in the column, and its second set at each
* pair sits a quarter nearer VCM. Each input changes while it is not sampled.
VIN1A in1a_s 0 pwl(0n 0.85 300n 0.85 301n 0.85 1068n 0.85 1069n 0.85 1836n 0.85 1837n 0.85 2604n
+ 0.85 2605n 0.85 3372n 0.85 3373n 0.65 4140n 0.65 4141n 0.5 4908n 0.5 4909n 0.4 5676n 0.4 5677n 0.5
+ 6444n 0.5 6445n 1.15 7212n 1.15 7213n 0.9 7980n 0.9 7981n 0.9 8748n 0.9 8749n 0.65 9516n 0.65
+ 9517n 0.8 10284n 0.8 10285n 0.5 11052n 0.5 11053n 1.2 11820n 1.2 11821n 1.05 12588n 1.05 12589n
+ 1.2 13356n 1.2 13357n 1.2 14124n 1.2 14125n 1.05 14892n 1.05 14893n 0.55 15660n 0.55 15661n 1.3
+ 16428n 1.3 16429n 0.8)
RIN1A in1a_s IN1A 1k
VIN3A in3a_s 0 pwl(0n 0.85 650n 0.85 651n 0.85 1418n 0.85 1419n 0.85 2186n 0.85 2187n 0.85 2954n
+ 0.85 2955n 0.85 3722n 0.85 3723n 1.05 4490n 1.05 4491n 0.8 5258n 0.8 5259n 0.5 6026n 0.5 6027n 0.4
+ 6794n 0.4 6795n 0.55 7562n 0.55 7563n 0.4 8330n 0.4 8331n 1.2 9098n 1.2 9099n 1.05 9866n 1.05
+ 9867n 0.5 10634n 0.5 10635n 0.8 11402n 0.8 11403n 0.9 12170n 0.9 12171n 0.65 12938n 0.65 12939n
+ 1.3 13706n 1.3 13707n 0.9 14474n 0.9 14475n 0.65 15242n 0.65 15243n 1.15 16010n 1.15 16011n 1.2
+ 16778n 1.2 16779n 1.3)
RIN3A in3a_s IN3A 1k
VINB inb_s 0 pwl(0n 0.85 650n 0.85 651n 0.85 1418n 0.85 1419n 0.85 2186n 0.85 2187n 0.85 2954n 0.85
+ 2955n 0.85 3722n 0.85 3723n 0.85 4490n 0.85 4491n 0.65 5258n 0.65 5259n 0.45 6026n 0.45 6027n 0.5
+ 6794n 0.5 6795n 0.9 7562n 0.9 7563n 0.7 8330n 0.7 8331n 1.05 9098n 1.05 9099n 0.85 9866n 0.85
+ 9867n 0.65 10634n 0.65 10635n 0.65 11402n 0.65 11403n 1.05 12170n 1.05 12171n 0.85 12938n 0.85
+ 12939n 1.25 13706n 1.25 13707n 1.05 14474n 1.05 14475n 0.85 15242n 0.85 15243n 0.8 16010n 0.8
+ 16011n 1.2 16778n 1.2 16779n 1)
RINB inb_s INB 1k

* bias, loaded by the accumulator's amplifier
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XL1 VDDA 0 VBP VBCP VBCN LO1 LO1 col_amp
CLO1 LO1 0 0.5p

* adders A and B
XAA VDDA 0 VBP VBCP VBCN SUMA OUTA col_amp
XADA VDDA 0 VREFP VCM VREFN IN1A IN3A SUMA OUTA I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB col_adder
XAB VDDA 0 VBP VBCP VBCN SUMB OUTB col_amp
XADB VDDA 0 VREFP VCM VREFN INB INB SUMB OUTB I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB col_adder

* phase controls, 192 ns phases, four phases a set
* Summing-node switches open at the phase edge and close 4 ns after it. Gates open 2 ns after the
* edge and close 5 ns after it, so nothing on a node closes before the other switch there is off.
VCFB ctl_fb 0 pulse(0 {vdd} 4n 1n 1n 187n 384n)
RCFB ctl_fb FB 1k
VCB ctl_b 0 pulse({vdd} 0 384n 1n 1n 195n 768n)
RCB ctl_b B 1k
VCI1 ctl_i1 0 pulse(0 {vdd} 5n 1n 1n 188n 768n)
RCI1 ctl_i1 I1 1k
VCI1B ctl_i1b 0 pulse({vdd} 0 5n 1n 1n 188n 768n)
RCI1B ctl_i1b I1B 1k
VCCZ ctl_cz 0 pulse({vdd} 0 194n 1n 1n 194n 768n)
RCCZ ctl_cz CZ 1k
VCCZB ctl_czb 0 pulse(0 {vdd} 194n 1n 1n 194n 768n)
RCCZB ctl_czb CZB 1k
VCCO ctl_co 0 pulse(0 {vdd} 197n 1n 1n 188n 768n)
RCCO ctl_co CO 1k
VCCOB ctl_cob 0 pulse({vdd} 0 197n 1n 1n 188n 768n)
RCCOB ctl_cob COB 1k
VCI3 ctl_i3 0 pulse(0 {vdd} 389n 1n 1n 188n 768n)
RCI3 ctl_i3 I3 1k
VCI3B ctl_i3b 0 pulse({vdd} 0 389n 1n 1n 188n 768n)
RCI3B ctl_i3b I3B 1k
VCO ctl_o 0 pulse(0 {vdd} 581n 1n 1n 188n 768n)
RCO ctl_o O 1k
VCOB ctl_ob 0 pulse({vdd} 0 581n 1n 1n 188n 768n)
RCOB ctl_ob OB 1k

* reference chosen in ph2 of each set
VCP ctl_p 0 pwl(0n 0 4037n 0 4038n {vdd} 4226n {vdd} 4227n 0 7109n 0 7110n {vdd} 7298n {vdd} 7299n 0
+ 8645n 0 8646n {vdd} 8834n {vdd} 8835n 0 11717n 0 11718n {vdd} 11906n {vdd} 11907n 0 13253n 0
+ 13254n {vdd} 13442n {vdd} 13443n 0 16325n 0 16326n {vdd} 16514n {vdd} 16515n 0)
RCP ctl_p P 1k
VCPB ctl_pb 0 pwl(0n {vdd} 4037n {vdd} 4038n 0 4226n 0 4227n {vdd} 7109n {vdd} 7110n 0 7298n 0 7299n
+ {vdd} 8645n {vdd} 8646n 0 8834n 0 8835n {vdd} 11717n {vdd} 11718n 0 11906n 0 11907n {vdd} 13253n
+ {vdd} 13254n 0 13442n 0 13443n {vdd} 16325n {vdd} 16326n 0 16514n 0 16515n {vdd})
RCPB ctl_pb PB 1k
VCZ ctl_z 0 pwl(0n 0 197n 0 198n {vdd} 386n {vdd} 387n 0 965n 0 966n {vdd} 1154n {vdd} 1155n 0 1733n
+ 0 1734n {vdd} 1922n {vdd} 1923n 0 2501n 0 2502n {vdd} 2690n {vdd} 2691n 0 3269n 0 3270n {vdd}
+ 3458n {vdd} 3459n 0 4805n 0 4806n {vdd} 4994n {vdd} 4995n 0 7877n 0 7878n {vdd} 8066n {vdd} 8067n
+ 0 9413n 0 9414n {vdd} 9602n {vdd} 9603n 0 12485n 0 12486n {vdd} 12674n {vdd} 12675n 0 14021n 0
+ 14022n {vdd} 14210n {vdd} 14211n 0 17093n 0 17094n {vdd} 17282n {vdd} 17283n 0)
RCZ ctl_z Z 1k
VCZB ctl_zb 0 pwl(0n {vdd} 197n {vdd} 198n 0 386n 0 387n {vdd} 965n {vdd} 966n 0 1154n 0 1155n {vdd}
+ 1733n {vdd} 1734n 0 1922n 0 1923n {vdd} 2501n {vdd} 2502n 0 2690n 0 2691n {vdd} 3269n {vdd} 3270n
+ 0 3458n 0 3459n {vdd} 4805n {vdd} 4806n 0 4994n 0 4995n {vdd} 7877n {vdd} 7878n 0 8066n 0 8067n
+ {vdd} 9413n {vdd} 9414n 0 9602n 0 9603n {vdd} 12485n {vdd} 12486n 0 12674n 0 12675n {vdd} 14021n
+ {vdd} 14022n 0 14210n 0 14211n {vdd} 17093n {vdd} 17094n 0 17282n 0 17283n {vdd})
RCZB ctl_zb ZB 1k
VCN ctl_n 0 pwl(0n 0 5573n 0 5574n {vdd} 5762n {vdd} 5763n 0 6341n 0 6342n {vdd} 6530n {vdd} 6531n 0
+ 10181n 0 10182n {vdd} 10370n {vdd} 10371n 0 10949n 0 10950n {vdd} 11138n {vdd} 11139n 0 14789n 0
+ 14790n {vdd} 14978n {vdd} 14979n 0 15557n 0 15558n {vdd} 15746n {vdd} 15747n 0)
RCN ctl_n N 1k
VCNB ctl_nb 0 pwl(0n {vdd} 5573n {vdd} 5574n 0 5762n 0 5763n {vdd} 6341n {vdd} 6342n 0 6530n 0 6531n
+ {vdd} 10181n {vdd} 10182n 0 10370n 0 10371n {vdd} 10949n {vdd} 10950n 0 11138n 0 11139n {vdd}
+ 14789n {vdd} 14790n 0 14978n 0 14979n {vdd} 15557n {vdd} 15558n 0 15746n 0 15747n {vdd})
RCNB ctl_nb NB 1k

* next stage of each adder: the other adder's C1 through its input gate, four comparator inputs, wiring
XNSNA OUTA VDDA NSAA 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSPA OUTA 0 NSAA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC1A NSAA NSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCA1A OUTA NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA2A OUTA NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA3A OUTA NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA4A OUTA NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CWA OUTA 0 10f
XNSNB OUTB VDDA NSAB 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSPB OUTB 0 NSAB VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC1B NSAB NSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCA1B OUTB NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA2B OUTB NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA3B OUTB NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA4B OUTB NCX sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CWB OUTB 0 10f
VNSS NSS 0 0.55
VNCX NCX 0 0.9

.control
set num_threads=1
option klu
save v(in1a) v(in3a) v(inb) v(outa) v(outb) v(vrefp) v(vcm) v(vrefn)
tran 0.2n 17664n 0 1n

* Sets 0 to 4 only let the bias settle: the cascode gates drift for about 3 us after the
* operating point. Each set reads its inputs at the end of the phase that samples them. The
* reference of each set is coded 0 (VCM), 1 (VREFP) and 2 (VREFN), since compose reads "0 -1" as 0 - 1.
compose choice values 0 0 0 0 0 1 0 2 2 1 0 1 0 2 2 1 0 1 0 2 2 1 0
let k = 5
while k < 23
  let t1 = k*768e-9 + 190e-9
  let t2 = k*768e-9 + 382e-9
  let t3 = k*768e-9 + 574e-9
  let t4 = k*768e-9 + 766e-9
  meas tran a_in1 find v(in1a) at=$&t1
  meas tran a_in3 find v(in3a) at=$&t3
  meas tran b_in1 find v(inb) at=$&t1
  meas tran b_in3 find v(inb) at=$&t3
  meas tran level_p find v(vrefp) at=$&t2
  meas tran level_z find v(vcm) at=$&t2
  meas tran level_n find v(vrefn) at=$&t2
  meas tran a_out find v(outa) at=$&t4
  meas tran b_out find v(outb) at=$&t4
  let reference = (choice[k] eq 0)*level_z + (choice[k] eq 1)*level_p + (choice[k] eq 2)*level_n
  echo "adder a set $&k: in1 $&a_in1 V, reference $&reference V, in3 $&a_in3 V, out $&a_out V"
  echo "adder b set $&k: in1 $&b_in1 V, reference $&reference V, in3 $&b_in3 V, out $&b_out V"
  let k = k + 1
end
rusage all
.endc
.end
