preamp_gain: comparator preamplifier small-signal gain at its auto-zero point
.include ../circuits/bias.sp

* supply, bias and enable
VDD VDDA 0 {vdd}
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
VEN ens 0 0
REN ens ENB 1k

* preamplifier, held at its auto-zero point by a 1e12 H choke from Y to X
XPA VDDA 0 VBPC ENB X Y col_preamp
Laz Y X 1e12

* comparator load on X: Ca, Cb and Ct, driven from the input through 1 kOhm
XCA1 X cin sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2 X cin sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB1 X cin sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB2 X cin sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCT X cin sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
VIN ins 0 dc 0.85 ac 1
RIN ins cin 1k

* comparator load on Y: open reset and store switches, Cy, Cr and the latch input gate
XMRS X 0 Y 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMYR yr 0 Y 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR yr 0 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCY Y 0 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XM1 VDDA Y VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ryr yr Y 1e12

.control
set num_threads=1
op
let vx = v(x)
echo "auto-zero level of X and Y: $&vx V"
ac dec 10 10 1e9
let gain = db(v(y)/v(x))
meas ac gain_db find gain at=1e3
meas ac pole_hz when gain=gain_db-3 fall=1
.endc
.end
