* suwquad analog top

.subckt suwquad_analog ckin_p ckin_n ip in qp qn ckl cnt0 cnt1 cnt2 bb qpol det
+ run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6
+ dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4
+ pick_edge skip delay0 delay1 delay2 offset0 offset1 offset2 offset3 offset4 offset5 short_inputs
+ gate prst_n det_sel0 det_sel1 det_sel2 chop
+ skew0 skew1 skew2 skew3 skew4 skew5
+ duty_ip0 duty_ip1 duty_ip2 duty_ip3 duty_ip4
+ duty_in0 duty_in1 duty_in2 duty_in3 duty_in4
+ duty_qp0 duty_qp1 duty_qp2 duty_qp3 duty_qp4
+ duty_qn0 duty_qn1 duty_qn2 duty_qn3 duty_qn4
+ rst_n vdd vss

* forwarded clock and injection
xrx ckin_p ckin_n ck vdd vss rx
xslimmer ck pick_edge skip delay0 delay1 delay2 inj injb rel relb pick vdd vss slimmer

* oscillator
xring inj injb rel relb band_t2 run ri_p ri_n rq_p rq_n vv en vdd vss ring
xbank ri_p ri_n rq_p rq_n band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 vdd vss bank
xdac vv en vbp dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 vdd vss dac
xbias vv en vbp vdd vss bias

* outputs, skew reference held at mid code 32 on I
xbuf_i ri_p ri_n ip in en vss vss vss vss vss vdd
+ duty_ip0 duty_ip1 duty_ip2 duty_ip3 duty_ip4 duty_in0 duty_in1 duty_in2 duty_in3 duty_in4
+ vdd vss buffer
xbuf_q rq_p rq_n qp qn en skew0 skew1 skew2 skew3 skew4 skew5
+ duty_qp0 duty_qp1 duty_qp2 duty_qp3 duty_qp4 duty_qn0 duty_qn1 duty_qn2 duty_qn3 duty_qn4
+ vdd vss buffer

* logic clock, forwarded clock / 4
xdiv_l1 ck vdd rst_n ck2 ck2_n vdd vss div2
xdiv_l2 ck2 vdd rst_n ckl ckl_n vdd vss div2

* prescaler, ring / 8 (cnt2 is ckr)
xdiv_r1 ip gate prst_n cnt0 cnt0_n vdd vss div2
xdiv_r2 cnt0 vdd prst_n cnt1 cnt1_n vdd vss div2
xdiv_r3 cnt1 vdd prst_n cnt2 cnt2_n vdd vss div2

* phase detector and phase-spacing detector
xsampler ri_p ri_n rq_p rq_n pick ckl short_inputs offset0 offset1 offset2 offset3 offset4 offset5
+ bb qpol vdd vss sampler
xdetector ip in qp qn det_sel0 det_sel1 det_sel2 chop det_p det_n vdd vss detector
xcomparator det_p det_n ckl det vdd vss comparator

.ends
