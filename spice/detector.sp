* detector

.subckt detector ip in qp qn det_sel0 det_sel1 chop det_p det_n vdd vss

* input inverters, one per pin so that every buffer output sees the same load
Nrx_ip_p ip_b ip vdd vdd pmos_lvt nfin=2 l=21n ; drives three switches
Nrx_ip_n ip_b ip vss vss nmos_lvt nfin=2 l=21n ; drives three switches
Nrx_in_p in_b in vdd vdd pmos_lvt nfin=2 l=21n ; drives three switches
Nrx_in_n in_b in vss vss nmos_lvt nfin=2 l=21n ; drives three switches
Nrx_qp_p qp_b qp vdd vdd pmos_lvt nfin=2 l=21n ; drives three switches
Nrx_qp_n qp_b qp vss vss nmos_lvt nfin=2 l=21n ; drives three switches
Nrx_qn_p qn_b qn vdd vdd pmos_lvt nfin=2 l=21n ; drives three switches
Nrx_qn_n qn_b qn vss vss nmos_lvt nfin=2 l=21n ; drives three switches

* mode and chop decode
Ndc_s0_p sel0_n det_sel0 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_s0_n sel0_n det_sel0 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_s1_p xor_n det_sel1 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_s1_n xor_n det_sel1 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_s1b_p xor_on xor_n vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_s1b_n xor_on xor_n vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_ch_p chop_n chop vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_ch_n chop_n chop vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_q_p1 dc_q_m sel0_n vdd vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_q_p2 pick_q det_sel1 dc_q_m vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_q_n1 pick_q sel0_n vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_q_n2 pick_q det_sel1 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_qn_p pick_i pick_q vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_qn_n pick_i pick_q vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e0_p1 dc_e0_m pick_q vdd vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e0_p2 en0 chop dc_e0_m vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e0_n1 en0 pick_q vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e0_n2 en0 chop vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e1_p1 dc_e1_m pick_q vdd vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e1_p2 en1 chop_n dc_e1_m vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e1_n1 en1 pick_q vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e1_n2 en1 chop_n vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e2_p1 dc_e2_m pick_i vdd vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e2_p2 en2 chop dc_e2_m vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e2_n1 en2 pick_i vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e2_n2 en2 chop vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e3_p1 dc_e3_m pick_i vdd vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e3_p2 en3 chop_n dc_e3_m vdd pmos_lvt nfin=2 l=21n ; static select, minimum
Ndc_e3_n1 en3 pick_i vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e3_n2 en3 chop_n vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e0n_p en0_n en0 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e0n_n en0_n en0 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e1n_p en1_n en1 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e1n_n en1_n en1 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e2n_p en2_n en2 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e2n_n en2_n en2 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e3n_p en3_n en3 vdd vdd pmos_lvt nfin=1 l=21n ; static select, minimum
Ndc_e3n_n en3_n en3 vss vss nmos_lvt nfin=1 l=21n ; static select, minimum

* operand select
* x carries i (or q for duty of q), swapped by chop, and y carries q in xor mode or a
* constant otherwise, and spare off switches give every pin and bus the same loading
Nmx_x_t0_n x_t en0 ip_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t0_p x_t en0_n ip_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t1_n x_t en1 in_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t1_p x_t en1_n in_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t2_n x_t en2 qp_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t2_p x_t en2_n qp_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t3_n x_t en3 qn_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_t3_p x_t en3_n qn_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c0_n x_c en0 in_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c0_p x_c en0_n in_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c1_n x_c en1 ip_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c1_p x_c en1_n ip_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c2_n x_c en2 qn_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c2_p x_c en2_n qn_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c3_n x_c en3 qp_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_x_c3_p x_c en3_n qp_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_t0_n y_t xor_on qp_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_t0_p y_t xor_n qp_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_t1_n y_t xor_n vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_t1_p y_t xor_on vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_c0_n y_c xor_on qn_b vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_c0_p y_c xor_n qn_b vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_c1_n y_c xor_n vdd vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_c1_p y_c xor_on vdd vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_t_spare2_n y_t vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_t_spare2_p y_t vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_t_spare3_n y_t vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_t_spare3_p y_t vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_c_spare2_n y_c vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_c_spare2_p y_c vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_c_spare3_n y_c vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmy_y_c_spare3_p y_c vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_ip_b_spare_n ip_b vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_ip_b_spare_p ip_b vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_in_b_spare_n in_b vss vss vss nmos_lvt nfin=1 l=21n ; minimum, light bus
Nmx_in_b_spare_p in_b vdd vss vdd pmos_lvt nfin=1 l=21n ; minimum, light bus

* restore
Nrs_x_t_p x_tr x_t vdd vdd pmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_x_t_n x_tr x_t vss vss nmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_x_c_p x_cr x_c vdd vdd pmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_x_c_n x_cr x_c vss vss nmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_y_t_p y_tr y_t vdd vdd pmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_y_t_n y_tr y_t vss vss nmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_y_c_p y_cr y_c vdd vdd pmos_lvt nfin=2 l=21n ; drives two xnor inputs
Nrs_y_c_n y_cr y_c vss vss nmos_lvt nfin=2 l=21n ; drives two xnor inputs

* xnor per path, each branch built in both stacking orders so x and y see equal delay
Nxp_n0a z_p x_tr xp_nm0 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n0b xp_nm0 y_cr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n1a z_p y_cr xp_nm1 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n1b xp_nm1 x_tr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n2a z_p x_cr xp_nm2 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n2b xp_nm2 y_tr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n3a z_p y_tr xp_nm3 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_n3b xp_nm3 x_cr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p00a xp_pm0 x_tr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p01a xp_pm0 y_cr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p00b z_p x_cr xp_pm0 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p01b z_p y_tr xp_pm0 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p10a xp_pm1 x_cr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p11a xp_pm1 y_tr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p10b z_p x_tr xp_pm1 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxp_p11b z_p y_cr xp_pm1 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n0a z_n x_cr xn_nm0 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n0b xn_nm0 y_cr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n1a z_n y_cr xn_nm1 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n1b xn_nm1 x_cr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n2a z_n x_tr xn_nm2 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n2b xn_nm2 y_tr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n3a z_n y_tr xn_nm3 vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_n3b xn_nm3 x_tr vss vss nmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p00a xn_pm0 x_cr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p01a xn_pm0 y_cr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p00b z_n x_tr xn_pm0 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p01b z_n y_tr xn_pm0 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p10a xn_pm1 x_tr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p11a xn_pm1 y_tr vdd vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p10b z_n x_cr xn_pm1 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two
Nxn_p11b z_n y_cr xn_pm1 vdd pmos_lvt nfin=1 l=21n ; minimum, branches split in two

* drivers
Ndr_p_p d_p z_p vdd vdd pmos_lvt nfin=4 l=21n ; well below the 10k of the first section
Ndr_p_n d_p z_p vss vss nmos_lvt nfin=4 l=21n ; well below the 10k of the first section
Ndr_n_p d_n z_n vdd vdd pmos_lvt nfin=4 l=21n ; well below the 10k of the first section
Ndr_n_n d_n z_n vss vss nmos_lvt nfin=4 l=21n ; well below the 10k of the first section

* output swap
Nsw_a0_n f_p chop_n d_n vss nmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_a0_p f_p chop d_n vdd pmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_b0_n f_n chop_n d_p vss nmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_b0_p f_n chop d_p vdd pmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_a1_n f_p chop d_p vss nmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_a1_p f_p chop_n d_p vdd pmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_b1_n f_n chop d_n vss nmos_lvt nfin=4 l=21n ; near 1k in series with 10k
Nsw_b1_p f_n chop_n d_n vdd pmos_lvt nfin=4 l=21n ; near 1k in series with 10k

* two rc sections, 1.5 ns each, the second large against comparator kickback
R1_p f_p s_p {10k*rscale}
C1_p s_p vss {150f*cscale}
R2_p s_p det_p {15k*rscale}
C2_p det_p vss {100f*cscale}
R1_n f_n s_n {10k*rscale}
C1_n s_n vss {150f*cscale}
R2_n s_n det_n {15k*rscale}
C2_n det_n vss {100f*cscale}

* wiring
Cw_ip_b ip_b vss {cwire}
Cw_in_b in_b vss {cwire}
Cw_qp_b qp_b vss {cwire}
Cw_qn_b qn_b vss {cwire}
Cw_sel0_n sel0_n vss {cwire}
Cw_xor_n xor_n vss {cwire}
Cw_xor_on xor_on vss {cwire}
Cw_chop_n chop_n vss {cwire}
Cw_dc_q_m dc_q_m vss {cwire}
Cw_pick_q pick_q vss {cwire}
Cw_pick_i pick_i vss {cwire}
Cw_dc_e0_m dc_e0_m vss {cwire}
Cw_dc_e1_m dc_e1_m vss {cwire}
Cw_dc_e2_m dc_e2_m vss {cwire}
Cw_dc_e3_m dc_e3_m vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_en0_n en0_n vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en1_n en1_n vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_en2_n en2_n vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_en3_n en3_n vss {cwire}
Cw_x_t x_t vss {cwire}
Cw_x_c x_c vss {cwire}
Cw_y_t y_t vss {cwire}
Cw_y_c y_c vss {cwire}
Cw_x_tr x_tr vss {cwire}
Cw_x_cr x_cr vss {cwire}
Cw_y_tr y_tr vss {cwire}
Cw_y_cr y_cr vss {cwire}
Cw_xp_nm0 xp_nm0 vss {cwire}
Cw_xp_nm1 xp_nm1 vss {cwire}
Cw_xp_nm2 xp_nm2 vss {cwire}
Cw_xp_nm3 xp_nm3 vss {cwire}
Cw_xp_pm0 xp_pm0 vss {cwire}
Cw_xp_pm1 xp_pm1 vss {cwire}
Cw_xn_nm0 xn_nm0 vss {cwire}
Cw_xn_nm1 xn_nm1 vss {cwire}
Cw_xn_nm2 xn_nm2 vss {cwire}
Cw_xn_nm3 xn_nm3 vss {cwire}
Cw_xn_pm0 xn_pm0 vss {cwire}
Cw_xn_pm1 xn_pm1 vss {cwire}
Cw_z_p z_p vss {cwire}
Cw_z_n z_n vss {cwire}
Cw_d_p d_p vss {cwire}
Cw_d_n d_n vss {cwire}
Cw_f_p f_p vss {cwire}
Cw_f_n f_n vss {cwire}
Cw_s_p s_p vss {cwire}
Cw_s_n s_n vss {cwire}

.ends detector
