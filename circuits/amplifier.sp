* col_amp: cascoded common-source amplifier for the adders and the accumulator

.subckt col_amp VDDA VSSA VBP VBCP VBCN IN OUT

* input and NMOS cascode
XM1 X IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vt puts the summing node near 0.5 V, wide for weak inversion, its gm sets the settling tail of the accumulator, 48 um costs 1 degree too many in ph3
XM2 OUT VBCN X VSSA sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion, keeps 0.19 V at 0.41 V out and 105 C, wider loads X and costs 4 degrees

* PMOS cascode and current sources
XM3 OUT VBCP Y VDDA sky130_fd_pr__pfet_01v8 w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ standard Vt, whose output resistance holds up with 0.15 V across it where a low-Vt one lost 5 dB at 1.29 V out on 1.62 V
XM4 Y VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 4 bias units for 8 uA, the upward slew current of the accumulator, whose output swings 0.77 V in every phi2
XM5 X VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 uA bled into the input drain, so the load branch runs at 4/5 of the input current, short because its drain loads X

* input drain clamp
XM6 X X VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard Vt diode, off near 0.2 V, sinks the bled current when the input cuts off during slewing

.ends col_amp
