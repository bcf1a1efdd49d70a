* comparator rig: bias, references, inputs, drivers and both comparators
.include ../circuits/driver.sp
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp

.param period=192n
.param vrefp=1.25 vcm=0.85 vrefn=0.45
.param pre_u=-0.3 pre_l=0.3
.param vu=0.1 vl=-0.1

* supplies, one ammeter per comparator
VDD VDDA 0 {vdd}
VIU VDDA VDDU 0
VIL VDDA VDDL 0

* bias, with the gate load of the three amplifier sources
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
CBP VBP 0 10p

* references through 1 kOhm
VRP RPS 0 {vrefp}
RRP RPS REFP 1k
CRP REFP 0 200f
VRC RCS 0 {vcm}
RRC RCS VCM 1k
CRC VCM 0 200f
VRN RNS 0 {vrefn}
RRN RNS REFN 1k
CRN REFN 0 200f

* inputs start far from the trip point and move to the level under test during the second auto-zero
* P and R are split by 100 mV so that their average is what gets compared
VPU PUS 0 PWL(0 {vcm+pre_u+0.05} {4*period+20n} {vcm+pre_u+0.05} {4*period+21n} {vcm+vu+0.05})
RPU PUS PU 1k
CPU PU 0 200f
VRU RUS 0 PWL(0 {vcm+pre_u-0.05} {4*period+20n} {vcm+pre_u-0.05} {4*period+21n} {vcm+vu-0.05})
RRU RUS RU 1k
CRU RU 0 200f
VPL PLS 0 PWL(0 {vcm+pre_l+0.05} {4*period+20n} {vcm+pre_l+0.05} {4*period+21n} {vcm+vl+0.05})
RPL PLS PL 1k
CPL PL 0 200f
VRL RLS 0 PWL(0 {vcm+pre_l-0.05} {4*period+20n} {vcm+pre_l-0.05} {4*period+21n} {vcm+vl-0.05})
RRL RLS RL 1k
CRL RL 0 200f
VUS US 0 {vcm}
RUS US UIN 1k
CUS UIN 0 200f

* controller outputs, 1 ns edges through 1 kOhm
* auto-zero, compare at 3T, auto-zero at 4T and 5T, compare at 6T
* the latch strobe runs from falling clock edge to falling clock edge, as the controller drives it
VEN ENS 0 PWL(0 0 1n 0 2n {vdd})
VAZ AZS 0 PWL(0 0 1n 0 2n {vdd} {3*period} {vdd} {3*period+1n} 0 {4*period} 0 {4*period+1n} {vdd} {6*period} {vdd} {6*period+1n} 0)
VCT CTS 0 PWL(0 0 {3*period} 0 {3*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0 {6*period} 0 {6*period+1n} {vdd})
VPR PRS 0 PWL(0 0 {3*period} 0 {3*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0 {6*period} 0 {6*period+1n} {vdd})
VLAT LATS 0 PWL(0 0 {3.5*period} 0 {3.5*period+1n} {vdd} {4.5*period} {vdd} {4.5*period+1n} 0 {6.5*period} 0 {6.5*period+1n} {vdd})
VOFF OFFS 0 0
REN ENS CEN 1k
RAZ AZS CAZ 1k
RCT CTS CCT 1k
RPR PRS CPR 1k
RLAT LATS CLAT 1k
ROFF OFFS COFF 1k

* drivers, one per control as in the column
XDEN VDDA 0 CEN EN ENB col_drv_tg
XDAZR VDDA 0 CAZ AZR col_drv_sum
XDAZ VDDA 0 CAZ AZ AZB col_drv_tg
XDCT VDDA 0 CCT CT CTB col_drv_tg
XDPR VDDA 0 CPR PR PRB col_drv_tg
XDZR VDDA 0 COFF ZR ZRB col_drv_tg
XDUU VDDA 0 COFF UU UUB col_drv_tg
XDRR VDDA 0 COFF RR RRB col_drv_tg
XDLAT VDDA 0 CLAT LAT LATB col_drv_tg

* upper comparator, VT = VREFP
XPAU VDDU 0 VBPC ENB XU YU col_preamp
XCU VDDU 0 VCM REFP PU RU UIN XU YU AZR AZ AZB CT CTB PR PRB ZR ZRB UU UUB RR RRB LATB OUTU col_comp

* lower comparator, VT = VREFN
XPAL VDDL 0 VBPC ENB XL YL col_preamp
XCL VDDL 0 VCM REFN PL RL UIN XL YL AZR AZ AZB CT CTB PR PRB ZR ZRB UU UUB RR RRB LATB OUTL col_comp

* controller input and wiring
COU OUTU 0 10f
COL OUTL 0 10f

* the latch regenerates in well under 1 ns; a tight truncation limit keeps the solver from stepping over it
.option trtol=1
