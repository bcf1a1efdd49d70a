accum: accumulator gain over a full-scale bit plane, with the controller and the bench pixel
.include ../circuits/accumulator.sp
.include ../circuits/amplifier.sp
.include ../circuits/adder.sp
.include ../circuits/preamp.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/driver.sp
.include pixel.sp
.include ../build/accum/pixels.inc

* No device bypass here. With bypass=1 the gain error of one sample moved by up to 0.15 LSB between
* amplifiers that settle alike, while runs without it agree with reltol=1e-4 to 0.003 LSB.
* The default time step is kept. At xtrtol=3, as in the column rig, the full-scale gain moved by up to
* 0.25 % at H = 1 (ff_hot) against the default, through the lines and P read at phase ends.
.option bypass=0

VDDA VDDA 0 {vdd}
VREFP0 VREFPS 0 1.25
RREFP VREFPS VREFP 50
CREFP VREFP 0 5p
VCM0 VCMS 0 0.85
RCM VCMS VCM 50
CCM VCM 0 5p
VREFN0 VREFNS 0 0.45
RREFN VREFNS VREFN 50
CREFN VREFN 0 5p
VPIX VPIX 0 3.3
IBSINK VPIX VBSINK 20u
XKB VBSINK VBSINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, reset and controller
VCLK clock_source 0 PULSE(0 {vdd} 192.3077n 1n 1n 95.1538n 192.3077n)
RCLK clock_source clock_line 1k
CCLK clock_line 0 50f
VRST reset_source 0 PWL(0 0 2.45u 0 2.451u {vdd})
RRST reset_source reset_line 1k
CRST reset_line 0 50f
Abridge_in [clock_line reset_line CMP_HIGH CMP_LOW] [clk rst_n decision_high decision_low] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
Aharness [clk rst_n decision_high decision_low]
+ [ acc_r acc_s acc_z acc_fb acc_n acc_t acc_fo acc_fz acc_h1 acc_h2 acc_h3 a_i1 a_i3 a_z a_p a_n a_o
+ a_fb a_b a_co a_cz b_i1 b_i3 b_z b_p b_n b_o b_fb b_b b_co b_cz cmp_en cmp_az cmp_ct cmp_pr
+ cmp_zr cmp_uu cmp_rr cmp_lat select7 select6 select5 select4 select3 select2 select1 select0 ] harness
.model harness d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/column_harness.vvp" "+vectors+$ROOT/build/accum/column_vectors.hex"]

* controls of the accumulator, adder A and the comparators through 1 kOhm and the drivers
.include reset_state.inc
Abridge_out [acc_r acc_s acc_z_held acc_fb_held acc_n_held acc_t_held acc_fo acc_fz_held acc_h1 acc_h2 acc_h3
+ a_i1 a_i3 a_z_held a_p a_n a_o a_fb_held a_b_held a_co a_cz_held cmp_en cmp_az cmp_ct cmp_pr cmp_zr cmp_uu
+ cmp_rr cmp_lat]
+ [acc_r_v acc_s_v acc_z_v acc_fb_v acc_n_v acc_t_v acc_fo_v acc_fz_v acc_h1_v acc_h2_v acc_h3_v
+ a_i1_v a_i3_v a_z_v a_p_v a_n_v a_o_v a_fb_v a_b_v a_co_v a_cz_v cmp_en_v cmp_az_v cmp_ct_v
+ cmp_pr_v cmp_zr_v cmp_uu_v cmp_rr_v cmp_lat_v] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Racc_r acc_r_v acc_r_in 1k
Racc_s acc_s_v acc_s_in 1k
Racc_z acc_z_v acc_z_in 1k
Racc_fb acc_fb_v acc_fb_in 1k
Racc_n acc_n_v acc_n_in 1k
Racc_t acc_t_v acc_t_in 1k
Racc_fo acc_fo_v acc_fo_in 1k
Racc_fz acc_fz_v acc_fz_in 1k
Racc_h1 acc_h1_v acc_h1_in 1k
Racc_h2 acc_h2_v acc_h2_in 1k
Racc_h3 acc_h3_v acc_h3_in 1k
Ra_i1 a_i1_v a_i1_in 1k
Ra_i3 a_i3_v a_i3_in 1k
Ra_z a_z_v a_z_in 1k
Ra_p a_p_v a_p_in 1k
Ra_n a_n_v a_n_in 1k
Ra_o a_o_v a_o_in 1k
Ra_fb a_fb_v a_fb_in 1k
Ra_b a_b_v a_b_in 1k
Ra_co a_co_v a_co_in 1k
Ra_cz a_cz_v a_cz_in 1k
Rcmp_en cmp_en_v cmp_en_in 1k
Rcmp_az cmp_az_v cmp_az_in 1k
Rcmp_ct cmp_ct_v cmp_ct_in 1k
Rcmp_pr cmp_pr_v cmp_pr_in 1k
Rcmp_zr cmp_zr_v cmp_zr_in 1k
Rcmp_uu cmp_uu_v cmp_uu_in 1k
Rcmp_rr cmp_rr_v cmp_rr_in 1k
Rcmp_lat cmp_lat_v cmp_lat_in 1k
Abridge_row [select7 select6 select5 select4 select3 select2 select1 select0] [row7_v row6_v row5_v row4_v row3_v row2_v row1_v row0_v] row_out
.model row_out dac_bridge out_low=0 out_high=3.3 t_rise=1n t_fall=1n
Rrow7 row7_v ROW7 1k
Rrow6 row6_v ROW6 1k
Rrow5 row5_v ROW5 1k
Rrow4 row4_v ROW4 1k
Rrow3 row3_v ROW3 1k
Rrow2 row2_v ROW2 1k
Rrow1 row1_v ROW1 1k
Rrow0 row0_v ROW0 1k
XDacc_r VDDA 0 acc_r_in acc_r_en acc_r_enb col_drv_tg
XDacc_s VDDA 0 acc_s_in acc_s_en acc_s_enb col_drv_tg
XDacc_z VDDA 0 acc_z_in acc_z_en acc_z_enb col_drv_tg
XDacc_fb VDDA 0 acc_fb_in acc_fb_en col_drv_sum
XDacc_n VDDA 0 acc_n_in acc_n_en col_drv_sum
XDacc_t VDDA 0 acc_t_in acc_t_en col_drv_sum
XDacc_fo VDDA 0 acc_fo_in acc_fo_en acc_fo_enb col_drv_tg
XDacc_fz VDDA 0 acc_fz_in acc_fz_en acc_fz_enb col_drv_tg
XDacc_h1 VDDA 0 acc_h1_in acc_h1_en acc_h1_enb col_drv_tg
XDacc_h2 VDDA 0 acc_h2_in acc_h2_en acc_h2_enb col_drv_tg
XDacc_h3 VDDA 0 acc_h3_in acc_h3_en acc_h3_enb col_drv_tg
XDa_i1 VDDA 0 a_i1_in a_i1_en a_i1_enb col_drv_tg
XDa_i3 VDDA 0 a_i3_in a_i3_en a_i3_enb col_drv_tg
XDa_z VDDA 0 a_z_in a_z_en a_z_enb col_drv_tg
XDa_p VDDA 0 a_p_in a_p_en a_p_enb col_drv_tg
XDa_n VDDA 0 a_n_in a_n_en a_n_enb col_drv_tg
XDa_o VDDA 0 a_o_in a_o_en a_o_enb col_drv_tg
XDa_fb VDDA 0 a_fb_in a_fb_en col_drv_sum
XDa_b VDDA 0 a_b_in a_b_en col_drv_sum
XDa_co VDDA 0 a_co_in a_co_en a_co_enb col_drv_tg
XDa_cz VDDA 0 a_cz_in a_cz_en a_cz_enb col_drv_tg
XDcmp_en VDDA 0 cmp_en_in cmp_en_en cmp_en_enb col_drv_tg
XDcmp_az_rst VDDA 0 cmp_az_in cmp_az_rst col_drv_sum
XDcmp_az VDDA 0 cmp_az_in cmp_az_en cmp_az_enb col_drv_tg
XDcmp_ct VDDA 0 cmp_ct_in cmp_ct_en cmp_ct_enb col_drv_tg
XDcmp_pr VDDA 0 cmp_pr_in cmp_pr_en cmp_pr_enb col_drv_tg
XDcmp_zr VDDA 0 cmp_zr_in cmp_zr_en cmp_zr_enb col_drv_tg
XDcmp_uu VDDA 0 cmp_uu_in cmp_uu_en cmp_uu_enb col_drv_tg
XDcmp_rr VDDA 0 cmp_rr_in cmp_rr_en cmp_rr_enb col_drv_tg
XDcmp_lat VDDA 0 cmp_lat_in cmp_lat_en cmp_lat_enb col_drv_tg

* accumulator, amplifier and bias
XBIAS VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XACC VDDA 0 VCM COLR COLS SUMP P
+ acc_r_en acc_r_enb acc_s_en acc_s_enb acc_z_en acc_z_enb acc_fb_en acc_n_en acc_t_en acc_fo_en acc_fo_enb
+ acc_fz_en acc_fz_enb acc_h1_en acc_h1_enb acc_h2_en acc_h2_enb acc_h3_en acc_h3_enb col_accum
XAMP VDDA 0 VBP VBCP VBCN SUMP P col_amp

* P loaded as in the column
* Adder A's C1 and both comparators' Ca reach P in P1 of each cycle only, and adder A and the
* comparators run on their own decisions. Adder B is left out, so R (its output) sits on VCM.
XADDA VDDA 0 VREFP VCM VREFN P R SUMA U
+ a_i1_en a_i1_enb a_i3_en a_i3_enb a_z_en a_z_enb a_p_en a_p_enb a_n_en a_n_enb
+ a_o_en a_o_enb a_fb_en a_b_en a_co_en a_co_enb a_cz_en a_cz_enb col_adder
XAMPA VDDA 0 VBP VBCP VBCN SUMA U col_amp
XPREH VDDA 0 VBPC cmp_en_enb XH YH col_preamp
XCMPH VDDA 0 VCM VREFP P R U XH YH cmp_az_rst cmp_az_en cmp_az_enb cmp_ct_en cmp_ct_enb
+ cmp_pr_en cmp_pr_enb cmp_zr_en cmp_zr_enb cmp_uu_en cmp_uu_enb cmp_rr_en cmp_rr_enb cmp_lat_enb CMP_HIGH col_comp
XPREL VDDA 0 VBPC cmp_en_enb XL YL col_preamp
XCMPL VDDA 0 VCM VREFN P R U XL YL cmp_az_rst cmp_az_en cmp_az_enb cmp_ct_en cmp_ct_enb
+ cmp_pr_en cmp_pr_enb cmp_zr_en cmp_zr_enb cmp_uu_en cmp_uu_enb cmp_rr_en cmp_rr_enb cmp_lat_enb CMP_LOW col_comp
VRES0 RESS 0 0.85
RRES RESS R 50
CRES R 0 1p
CWP P 0 15f
CWU U 0 15f

XPIX VPIX 0 VBSINK VRST PIXRST PIXSHR PIXSHS COLR COLS ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 pixel_column

.control
set num_threads=1
save v(p) v(colr) v(cols)
tran 1n 25018n 0 20n
* P_1 held at the end of phase 16 of each conversion; the lines at the end of each slot's phi2
meas tran held0 find v(p) at=5767.231n
meas tran held1 find v(p) at=24998.001n
meas tran reset_line0 find v(colr) at=22113.386n
meas tran signal_line0 find v(cols) at=22113.386n
meas tran reset_line1 find v(colr) at=22498.001n
meas tran signal_line1 find v(cols) at=22498.001n
meas tran reset_line2 find v(colr) at=22882.616n
meas tran signal_line2 find v(cols) at=22882.616n
meas tran reset_line3 find v(colr) at=23267.232n
meas tran signal_line3 find v(cols) at=23267.232n
let ideal = (reset_line0 - signal_line0 + reset_line1 - signal_line1 + reset_line2 - signal_line2 + reset_line3 - signal_line3) / 8
let gain = (held1 - held0) / ideal
let gain_error_lsb = abs(gain - 1) * 120
echo "held_zero_v = $&held0"
echo "held_full_v = $&held1"
echo "ideal_step_v = $&ideal"
echo "gain_error_lsb = $&gain_error_lsb"
.endc
.end
