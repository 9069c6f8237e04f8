* logic glue, written by benches/logic_glue.py from rtl/suwquad_cosim.sv

* logic_lib, the absolute path of the d_cosim library, made by make logic-lib
.include ../build/logic/suwquad_logic.param

.subckt logic ckl cnt0 cnt1 cnt2 bb qpol det rst_n standby reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_addr3 reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6
+ reg_wdata7 run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 dac_u0 dac_u1 dac_u2
+ dac_u3 dac_u4 dac_u5 dac_u6 dac_u7 dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 pick_edge offset0 offset1 offset2 offset3 offset4 offset5
+ short_inputs gate prst_n det_sel0 det_sel1 det_sel2 chop skew0 skew1 skew2 skew3 skew4 skew5
+ locked cal_fail clock_lost skip delay0 delay1 delay2 duty_ip0 duty_ip1 duty_ip2 duty_ip3
+ duty_ip4 duty_in0 duty_in1 duty_in2 duty_in3 duty_in4 duty_qp0 duty_qp1 duty_qp2 duty_qp3
+ duty_qp4 duty_qn0 duty_qn1 duty_qn2 duty_qn3 duty_qn4 reg_rdata0 reg_rdata1 reg_rdata2
+ reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 vdd vss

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
+ [ skip_d delay0_d delay1_d delay2_d reg_rdata0_d reg_rdata1_d reg_rdata2_d reg_rdata3_d
+ reg_rdata4_d reg_rdata5_d reg_rdata6_d reg_rdata7_d run_d band_t0_d band_t1_d band_t2_d
+ band_t3_d band_t4_d band_t5_d band_t6_d dac_u0_d dac_u1_d dac_u2_d dac_u3_d dac_u4_d dac_u5_d
+ dac_u6_d dac_u7_d dac_u8_d dac_u9_d dac_u10_d dac_u11_d dac_u12_d dac_u13_d dac_u14_d dac_b0_d
+ dac_b1_d dac_b2_d dac_b3_d dac_b4_d pick_edge_d offset0_d offset1_d offset2_d offset3_d
+ offset4_d offset5_d short_inputs_d gate_d prst_n_d det_sel0_d det_sel1_d det_sel2_d chop_d
+ skew0_d skew1_d skew2_d skew3_d skew4_d skew5_d locked_d cal_fail_d clock_lost_d duty_ip0_d
+ duty_ip1_d duty_ip2_d duty_ip3_d duty_ip4_d duty_in0_d duty_in1_d duty_in2_d duty_in3_d
+ duty_in4_d duty_qp0_d duty_qp1_d duty_qp2_d duty_qp3_d duty_qp4_d duty_qn0_d duty_qn1_d
+ duty_qn2_d duty_qn3_d duty_qn4_d ] logic_cosim
.model logic_cosim d_cosim simulation={logic_lib} delay=5p

* outputs to 0 and vdd, a bridge for each vector, because ngspice fails to allocate
* a bridge of more than about 80 ports
aout_a [ run_d band_t0_d band_t1_d band_t2_d band_t3_d band_t4_d band_t5_d band_t6_d dac_u0_d
+ dac_u1_d dac_u2_d dac_u3_d dac_u4_d dac_u5_d dac_u6_d dac_u7_d dac_u8_d dac_u9_d dac_u10_d
+ dac_u11_d dac_u12_d dac_u13_d dac_u14_d dac_b0_d dac_b1_d dac_b2_d dac_b3_d dac_b4_d
+ pick_edge_d ]
+ [ %vd(run vss) %vd(band_t0 vss) %vd(band_t1 vss) %vd(band_t2 vss) %vd(band_t3 vss)
+ %vd(band_t4 vss) %vd(band_t5 vss) %vd(band_t6 vss) %vd(dac_u0 vss) %vd(dac_u1 vss)
+ %vd(dac_u2 vss) %vd(dac_u3 vss) %vd(dac_u4 vss) %vd(dac_u5 vss) %vd(dac_u6 vss)
+ %vd(dac_u7 vss) %vd(dac_u8 vss) %vd(dac_u9 vss) %vd(dac_u10 vss) %vd(dac_u11 vss)
+ %vd(dac_u12 vss) %vd(dac_u13 vss) %vd(dac_u14 vss) %vd(dac_b0 vss) %vd(dac_b1 vss)
+ %vd(dac_b2 vss) %vd(dac_b3 vss) %vd(dac_b4 vss) %vd(pick_edge vss) ] logic_out
aout_b [ offset0_d offset1_d offset2_d offset3_d offset4_d offset5_d short_inputs_d gate_d
+ prst_n_d det_sel0_d det_sel1_d det_sel2_d chop_d skew0_d skew1_d skew2_d skew3_d skew4_d
+ skew5_d locked_d cal_fail_d clock_lost_d ]
+ [ %vd(offset0 vss) %vd(offset1 vss) %vd(offset2 vss) %vd(offset3 vss) %vd(offset4 vss)
+ %vd(offset5 vss) %vd(short_inputs vss) %vd(gate vss) %vd(prst_n vss) %vd(det_sel0 vss)
+ %vd(det_sel1 vss) %vd(det_sel2 vss) %vd(chop vss) %vd(skew0 vss) %vd(skew1 vss) %vd(skew2 vss)
+ %vd(skew3 vss) %vd(skew4 vss) %vd(skew5 vss) %vd(locked vss) %vd(cal_fail vss)
+ %vd(clock_lost vss) ] logic_out
aout_c [ skip_d delay0_d delay1_d delay2_d ]
+ [ %vd(skip vss) %vd(delay0 vss) %vd(delay1 vss) %vd(delay2 vss) ] logic_out
aout_d [ duty_ip0_d duty_ip1_d duty_ip2_d duty_ip3_d duty_ip4_d duty_in0_d duty_in1_d duty_in2_d
+ duty_in3_d duty_in4_d duty_qp0_d duty_qp1_d duty_qp2_d duty_qp3_d duty_qp4_d duty_qn0_d
+ duty_qn1_d duty_qn2_d duty_qn3_d duty_qn4_d ]
+ [ %vd(duty_ip0 vss) %vd(duty_ip1 vss) %vd(duty_ip2 vss) %vd(duty_ip3 vss) %vd(duty_ip4 vss)
+ %vd(duty_in0 vss) %vd(duty_in1 vss) %vd(duty_in2 vss) %vd(duty_in3 vss) %vd(duty_in4 vss)
+ %vd(duty_qp0 vss) %vd(duty_qp1 vss) %vd(duty_qp2 vss) %vd(duty_qp3 vss) %vd(duty_qp4 vss)
+ %vd(duty_qn0 vss) %vd(duty_qn1 vss) %vd(duty_qn2 vss) %vd(duty_qn3 vss) %vd(duty_qn4 vss) ] logic_out
aout_e [ reg_rdata0_d reg_rdata1_d reg_rdata2_d reg_rdata3_d reg_rdata4_d reg_rdata5_d
+ reg_rdata6_d reg_rdata7_d ]
+ [ %vd(reg_rdata0 vss) %vd(reg_rdata1 vss) %vd(reg_rdata2 vss) %vd(reg_rdata3 vss)
+ %vd(reg_rdata4 vss) %vd(reg_rdata5 vss) %vd(reg_rdata6 vss) %vd(reg_rdata7 vss) ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.ends
