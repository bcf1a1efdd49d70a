* comparator preamplifier, auto-zeroed around X and Y
.subckt col_preamp VDDA VSSA VBP ENB X Y

* gated current source
* the enable switch sits on the drain side to keep the large source devices off Y
XMPS1 S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ bias unit, 2 uA, same size as in col_bias to track it
XMPS2 S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ second bias unit, 4 uA in all
XMPE Y ENB S VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, about 10 mV drop at 4 uA

* input device
XMN1 Y X VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps X and Y near 0.6 V at 1.62 V, long L for gain

.ends col_preamp
