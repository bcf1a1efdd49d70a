* bench pixel: eight rows of one column, photodiode, global shutter into reset and signal memories, native followers

* one pixel
* Reset and shutters are thick-oxide NMOS driven to 3.3 V. The reset level of 1.35 V leaves them
* about 2 V of overdrive, where the first reference needs PMOS for a reset near its supply.
.subckt pixel VPIX VSSPIX VRST RST SHR SHS ROW COLR COLS PD
XD VSSPIX PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16 $ n+ in p-well photodiode, 4 x 4 um, 15 fF at 1 V
XRST PD RST VRST VSSPIX sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least charge on the diode
XSHR MR SHR PD VSSPIX sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as the reset switch
XSHS MS SHS PD VSSPIX sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as the reset switch
CMR MR VSSPIX 50f
CMS MS VSSPIX 50f
XR VPIX VSSPIX MR ROW COLR pixel_follower
XS VPIX VSSPIX MS ROW COLS pixel_follower
.ends pixel

* follower and row select
.subckt pixel_follower VPIX VSSPIX MEM ROW LINE
* Native 3.3 V follower, since a standard-Vt 1.8 V one delivers only about 0.6 V of swing at ss_cold and 1.62 V.
XF VPIX MEM SRC VSSPIX sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSEL SRC ROW LINE VSSPIX sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pixel_follower

.subckt pixel_column VPIX VSSPIX VBSINK VRST RST SHR SHS COLR COLS
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7
XP0 VPIX VSSPIX VRST RST SHR SHS ROW0 COLR COLS PD0 pixel
XP1 VPIX VSSPIX VRST RST SHR SHS ROW1 COLR COLS PD1 pixel
XP2 VPIX VSSPIX VRST RST SHR SHS ROW2 COLR COLS PD2 pixel
XP3 VPIX VSSPIX VRST RST SHR SHS ROW3 COLR COLS PD3 pixel
XP4 VPIX VSSPIX VRST RST SHR SHS ROW4 COLR COLS PD4 pixel
XP5 VPIX VSSPIX VRST RST SHR SHS ROW5 COLR COLS PD5 pixel
XP6 VPIX VSSPIX VRST RST SHR SHS ROW6 COLR COLS PD6 pixel
XP7 VPIX VSSPIX VRST RST SHR SHS ROW7 COLR COLS PD7 pixel

* line sinks and line capacitance
* 20 uA slews a 1 pF line by 0.8 V in 40 ns, well inside phi1.
XKR COLR VBSINK VSSPIX VSSPIX sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKS COLS VBSINK VSSPIX VSSPIX sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CLR COLR VSSPIX 1p
CLS COLS VSSPIX 1p
.ends pixel_column
