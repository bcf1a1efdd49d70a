* auto-zeroed comparator: input capacitors, switches, latch and output buffer
.subckt col_comp VDDA VSSA VCM VT INP INR INU X Y AZR AZ AZB CT CTB PR PRB ZR ZRB UU UUB RR RRB LATB OUT

* input capacitors from one 25 fF unit
* Ca and Cb are two units each so that Ct = Ca/2 holds at every cap corner
XCA1 X A sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF
XCA2 X A sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF
XCB1 X B sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF
XCB2 X B sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF
XCT X T sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF

* preamplifier reset
XMRS X AZR Y VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, X sits near 0.6 V, least injection

* Ca plate
XNAZA A AZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um per 200 fF scaled to 50 fF
XPAZA A AZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mid-rail
XNZRA A ZR VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the Ca reset switch
XPZRA A ZRB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the Ca reset switch
XNPRA A PR INP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the Ca reset switch
XPPRA A PRB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the Ca reset switch
XNUUA A UU INU VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the Ca reset switch
XPUUA A UUB INU VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the Ca reset switch
XNRRA A RR INR VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the Ca reset switch
XPRRA A RRB INR VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the Ca reset switch

* Cb plate
XNAZB B AZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Ca
XPAZB B AZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Ca
XNPRB B PR INR VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Ca
XPPRB B PRB INR VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Ca
XNZRB B ZR INR VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Ca
XPZRB B ZRB INR VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Ca
XNRRB B RR INR VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Ca
XPRRB B RRB INR VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Ca
XNUUB B UU INU VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Ca
XPUUB B UUB INU VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Ca

* Ct plate
XNAZT T AZ VT VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF only, VT is 0.45 or 1.25 V
XPAZT T AZB VT VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS carries the 1.25 V case
XNCTT T CT VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the Ca switches
XPCTT T CTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the Ca switches

* stored auto-zero level of Y
* Cr keeps the auto-zero level of Y as the latch reference, so the latch sees only the change since auto-zero
XCR YR VSSA sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, 25 fF, swamps the injection of its switch
XMYR YR AZ Y VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, Y sits near 0.6 V

* matching load on Y
* the latch kicks both inputs when its tail switches on, so Y gets the same 25 fF as YR to keep the kick common-mode
XCY Y VSSA sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ unit, equal to Cr

* latch, PMOS input for the 0.6 V input level
XMT TAIL LATB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, fast start of regeneration
XM1 D1 Y TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for gates at 0.6 V on 1.62 V, small to limit kickback
XM2 D2 YR TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to M1
XM3 OY OR D1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, minimum L for speed
XM4 OR OY D2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to M3
XM5 OY OR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cross-coupled, NMOS is stronger per um
XM6 OR OY VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to M5

* latch reset while LATB is high
XMR1 OY LATB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a whole phase to reset
XMR2 OR LATB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMR3 D1 LATB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the stack node, no memory
XMR4 D2 LATB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the stack node, no memory

* output buffer, with a matched dummy on OR
XMB1 OYB OY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the latch
XMB2 OYB OY VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the latch
XMD1 ORB OR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy, balances the latch load
XMD2 ORB OR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, balances the latch load
XMB3 OUT OYB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the line to the controller
XMB4 OUT OYB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line to the controller

.ends col_comp
