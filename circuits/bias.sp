* col_bias: constant-gm bias with start-up and wide-swing cascode gates

.subckt col_bias VDDA VSSA VBP VBCP VBCN VBN VBPC

* beta multiplier
XP1 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS unit at the density of the amplifier sources so the mirror tracks
XP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS unit, 2 uA at 1/32 uA per square keeps the amplifier sources in weak inversion
XN1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, long against channel-length modulation
XN2A VBP VBN NR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, four make K = 4
XN2B VBP VBN NR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit
XN2C VBP VBN NR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit
XN2D VBP VBN NR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit
XR1 NR VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=58 $ about 2 uA a branch at typical

* start-up
XS1A SU VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up in two long halves, well under 1 uA
XS1B ST VSSA SU VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second half of the pull-up
XS2 ST VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks several times the pull-up once the core runs
XS3 VBP ST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt so it leaks little into VBP when off

* NMOS cascode gate
XC1 VBCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ PMOS unit
XC2 VBCN VBCN MN VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the cascode at about eight times its density, sets 0.11 V on the input drain at -40 C and 0.2 V at 105 C
XC3 MN VBCN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ triode device under XC2

* PMOS cascode gate
XC4 VBCP VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit
XC5 VBCP VBCP MP VDDA sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same type and length as the amplifier cascode, about four times its density
XC6 MP VBCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode drop that splits 0.33 V at 1.29 V out on 1.62 V as 0.18 V source, 0.15 V cascode (ff, 105 C)

* comparator preamplifier gate, a branch of its own
* A preamplifier in compare mode rails its output and moves the gate charge of its PMOS loads.
* On the shared VBP that shifted every amplifier's summing node by 3 to 4 mV while adder A held u.
XC7 VBPC VBN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, 2 uA
XP3 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ PMOS unit, same as the preamplifier loads

* decoupling of the cascode gates
XD1 VSSA VBCN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF, holds VBCN against the kick from three amplifier cascodes
XD2 VDDA VBCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS to VDDA, because VBCP is now 0.38 to 0.9 V, where an NMOS to ground is depleted

Cw_bp VBP VSSA 5f $ estimated wire load
Cw_bn VBN VSSA 5f $ estimated wire load
.ends col_bias
