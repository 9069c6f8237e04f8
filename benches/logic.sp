* logic glue, written by benches/logic_glue.py from rtl/suwquad_cosim.sv

* logic_lib, the absolute path of the d_cosim library, made by make logic-lib
.include ../build/logic/suwquad_logic.param

.subckt logic ckl cnt0 cnt1 cnt2 bb qpol det rst_n standby reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_addr3 reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6
+ reg_wdata7 run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 dac_u0 dac_u1 dac_u2
+ dac_u3 dac_u4 dac_u5 dac_u6 dac_u7 dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 pick_edge offset0 offset1 offset2 offset3 offset4 offset5
+ short_inputs gate prst_n det_sel0 det_sel1 chop skew0 skew1 skew2 skew3 skew4 duty_i0 duty_i1
+ duty_i2 duty_i3 duty_i4 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 locked cal_fail clock_lost
+ skip delay0 delay1 delay2 vdd vss

* inputs at vdd/2
ain [ %vd(ckl vss) %vd(cnt0 vss) %vd(cnt1 vss) %vd(cnt2 vss) %vd(bb vss) %vd(qpol vss)
+ %vd(det vss) %vd(rst_n vss) %vd(standby vss) %vd(reg_we vss) %vd(reg_addr0 vss)
+ %vd(reg_addr1 vss) %vd(reg_addr2 vss) %vd(reg_addr3 vss) %vd(reg_wdata0 vss)
+ %vd(reg_wdata1 vss) %vd(reg_wdata2 vss) %vd(reg_wdata3 vss) %vd(reg_wdata4 vss)
+ %vd(reg_wdata5 vss) %vd(reg_wdata6 vss) %vd(reg_wdata7 vss) ]
+ [ ckl_d cnt0_d cnt1_d cnt2_d bb_d qpol_d det_d rst_n_d standby_d reg_we_d reg_addr0_d
+ reg_addr1_d reg_addr2_d reg_addr3_d reg_wdata0_d reg_wdata1_d reg_wdata2_d reg_wdata3_d
+ reg_wdata4_d reg_wdata5_d reg_wdata6_d reg_wdata7_d ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic
alogic [ ckl_d cnt0_d cnt1_d cnt2_d bb_d qpol_d det_d rst_n_d standby_d reg_we_d reg_addr0_d
+ reg_addr1_d reg_addr2_d reg_addr3_d reg_wdata0_d reg_wdata1_d reg_wdata2_d reg_wdata3_d
+ reg_wdata4_d reg_wdata5_d reg_wdata6_d reg_wdata7_d ]
+ [ skip_d delay0_d delay1_d delay2_d run_d band_t0_d band_t1_d band_t2_d band_t3_d band_t4_d
+ band_t5_d band_t6_d dac_u0_d dac_u1_d dac_u2_d dac_u3_d dac_u4_d dac_u5_d dac_u6_d dac_u7_d
+ dac_u8_d dac_u9_d dac_u10_d dac_u11_d dac_u12_d dac_u13_d dac_u14_d dac_b0_d dac_b1_d dac_b2_d
+ dac_b3_d dac_b4_d pick_edge_d offset0_d offset1_d offset2_d offset3_d offset4_d offset5_d
+ short_inputs_d gate_d prst_n_d det_sel0_d det_sel1_d chop_d skew0_d skew1_d skew2_d skew3_d
+ skew4_d duty_i0_d duty_i1_d duty_i2_d duty_i3_d duty_i4_d duty_q0_d duty_q1_d duty_q2_d
+ duty_q3_d duty_q4_d locked_d cal_fail_d clock_lost_d ] logic_cosim
.model logic_cosim d_cosim simulation={logic_lib} delay=5p

* outputs to 0 and vdd
aout [ run_d band_t0_d band_t1_d band_t2_d band_t3_d band_t4_d band_t5_d band_t6_d dac_u0_d
+ dac_u1_d dac_u2_d dac_u3_d dac_u4_d dac_u5_d dac_u6_d dac_u7_d dac_u8_d dac_u9_d dac_u10_d
+ dac_u11_d dac_u12_d dac_u13_d dac_u14_d dac_b0_d dac_b1_d dac_b2_d dac_b3_d dac_b4_d
+ pick_edge_d offset0_d offset1_d offset2_d offset3_d offset4_d offset5_d short_inputs_d gate_d
+ prst_n_d det_sel0_d det_sel1_d chop_d skew0_d skew1_d skew2_d skew3_d skew4_d duty_i0_d
+ duty_i1_d duty_i2_d duty_i3_d duty_i4_d duty_q0_d duty_q1_d duty_q2_d duty_q3_d duty_q4_d
+ locked_d cal_fail_d clock_lost_d skip_d delay0_d delay1_d delay2_d ]
+ [ %vd(run vss) %vd(band_t0 vss) %vd(band_t1 vss) %vd(band_t2 vss) %vd(band_t3 vss)
+ %vd(band_t4 vss) %vd(band_t5 vss) %vd(band_t6 vss) %vd(dac_u0 vss) %vd(dac_u1 vss)
+ %vd(dac_u2 vss) %vd(dac_u3 vss) %vd(dac_u4 vss) %vd(dac_u5 vss) %vd(dac_u6 vss)
+ %vd(dac_u7 vss) %vd(dac_u8 vss) %vd(dac_u9 vss) %vd(dac_u10 vss) %vd(dac_u11 vss)
+ %vd(dac_u12 vss) %vd(dac_u13 vss) %vd(dac_u14 vss) %vd(dac_b0 vss) %vd(dac_b1 vss)
+ %vd(dac_b2 vss) %vd(dac_b3 vss) %vd(dac_b4 vss) %vd(pick_edge vss) %vd(offset0 vss)
+ %vd(offset1 vss) %vd(offset2 vss) %vd(offset3 vss) %vd(offset4 vss) %vd(offset5 vss)
+ %vd(short_inputs vss) %vd(gate vss) %vd(prst_n vss) %vd(det_sel0 vss) %vd(det_sel1 vss)
+ %vd(chop vss) %vd(skew0 vss) %vd(skew1 vss) %vd(skew2 vss) %vd(skew3 vss) %vd(skew4 vss)
+ %vd(duty_i0 vss) %vd(duty_i1 vss) %vd(duty_i2 vss) %vd(duty_i3 vss) %vd(duty_i4 vss)
+ %vd(duty_q0 vss) %vd(duty_q1 vss) %vd(duty_q2 vss) %vd(duty_q3 vss) %vd(duty_q4 vss)
+ %vd(locked vss) %vd(cal_fail vss) %vd(clock_lost vss) %vd(skip vss) %vd(delay0 vss)
+ %vd(delay1 vss) %vd(delay2 vss) ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.ends
