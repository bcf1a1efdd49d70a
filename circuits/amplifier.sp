* col_amp: cascoded common-source amplifier for the adders and the accumulator

.subckt col_amp VDDA VSSA VBP VBCP VBCN IN OUT

* input and NMOS cascode
XM1 X IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vt puts the summing node near 0.5 V, moderate inversion gives about 170 uS at 10 uA, small gate keeps the adder feedback factor
XM2 OUT VBCN X VSSA sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for a low saturation voltage at 0.45 V out, long for gm*ro near 150

* PMOS cascode and current sources
XM3 OUT VBCP Y VDDA sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ low Vt and weak inversion so it stays saturated at 1.25 V out on 1.62 V
XM4 Y VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2.5 bias units for 5 uA, standard Vt because its output resistance at 0.25 V is several times that of low Vt
XM5 X VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 5 uA bled into the input drain, so the load branch runs at half current and keeps 66 dB at 1.25 V out, ss, 1.62 V and 105 C

* input drain clamp
XM6 X X VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard Vt diode, off near 0.2 V, sinks the bled current when the input cuts off during slewing

.ends col_amp
