* bench pixel: eight rows of one column, reset and signal memories, native followers
.subckt pixel_follower VPIX VSSPIX MEM ROW LINE
* Native 3.3 V follower, since a standard-Vt 1.8 V one delivers only about 0.6 V of swing at ss_cold and 1.62 V.
XF VPIX MEM SRC VSSPIX sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSEL SRC ROW LINE VSSPIX sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CMEM MEM VSSPIX 50f
.ends pixel_follower

.subckt pixel_column VPIX VSSPIX VBSINK COLR COLS
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ MR0 MR1 MR2 MR3 MR4 MR5 MR6 MR7 MS0 MS1 MS2 MS3 MS4 MS5 MS6 MS7
XR0 VPIX VSSPIX MR0 ROW0 COLR pixel_follower
XS0 VPIX VSSPIX MS0 ROW0 COLS pixel_follower
XR1 VPIX VSSPIX MR1 ROW1 COLR pixel_follower
XS1 VPIX VSSPIX MS1 ROW1 COLS pixel_follower
XR2 VPIX VSSPIX MR2 ROW2 COLR pixel_follower
XS2 VPIX VSSPIX MS2 ROW2 COLS pixel_follower
XR3 VPIX VSSPIX MR3 ROW3 COLR pixel_follower
XS3 VPIX VSSPIX MS3 ROW3 COLS pixel_follower
XR4 VPIX VSSPIX MR4 ROW4 COLR pixel_follower
XS4 VPIX VSSPIX MS4 ROW4 COLS pixel_follower
XR5 VPIX VSSPIX MR5 ROW5 COLR pixel_follower
XS5 VPIX VSSPIX MS5 ROW5 COLS pixel_follower
XR6 VPIX VSSPIX MR6 ROW6 COLR pixel_follower
XS6 VPIX VSSPIX MS6 ROW6 COLS pixel_follower
XR7 VPIX VSSPIX MR7 ROW7 COLR pixel_follower
XS7 VPIX VSSPIX MS7 ROW7 COLS pixel_follower

* line sinks and line capacitance
* 20 uA slews a 1 pF line by 0.8 V in 40 ns, well inside phi1.
XKR COLR VBSINK VSSPIX VSSPIX sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKS COLS VBSINK VSSPIX VSSPIX sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CLR COLR VSSPIX 1p
CLS COLS VSSPIX 1p
.ends pixel_column
