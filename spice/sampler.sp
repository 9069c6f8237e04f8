* sampler

.subckt sampler ri_p ri_n rq_p rq_n pick ckl short_inputs offset0 offset1 offset2 offset3
+ offset4 offset5 bb qpol vdd vss

* clock latch, set by pick and cleared by ckl
* the set path (pick to clk) is one nor2 and one inverter, sized as the dummy in the slimmer
Nla_p1 la_m pick vdd vdd pmos_lvt nfin=4 l=21n ; set path, matches the slimmer dummy
Nla_p2 hold_n q la_m vdd pmos_lvt nfin=4 l=21n ; set path, matches the slimmer dummy
Nla_n1 hold_n pick vss vss nmos_lvt nfin=2 l=21n ; set path, matches the slimmer dummy
Nla_n2 hold_n q vss vss nmos_lvt nfin=2 l=21n ; set path, matches the slimmer dummy
Nlb_p1 lb_m ckl vdd vdd pmos_lvt nfin=2 l=21n ; reset side, off the set path
Nlb_p2 q hold_n lb_m vdd pmos_lvt nfin=2 l=21n ; reset side, off the set path
Nlb_n1 q ckl vss vss nmos_lvt nfin=1 l=21n ; reset side, off the set path
Nlb_n2 q hold_n vss vss nmos_lvt nfin=1 l=21n ; reset side, off the set path
Nck_p clk hold_n vdd vdd pmos_lvt nfin=6 l=21n ; set path, matches the slimmer dummy
Nck_n clk hold_n vss vss nmos_lvt nfin=4 l=21n ; set path, matches the slimmer dummy
Cw_la_m la_m vss {cwire}
Cw_lb_m lb_m vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_q q vss {cwire}
Cw_clk clk vss {cwire}

* input switches
* the gates leave the ring when the inputs are shorted, because a short across rq_p and rq_n
* would stop the q stage
Nsh_inv_p short_n short_inputs vdd vdd pmos_lvt nfin=1 l=21n ; static control, minimum
Nsh_inv_n short_n short_inputs vss vss nmos_lvt nfin=1 l=21n ; static control, minimum
Nsw_pn gate_p short_n rq_p vss nmos_lvt nfin=2 l=21n ; about 1 ps into the gate load
Nsw_pp gate_p short_inputs rq_p vdd pmos_lvt nfin=2 l=21n ; about 1 ps into the gate load
Nsw_nn gate_n short_n rq_n vss nmos_lvt nfin=2 l=21n ; about 1 ps into the gate load
Nsw_np gate_n short_inputs rq_n vdd pmos_lvt nfin=2 l=21n ; about 1 ps into the gate load
Nsc_pn gate_p short_inputs common vss nmos_lvt nfin=2 l=21n ; same as the input switches
Nsc_pp gate_p short_n common vdd pmos_lvt nfin=2 l=21n ; same as the input switches
Nsc_nn gate_n short_inputs common vss nmos_lvt nfin=2 l=21n ; same as the input switches
Nsc_np gate_n short_n common vdd pmos_lvt nfin=2 l=21n ; same as the input switches
Cw_short_n short_n vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}

* common level for shorted inputs, near the ring's crossing
* the capacitor is large to stand in for the ring's stiff nodes, because kickback on a soft
* node changes the trim gain and moves the split code
Rcm_up vdd common {180k*rscale}
Rcm_dn common vss {100k*rscale}
Ccm common vss {50f*cscale}
Cw_common common vss {cwire}

* strongarm
* the tail foot is off while ckl is high, so a pick that arrives then cannot start a decision
Nckl_p ckl_n ckl vdd vdd pmos_lvt nfin=1 l=21n ; minimum, drives one gate
Nckl_n ckl_n ckl vss vss nmos_lvt nfin=1 l=21n ; minimum, drives one gate
Ntail tail clk foot vss nmos_lvt nfin=8 l=21n ; fast onset of the integration
Nfoot foot ckl_n vss vss nmos_lvt nfin=12 l=21n ; wider than the tail so the stack costs little
Nin_p x_p gate_p tail vss nmos_lvt nfin=4 l=21n ; input pair, load on the ring kept small
Nin_n x_n gate_n tail vss nmos_lvt nfin=4 l=21n ; input pair, load on the ring kept small
Ntr_p x_p trim_p tail vss nmos_lvt nfin=4 l=21n ; same as the input pair for unit trim gain
Ntr_n x_n trim_n tail vss nmos_lvt nfin=4 l=21n ; same as the input pair for unit trim gain
Nlt_np out_p out_n x_p vss nmos_lvt nfin=2 l=21n ; latch, half the input pair
Nlt_nn out_n out_p x_n vss nmos_lvt nfin=2 l=21n ; latch, half the input pair
Nlt_pp out_p out_n vdd vdd pmos_lvt nfin=2 l=21n ; latch, half the input pair
Nlt_pn out_n out_p vdd vdd pmos_lvt nfin=2 l=21n ; latch, half the input pair
Npre_op out_p clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, precharge has a full half cycle
Npre_on out_n clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, precharge has a full half cycle
Npre_xp x_p clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, precharge has a full half cycle
Npre_xn x_n clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, precharge has a full half cycle
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_ckl_n ckl_n vss {cwire}
Cw_x_p x_p vss {cwire}
Cw_x_n x_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}

* output latch
* the strongarm outputs see one inverter each, so their load does not depend on the held state
Nbf_pp set out_p vdd vdd pmos_lvt nfin=1 l=21n ; minimum, equal load on both outputs
Nbf_pn set out_p vss vss nmos_lvt nfin=1 l=21n ; minimum, equal load on both outputs
Nbf_np reset out_n vdd vdd pmos_lvt nfin=1 l=21n ; minimum, equal load on both outputs
Nbf_nn reset out_n vss vss nmos_lvt nfin=1 l=21n ; minimum, equal load on both outputs
Nsr_p1 sr_m1 reset vdd vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_p2 bb bb_n sr_m1 vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_n1 bb reset vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_n2 bb bb_n vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_p3 sr_m2 set vdd vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_p4 bb_n bb sr_m2 vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_n3 bb_n set vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_n4 bb_n bb vss vss nmos_lvt nfin=1 l=21n ; minimum
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_sr_m1 sr_m1 vss {cwire}
Cw_sr_m2 sr_m2 vss {cwire}
Cw_bb_n bb_n vss {cwire}

* q polarity
Nqp_a qpol_n bb vdd vdd pmos_lvt nfin=1 l=21n
Nqn_a qpol_n bb vss vss nmos_lvt nfin=1 l=21n
Nqp_b qpol qpol_n vdd vdd pmos_lvt nfin=1 l=21n
Nqn_b qpol qpol_n vss vss nmos_lvt nfin=1 l=21n
Cw_qpol_n qpol_n vss {cwire}

* trim bits, true and complement
* the upper bits drive the lowest ladder resistors, so their drivers are wider to keep
* the on-resistance under a fifth of an lsb
xb0 offset0 bit0 bit0_n vdd vss sampler_bit
xb1 offset1 bit1 bit1_n vdd vss sampler_bit
xb2 offset2 bit2 bit2_n vdd vss sampler_bit
xb3 offset3 bit3 bit3_n vdd vss sampler_bit
xb4 offset4 bit4 bit4_n vdd vss sampler_bit drive=2
xb5 offset5 bit5 bit5_n vdd vss sampler_bit drive=4
Cw_bit0 bit0 vss {cwire}
Cw_bit1 bit1 vss {cwire}
Cw_bit2 bit2 vss {cwire}
Cw_bit3 bit3 vss {cwire}
Cw_bit4 bit4 vss {cwire}
Cw_bit5 bit5 vss {cwire}
Cw_bit0_n bit0_n vss {cwire}
Cw_bit1_n bit1_n vss {cwire}
Cw_bit2_n bit2_n vss {cwire}
Cw_bit3_n bit3_n vss {cwire}
Cw_bit4_n bit4_n vss {cwire}
Cw_bit5_n bit5_n vss {cwire}

* trim ladders
* binary-weighted conductances from the bits
* code 32 gives trim_p = trim_n near 0.357 vdd, and each code step moves trim_p - trim_n
* by 2 vdd / 467
* the 14k source and 10 fF hold the trim pair against kickback and still settle within
* half a ckl cycle, because tracking changes the code on every decision
Rtp0 bit0 trim_p {6.4meg*rscale}
Rtp1 bit1 trim_p {3.2meg*rscale}
Rtp2 bit2 trim_p {1.6meg*rscale}
Rtp3 bit3 trim_p {800k*rscale}
Rtp4 bit4 trim_p {400k*rscale}
Rtp5 bit5 trim_p {200k*rscale}
Rtp_half trim_p vss {6.4meg*rscale}
Rtp_up vdd trim_p {47.5k*rscale}
Rtp_dn trim_p vss {23.85k*rscale}
Ctp trim_p vss {10f*cscale}
Cw_trim_p trim_p vss {cwire}
Rtn0 bit0_n trim_n {6.4meg*rscale}
Rtn1 bit1_n trim_n {3.2meg*rscale}
Rtn2 bit2_n trim_n {1.6meg*rscale}
Rtn3 bit3_n trim_n {800k*rscale}
Rtn4 bit4_n trim_n {400k*rscale}
Rtn5 bit5_n trim_n {200k*rscale}
Rtn_half vdd trim_n {6.4meg*rscale}
Rtn_up vdd trim_n {47.5k*rscale}
Rtn_dn trim_n vss {23.85k*rscale}
Ctn trim_n vss {10f*cscale}
Cw_trim_n trim_n vss {cwire}

* load match for the i pair
Ndm_isw_pn dm_ip vdd ri_p vss nmos_lvt nfin=2 l=21n ; copy of the input switches
Ndm_isw_pp dm_ip vss ri_p vdd pmos_lvt nfin=2 l=21n ; copy of the input switches
Ndm_isw_nn dm_in vdd ri_n vss nmos_lvt nfin=2 l=21n ; copy of the input switches
Ndm_isw_np dm_in vss ri_n vdd pmos_lvt nfin=2 l=21n ; copy of the input switches
Ndm_cpn dm_ip vss vss vss nmos_lvt nfin=2 l=21n ; copy of the shorting switches
Ndm_cpp dm_ip vdd vss vdd pmos_lvt nfin=2 l=21n ; copy of the shorting switches
Ndm_cnn dm_in vss vss vss nmos_lvt nfin=2 l=21n ; copy of the shorting switches
Ndm_cnp dm_in vdd vss vdd pmos_lvt nfin=2 l=21n ; copy of the shorting switches
Ndm_ip vss dm_ip vss vss nmos_lvt nfin=4 l=21n ; copy of the input pair
Ndm_in vss dm_in vss vss nmos_lvt nfin=4 l=21n ; copy of the input pair
Cw_dm_ip dm_ip vss {cwire}
Cw_dm_in dm_in vss {cwire}

.subckt sampler_bit in out out_n vdd vss drive=1
Np1 out_n in vdd vdd pmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Nn1 out_n in vss vss nmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Np2 out out_n vdd vdd pmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Nn2 out out_n vss vss nmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
.ends sampler_bit

.ends sampler
