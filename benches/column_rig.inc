* column rig: bench pixel, readout column and controller in d_cosim
* The controller reads its vectors from column_vectors.hex in the run folder, which the deck copies in.
.include ../circuits/column.sp
.include pixel.sp

* solver
* No device bypass, because it moved the raw words by up to 11 counts against a run without it.
* KLU factors the column's matrix in about a third of the sparse solver's time. ngspice drops
* trtol to 1 once XSPICE devices are present, which doubles the time points; at 7 the comparator
* latches of the schematic column did not regenerate, at 3 they do at every corner.
.option bypass=0 klu xtrtol=3

* supplies and references
* The references come from the chip through 50 Ohm and its local decoupling.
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

* pixel supply and line sink bias, left out of the column's power
VPIX VPIX 0 3.3
IBSINK VPIX VBSINK 20u
XKB VBSINK VBSINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 5.2 MHz clock and reset through 1 kOhm
* Reset is released at 2.45 us, and conversion 0 starts at the next rising edge (2.5 us), from which
* the bench pixel's exposures are timed.
VCLK clock_source 0 PULSE(0 {vdd} 192.3077n 1n 1n 95.1538n 192.3077n)
RCLK clock_source clock_line 1k
CCLK clock_line 0 50f
VRST reset_source 0 PWL(0 0 2.45u 0 2.451u {vdd})
RRST reset_source reset_line 1k
CRST reset_line 0 50f
Abridge_in [clock_line reset_line CMP_HIGH CMP_LOW] [clk rst_n decision_high decision_low] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* controller
Aharness [clk rst_n decision_high decision_low]
+ [ acc_r acc_s acc_z acc_fb acc_n acc_t acc_fo acc_fz acc_h1 acc_h2 acc_h3 a_i1 a_i3 a_z a_p a_n a_o
+ a_fb a_b a_co a_cz b_i1 b_i3 b_z b_p b_n b_o b_fb b_b b_co b_cz cmp_en cmp_az cmp_ct cmp_pr
+ cmp_zr cmp_uu cmp_rr cmp_lat select7 select6 select5 select4 select3 select2 select1 select0 ] harness
.model harness d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/column_harness.vvp"]

* reset state at the operating point
.include reset_state.inc

* controls to the column's drivers and rows to the pixels, through 1 kOhm
Abridge_out [acc_r acc_s acc_z_held acc_fb_held acc_n_held acc_t_held acc_fo acc_fz_held acc_h1 acc_h2 acc_h3 a_i1 a_i3 a_z_held a_p a_n a_o a_fb_held a_b_held a_co a_cz_held b_i1 b_i3 b_z_held b_p b_n b_o b_fb_held b_b_held b_co b_cz_held cmp_en cmp_az cmp_ct cmp_pr cmp_zr cmp_uu cmp_rr cmp_lat]
+ [acc_r_v acc_s_v acc_z_v acc_fb_v acc_n_v acc_t_v acc_fo_v acc_fz_v acc_h1_v acc_h2_v acc_h3_v a_i1_v a_i3_v a_z_v a_p_v a_n_v a_o_v a_fb_v a_b_v a_co_v a_cz_v b_i1_v b_i3_v b_z_v b_p_v b_n_v b_o_v b_fb_v b_b_v b_co_v b_cz_v cmp_en_v cmp_az_v cmp_ct_v cmp_pr_v cmp_zr_v cmp_uu_v cmp_rr_v cmp_lat_v] logic_out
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
Rb_i1 b_i1_v b_i1_in 1k
Rb_i3 b_i3_v b_i3_in 1k
Rb_z b_z_v b_z_in 1k
Rb_p b_p_v b_p_in 1k
Rb_n b_n_v b_n_in 1k
Rb_o b_o_v b_o_in 1k
Rb_fb b_fb_v b_fb_in 1k
Rb_b b_b_v b_b_in 1k
Rb_co b_co_v b_co_in 1k
Rb_cz b_cz_v b_cz_in 1k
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

* column and pixels
XCOL VDDA 0 VREFP VCM VREFN COLR COLS CMP_HIGH CMP_LOW
+ acc_r_in acc_s_in acc_z_in acc_fb_in acc_n_in acc_t_in acc_fo_in acc_fz_in acc_h1_in acc_h2_in acc_h3_in
+ a_i1_in a_i3_in a_z_in a_p_in a_n_in a_o_in a_fb_in a_b_in a_co_in a_cz_in b_i1_in b_i3_in b_z_in
+ b_p_in b_n_in b_o_in b_fb_in b_b_in b_co_in b_cz_in cmp_en_in cmp_az_in cmp_ct_in cmp_pr_in
+ cmp_zr_in cmp_uu_in cmp_rr_in cmp_lat_in col_column
XPIX VPIX 0 VBSINK VRST PIXRST PIXSHR PIXSHS COLR COLS ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 pixel_column

