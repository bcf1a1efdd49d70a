* switch drivers, break before make

* summing-node switch enable
.subckt col_drv_sum VDDA VSSA IN EN

* delay stage
* a long, narrow pull-down sets the turn-on delay on a small internal node, so EN rises late whatever the load
XMP1 N1 IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, EN falls fast
XMN1 N1 IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, sets the 3 to 4 ns turn-on delay

* output stage
XMP2 EN N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 um of switch gate in under 1 ns
XMN2 EN N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off, half the PMOS width
.ends col_drv_sum

* transmission-gate enable pair
.subckt col_drv_tg VDDA VSSA IN EN ENB

* delay stage
XMP1 N1 IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the 2 ns turn-off delay
XMN1 N1 IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the 4 to 5 ns turn-on delay

* NMOS gate drive
XMP2 EN N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 um of switch gate in under 1 ns
XMN2 EN N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load, half the PMOS width

* PMOS gate drive, one stage behind EN
XMP3 ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the EN stage
XMN3 ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the EN stage
.ends col_drv_tg
