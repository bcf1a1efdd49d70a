* readout column top
.subckt col_column VDDA VSSA VREFP VCM VREFN COLR COLS CMP_HIGH CMP_LOW
+ acc_r acc_s acc_z acc_fb acc_n acc_t acc_fo acc_fz acc_h1 acc_h2 acc_h3
+ a_i1 a_i3 a_z a_p a_n a_o a_fb a_b a_co a_cz
+ b_i1 b_i3 b_z b_p b_n b_o b_fb b_b b_co b_cz
+ cmp_en cmp_az cmp_ct cmp_pr cmp_zr cmp_uu cmp_rr cmp_lat

* bias
XBIAS VDDA VSSA VBP VBCP VBCN VBN VBPC col_bias

* accumulator
XACC VDDA VSSA VCM COLR COLS SUMP P
+ acc_r_en acc_r_enb acc_s_en acc_s_enb acc_z_en acc_z_enb acc_fb_en acc_n_en acc_t_en
+ acc_fo_en acc_fo_enb acc_fz_en acc_fz_enb
+ acc_h1_en acc_h1_enb acc_h2_en acc_h2_enb acc_h3_en acc_h3_enb col_accum
XAMPP VDDA VSSA VBP VBCP VBCN SUMP P col_amp

* adder A, u = P + r - d1 Vr
XADDA VDDA VSSA VREFP VCM VREFN P R SUMA U
+ a_i1_en a_i1_enb a_i3_en a_i3_enb a_z_en a_z_enb a_p_en a_p_enb a_n_en a_n_enb
+ a_o_en a_o_enb a_fb_en a_b_en a_co_en a_co_enb a_cz_en a_cz_enb col_adder
XAMPA VDDA VSSA VBP VBCP VBCN SUMA U col_amp

* adder B, r = 2u - d2 Vr
XADDB VDDA VSSA VREFP VCM VREFN U U SUMB R
+ b_i1_en b_i1_enb b_i3_en b_i3_enb b_z_en b_z_enb b_p_en b_p_enb b_n_en b_n_enb
+ b_o_en b_o_enb b_fb_en b_b_en b_co_en b_co_enb b_cz_en b_cz_enb col_adder
XAMPB VDDA VSSA VBP VBCP VBCN SUMB R col_amp

* comparators at VCM + Vr/4 (upper) and VCM - Vr/4 (lower)
XPREH VDDA VSSA VBPC cmp_en_enb XH YH col_preamp
XCMPH VDDA VSSA VCM VREFP P R U XH YH cmp_az_rst cmp_az_en cmp_az_enb cmp_ct_en cmp_ct_enb
+ cmp_pr_en cmp_pr_enb cmp_zr_en cmp_zr_enb cmp_uu_en cmp_uu_enb cmp_rr_en cmp_rr_enb cmp_lat_enb CMP_HIGH col_comp
XPREL VDDA VSSA VBPC cmp_en_enb XL YL col_preamp
XCMPL VDDA VSSA VCM VREFN P R U XL YL cmp_az_rst cmp_az_en cmp_az_enb cmp_ct_en cmp_ct_enb
+ cmp_pr_en cmp_pr_enb cmp_zr_en cmp_zr_enb cmp_uu_en cmp_uu_enb cmp_rr_en cmp_rr_enb cmp_lat_enb CMP_LOW col_comp

* summing-node drivers
XDACCFB VDDA VSSA acc_fb acc_fb_en col_drv_sum
XDACCN VDDA VSSA acc_n acc_n_en col_drv_sum
XDACCT VDDA VSSA acc_t acc_t_en col_drv_sum
XDAFB VDDA VSSA a_fb a_fb_en col_drv_sum
XDAB VDDA VSSA a_b a_b_en col_drv_sum
XDBFB VDDA VSSA b_fb b_fb_en col_drv_sum
XDBB VDDA VSSA b_b b_b_en col_drv_sum

* plate drivers
XDACCR VDDA VSSA acc_r acc_r_en acc_r_enb col_drv_tg
XDACCS VDDA VSSA acc_s acc_s_en acc_s_enb col_drv_tg
XDACCZ VDDA VSSA acc_z acc_z_en acc_z_enb col_drv_tg
XDACCFO VDDA VSSA acc_fo acc_fo_en acc_fo_enb col_drv_tg
XDACCFZ VDDA VSSA acc_fz acc_fz_en acc_fz_enb col_drv_tg
XDACCH1 VDDA VSSA acc_h1 acc_h1_en acc_h1_enb col_drv_tg
XDACCH2 VDDA VSSA acc_h2 acc_h2_en acc_h2_enb col_drv_tg
XDACCH3 VDDA VSSA acc_h3 acc_h3_en acc_h3_enb col_drv_tg
XDAI1 VDDA VSSA a_i1 a_i1_en a_i1_enb col_drv_tg
XDAI3 VDDA VSSA a_i3 a_i3_en a_i3_enb col_drv_tg
XDAZ VDDA VSSA a_z a_z_en a_z_enb col_drv_tg
XDAP VDDA VSSA a_p a_p_en a_p_enb col_drv_tg
XDAN VDDA VSSA a_n a_n_en a_n_enb col_drv_tg
XDAO VDDA VSSA a_o a_o_en a_o_enb col_drv_tg
XDACO VDDA VSSA a_co a_co_en a_co_enb col_drv_tg
XDACZ VDDA VSSA a_cz a_cz_en a_cz_enb col_drv_tg
XDBI1 VDDA VSSA b_i1 b_i1_en b_i1_enb col_drv_tg
XDBI3 VDDA VSSA b_i3 b_i3_en b_i3_enb col_drv_tg
XDBZ VDDA VSSA b_z b_z_en b_z_enb col_drv_tg
XDBP VDDA VSSA b_p b_p_en b_p_enb col_drv_tg
XDBN VDDA VSSA b_n b_n_en b_n_enb col_drv_tg
XDBO VDDA VSSA b_o b_o_en b_o_enb col_drv_tg
XDBCO VDDA VSSA b_co b_co_en b_co_enb col_drv_tg
XDBCZ VDDA VSSA b_cz b_cz_en b_cz_enb col_drv_tg
XDCMPAZR VDDA VSSA cmp_az cmp_az_rst col_drv_sum
XDCMPEN VDDA VSSA cmp_en cmp_en_en cmp_en_enb col_drv_tg
XDCMPAZ VDDA VSSA cmp_az cmp_az_en cmp_az_enb col_drv_tg
XDCMPCT VDDA VSSA cmp_ct cmp_ct_en cmp_ct_enb col_drv_tg
XDCMPPR VDDA VSSA cmp_pr cmp_pr_en cmp_pr_enb col_drv_tg
XDCMPZR VDDA VSSA cmp_zr cmp_zr_en cmp_zr_enb col_drv_tg
XDCMPUU VDDA VSSA cmp_uu cmp_uu_en cmp_uu_enb col_drv_tg
XDCMPRR VDDA VSSA cmp_rr cmp_rr_en cmp_rr_enb col_drv_tg
XDCMPLAT VDDA VSSA cmp_lat cmp_lat_en cmp_lat_enb col_drv_tg

* estimated wire loads between blocks
CWP P VSSA 15f
CWU U VSSA 15f
CWR R VSSA 15f
.ends col_column
