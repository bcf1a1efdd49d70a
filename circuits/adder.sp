* col_adder: capacitors and switches of the four-phase three-input adder

.subckt col_adder VDDA VSSA VREFP VCM VREFN IN1 IN3 SUM OUT I1 I1B I3 I3B Z ZB P PB N NB O OB FB B CO COB CZ CZB

* capacitors, bottom plates on the driven side
XC1 A SUM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF unit
XC2A C NB2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF unit, two make C2
XC2B C NB2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF unit

* input plate switches
XSI1N A I1 IN1 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, 4 um per 200 fF settles through the ss_cold dead zone
XSI1P A I1B IN1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for the lower hole mobility
XSI3N A I3 IN3 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, 4 um per 200 fF settles through the ss_cold dead zone
XSI3P A I3B IN3 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for the lower hole mobility
XSZN A Z VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, 4 um per 200 fF settles through the ss_cold dead zone
XSZP A ZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for the lower hole mobility
XSON A O OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, 4 um per 200 fF settles through the ss_cold dead zone
XSOP A OB OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for the lower hole mobility
XSPN A P VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ little use at 1.25 V, kept for symmetry of injected charge
XSPP A PB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt because a standard PMOS is nearly off at 1.25 V on 1.62 V and -40 C
XSNN A N VREFN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt has ample overdrive at 0.45 V
XSNP A NB VREFN VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the NMOS charge

* summing node switches
* Their channel charge is the adder's offset. XSFB's charge at the end of ph1 and ph3 moves the output
* up, and XSB's, lost when C2 floats in ph3 and taken again when it returns in ph4, moves it down by
* about half as much per um, so XSB is 1.9 times as wide. An addition then comes out 0.7 to 1.5 mV low
* at the three corners, which takes up part of the accumulator's offset. Both are standard Vt at the
* shortest length: on the 0.5 V summing node they give ph3 2.5 to 2.9 degrees more than low-Vt devices
* of the same width at 0.35 um, with less charge.
XSFB SUM FB OUT VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ its resistance and the summing node set the second pole of ph3, where no next stage loads the output; 61.2 degrees or more at every crossing of supply and temperature
XSB NB2 B SUM VSSA sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.83 as=0.83 pd=6.28 ps=6.28 $ 1.9 times XSFB, cancels its charge

* far plate of C2
XSCON C CO OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ double width for the 400 fF of C2
XSCOP C COB OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS
XSCZN C CZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ double width for the 400 fF of C2
XSCZP C CZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS
.ends col_adder
