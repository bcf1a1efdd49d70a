* switched-capacitor accumulator with sign unit and Cf bank
.subckt col_accum VDDA VSSA VCM COLR COLS SUM OUT R RB S SB Z ZB FB N T FO FOB FZ FZB H1 H1B H2 H2B H3 H3B

* input capacitor Cs
* One 100 fF unit (7 x 7 um MIM) keeps the 3-sigma Cs/Cf mismatch near 0.2 %, which a 50 fF unit does not.
XCS PLATE TOP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* plate filter
* The next row is selected on the clock edge that ends phi2, and the column lines step by up to 14 mV
* about a nanosecond before XMN and XMT open. Through Cs that step reached Cf, differently on COLR and
* on COLS, and cost 0.2 mV of P a slot. About 3 ns here holds the plate until the summing node is open.
XRP A PLATE VSSA sky130_fd_pr__res_high_po w=0.35 l=28 $ 29 kOhm, settles in phi1 far inside the dead-zone gates

* Cs to the summing node, in active slots only
* It opens ahead of the plate switches after the last slot, so that their charge never reaches the held P.
XMT TOP T SUM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign unit and zero bit
* Low-Vt gates, wide enough to settle 100 fF inside 185 ns in the ss_cold dead zone near 0.85 V.
XMRN A R COLR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP A RB COLR VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN A S COLS VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP A SB COLS VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZN A Z VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZP A ZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unity feedback
* Summing node near 0.5 V. Its channel charge, left on the summing node when phi1 ends, moves into
* Cf in phi2 once a slot, and was the column's offset: as a low-Vt 3/0.35 device it held P 7 to
* 17 mV above VCM after one zero-weighted bit plane (2 to 6 LSB). A standard-Vt device at the
* shortest length carries about a third of that charge (W L Vov, a hand estimate) at a lower
* on-resistance, and by the same estimate its gate keeps about 0.3 V of overdrive at ss, -40 C and
* 1.62 V; the column converts at ss_cold with it. Net of XMN's charge, P now sits about 1 mV above
* VCM at every corner (4 um: 4 to 6 mV; XMN as a standard-Vt device too: 4 to 9 mV). Its
* resistance and the summing-node capacitance form the second pole of phi1.
XMFB SUM FB OUT VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W L Vov about a third of the low-Vt 3/0.35 device's

* Cf near plates to the summing node
* The whole of Cf charges through this switch, so at H = 8 its resistance sets the phase margin of
* phi2 (54 degrees at 0.42 um, ss and 105 C). The share of its channel charge that stays on Cf
* depends on the source behind Cs, which no longer varies, since a zero bit samples COLR.
XMN NEAR N SUM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cf far plates to the output or to VCM
* At H = 8 the whole of Cf charges through this gate, and near 0.85 V at ss and -40 C both of its
* devices are weak. At 4 and 8 um phi2 had 63 degrees there with low capacitors.
XMFON FAR FO OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFOP FAR FOB OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFZN FAR FZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFZP FAR FZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cf bank, 2 + 2 + 4 + 8 units
* Separate unit instances, so that a mismatch run draws each unit on its own.
XCF0A NEAR FAR sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF0B NEAR FAR sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF1A NEAR1 FAR1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF1B NEAR1 FAR1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF2A NEAR2 FAR2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF2B NEAR2 FAR2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF2C NEAR2 FAR2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF2D NEAR2 FAR2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3A NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3B NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3C NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3D NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3E NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3F NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3G NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCF3H NEAR3 FAR3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* height selects, near plates
* Static during a conversion. A branch that is out has its near plate held on VCM, never floating.
XMH1 NEAR1 H1 NEAR VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1N NEAR1 H1B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1P NEAR1 H1 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 NEAR2 H2 NEAR VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2N NEAR2 H2B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2P NEAR2 H2 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 NEAR3 H3 NEAR VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3N NEAR3 H3B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3P NEAR3 H3 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* height selects, far plates
* An idle branch keeps its far plate on VCM as well, so it holds no charge and never loads OUT.
* Each select gate scales with its branch, so the three branches charge with one time constant.
* At H = 8 all of Cf charges through them in series with XMFON and XMFOP, and phi2 keeps about
* 70 degrees at 0.85 V, ss and -40 C (68 degrees at half these widths).
XMS1N FAR1 H1 FAR VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1P FAR1 H1B FAR VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N FAR2 H2 FAR VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P FAR2 H2B FAR VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3N FAR3 H3 FAR VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3P FAR3 H3B FAR VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1N FAR1 H1B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P FAR1 H1 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N FAR2 H2B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P FAR2 H2 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N FAR3 H3B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3P FAR3 H3 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output compensation
* In phi1 the amplifier sits in unity feedback with little else on P, and without this
* load its phase margin there is about 52 degrees.
XCC OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ 220 fF for 66 degrees in phi1 with the extracted amplifier, and no more, because P climbs 0.7 V in every phi2 and at ss_cold that takes the whole phase

* estimated wire loads
CWA A VSSA 8f
CWPLATE PLATE VSSA 3f
CWSUM SUM VSSA 4f
CWTOP TOP VSSA 3f
CWNEAR NEAR VSSA 6f
CWFAR FAR VSSA 10f
CWFAR1 FAR1 VSSA 2f
CWFAR2 FAR2 VSSA 3f
CWFAR3 FAR3 VSSA 5f
CWOUT OUT VSSA 10f
.ends col_accum
