* sampler

.subckt sampler ri_p ri_n rq_p rq_n pick ckl short_inputs offset0 offset1 offset2 offset3
+ offset4 offset5 bb qpol vdd vss

* clock latch, set by pick and cleared by ckl
* the latch must close its loop within a 9 ps pick, so the first inverter is small and the
* reset-side nor has a strong pull-up
Nla_p1 la_m pick vdd vdd pmos_lvt nfin=4 l=21n ; set path, as the slimmer copy
Nla_p2 hold_n q la_m vdd pmos_lvt nfin=4 l=21n ; set path, as the slimmer copy
Nla_n1 hold_n pick vss vss nmos_lvt nfin=2 l=21n ; set path, as the slimmer copy
Nla_n2 hold_n q vss vss nmos_lvt nfin=2 l=21n ; set path, as the slimmer copy
Nlb_p1 lb_m ckl vdd vdd pmos_lvt nfin=4 l=21n ; raises q before a 9 ps pick ends
Nlb_p2 q hold_n lb_m vdd pmos_lvt nfin=4 l=21n ; raises q before a 9 ps pick ends
Nlb_n1 q ckl vss vss nmos_lvt nfin=1 l=21n ; reset side, not timed
Nlb_n2 q hold_n vss vss nmos_lvt nfin=1 l=21n ; reset side, not timed
Nck_p clk hold_n vdd vdd pmos_lvt nfin=3 l=21n ; light load on hold_n
Nck_n clk hold_n vss vss nmos_lvt nfin=2 l=21n ; light load on hold_n
Cw_la_m la_m vss {cwire}
Cw_lb_m lb_m vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_q q vss {cwire}
Cw_clk clk vss {cwire}

* active-low clock for both cores
* this stage has no copy in the slimmer, and the zero loop's coarse delay takes it up
Nckn_p clk_n clk vdd vdd pmos_lvt nfin=8 l=21n ; two tails and eight resets
Nckn_n clk_n clk vss vss nmos_lvt nfin=6 l=21n ; two tails and eight resets
Cw_clk_n clk_n vss {cwire}

* gate load compensation
* the input pairs invert while a decision runs and the ring slows by about 3%, so dummies on
* the same nodes invert while the sampler is idle and keep the ring's load constant
Ncp_p idle clk vdd vdd pmos_lvt nfin=6 l=21n ; dummy channels, as fast as clk_n
Ncp_n idle clk vss vss nmos_lvt nfin=4 l=21n ; dummy channels, as fast as clk_n
Cw_idle idle vss {cwire}
Ndm_ip idle gate_ip idle vdd pmos_lvt nfin=4 l=21n ; as the input device
Ndm_in idle gate_in idle vdd pmos_lvt nfin=4 l=21n ; as the input device
Ndm_qp idle gate_qp idle vdd pmos_lvt nfin=4 l=21n ; as the input device
Ndm_qn idle gate_qn idle vdd pmos_lvt nfin=4 l=21n ; as the input device

* input switches and short
Nsh_p short_n short_inputs vdd vdd pmos_lvt nfin=1 l=21n ; static control
Nsh_n short_n short_inputs vss vss nmos_lvt nfin=1 l=21n ; static control
Cw_short_n short_n vss {cwire}
xsw_ip ri_p gate_ip common short_n short_inputs vdd vss sampler_switch
xsw_in ri_n gate_in common short_n short_inputs vdd vss sampler_switch
xsw_qp rq_p gate_qp common vdd vss vdd vss sampler_switch
xsw_qn rq_n gate_qn common vdd vss vdd vss sampler_switch
Cw_gate_ip gate_ip vss {cwire}
Cw_gate_in gate_in vss {cwire}
Cw_gate_qp gate_qp vss {cwire}
Cw_gate_qn gate_qn vss {cwire}

* common level near the ring's crossing
* the capacitor stands in for the stiff ring nodes, because kickback on a soft node changes
* the trim gain and moves the split code
Rcm_up vdd common {270k*rscale}
Rcm_dn common vss {100k*rscale}
Ccm common vss {50f*cscale}
Cw_common common vss {cwire}

* decision cores, the q core a copy with its trim pair balanced
xcore_i gate_ip gate_in trim_dn trim_up clk_n ckl below_i above_i vdd vss sampler_core
xcore_q gate_qp gate_qn common common clk_n ckl below_q above_q vdd vss sampler_core

* output latches
xlatch_i below_i above_i bb vdd vss sampler_latch
xlatch_q below_q above_q qpol vdd vss sampler_latch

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
* trim_up rises and trim_dn falls by vdd / 495 a code, and they meet at code 32 near 0.27 vdd
* the 13k source and 10 fF hold the trim pair against kickback and still settle within
* half a ckl cycle, because the zero loop can change the code on every decision
Rup0 bit0 trim_up {6.4meg*rscale}
Rup1 bit1 trim_up {3.2meg*rscale}
Rup2 bit2 trim_up {1.6meg*rscale}
Rup3 bit3 trim_up {800k*rscale}
Rup4 bit4 trim_up {400k*rscale}
Rup5 bit5 trim_up {200k*rscale}
Rup_unit trim_up vss {6.4meg*rscale}
Rup_top vdd trim_up {62.6k*rscale}
Rup_bottom trim_up vss {19.5k*rscale}
Cup trim_up vss {10f*cscale}
Cw_trim_up trim_up vss {cwire}
Rdn0 bit0_n trim_dn {6.4meg*rscale}
Rdn1 bit1_n trim_dn {3.2meg*rscale}
Rdn2 bit2_n trim_dn {1.6meg*rscale}
Rdn3 bit3_n trim_dn {800k*rscale}
Rdn4 bit4_n trim_dn {400k*rscale}
Rdn5 bit5_n trim_dn {200k*rscale}
Rdn_unit vdd trim_dn {6.4meg*rscale}
Rdn_top vdd trim_dn {62.6k*rscale}
Rdn_bottom trim_dn vss {19.5k*rscale}
Cdn trim_dn vss {10f*cscale}
Cw_trim_dn trim_dn vss {cwire}

.subckt sampler_core in_p in_n trim_dn trim_up clk_n ckl below above vdd vss
Ntail tail clk_n vdd vdd pmos_lvt nfin=6 l=21n ; feeds both pairs, light on clk_n
Nin_p x_p in_p tail vdd pmos_lvt nfin=4 l=21n ; strong inversion at 0.2 V, light on the ring
Nin_n x_n in_n tail vdd pmos_lvt nfin=4 l=21n ; strong inversion at 0.2 V, light on the ring
Ntr_p x_p trim_dn tail vdd pmos_lvt nfin=4 l=21n ; same as the input pair for unit trim gain
Ntr_n x_n trim_up tail vdd pmos_lvt nfin=4 l=21n ; same as the input pair for unit trim gain
Nlt_pp below above x_p vdd pmos_lvt nfin=4 l=21n ; latch, as wide as the input pair
Nlt_pn above below x_n vdd pmos_lvt nfin=4 l=21n ; latch, as wide as the input pair
Nlt_np below above vss vss nmos_lvt nfin=2 l=21n ; latch, half the pmos
Nlt_nn above below vss vss nmos_lvt nfin=2 l=21n ; latch, half the pmos
Nrs_op below clk_n vss vss nmos_lvt nfin=1 l=21n ; reset has most of a ckl cycle
Nrs_on above clk_n vss vss nmos_lvt nfin=1 l=21n ; reset has most of a ckl cycle
Nrs_xp x_p clk_n vss vss nmos_lvt nfin=1 l=21n ; reset has most of a ckl cycle
Nrs_xn x_n clk_n vss vss nmos_lvt nfin=1 l=21n ; reset has most of a ckl cycle

* outputs held low while ckl is high, so a pick then cannot reach the output latch
Nhd_op below ckl vss vss nmos_lvt nfin=1 l=21n ; outlasts a 15 ps tail pulse
Nhd_on above ckl vss vss nmos_lvt nfin=1 l=21n ; outlasts a 15 ps tail pulse
Cw_tail tail vss {cwire}
Cw_x_p x_p vss {cwire}
Cw_x_n x_n vss {cwire}
Cw_below below vss {cwire}
Cw_above above vss {cwire}
.ends sampler_core

.subckt sampler_switch ring gate common on on_n vdd vss
Nsw_n ring on gate vss nmos_lvt nfin=2 l=21n ; series isolation, a few ps into the pair
Nsw_p ring on_n gate vdd pmos_lvt nfin=2 l=21n ; series isolation, a few ps into the pair
Nsc_n gate on_n common vss nmos_lvt nfin=1 l=21n ; short to the common level, static
Nsc_p gate on common vdd pmos_lvt nfin=1 l=21n ; short to the common level, static
.ends sampler_switch

.subckt sampler_latch below above out vdd vss
Nbf_ap set_n above vdd vdd pmos_lvt nfin=1 l=21n ; equal load on both core outputs
Nbf_an set_n above vss vss nmos_lvt nfin=1 l=21n ; equal load on both core outputs
Nbf_bp reset_n below vdd vdd pmos_lvt nfin=1 l=21n ; equal load on both core outputs
Nbf_bn reset_n below vss vss nmos_lvt nfin=1 l=21n ; equal load on both core outputs
Nsr_p1 out set_n vdd vdd pmos_lvt nfin=1 l=21n ; nand latch, minimum
Nsr_p2 out out_n vdd vdd pmos_lvt nfin=1 l=21n ; nand latch, minimum
Nsr_n1 out set_n sr_m1 vss nmos_lvt nfin=2 l=21n ; stacked pair against the pmos
Nsr_n2 sr_m1 out_n vss vss nmos_lvt nfin=2 l=21n ; stacked pair against the pmos
Nsr_p3 out_n reset_n vdd vdd pmos_lvt nfin=1 l=21n ; nand latch, minimum
Nsr_p4 out_n out vdd vdd pmos_lvt nfin=1 l=21n ; nand latch, minimum
Nsr_n3 out_n reset_n sr_m2 vss nmos_lvt nfin=2 l=21n ; stacked pair against the pmos
Nsr_n4 sr_m2 out vss vss nmos_lvt nfin=2 l=21n ; stacked pair against the pmos
Cw_set_n set_n vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_sr_m1 sr_m1 vss {cwire}
Cw_sr_m2 sr_m2 vss {cwire}
Cw_out_n out_n vss {cwire}
.ends sampler_latch

.subckt sampler_bit in out out_n vdd vss drive=1
Np1 out_n in vdd vdd pmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Nn1 out_n in vss vss nmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Np2 out out_n vdd vdd pmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
Nn2 out out_n vss vss nmos_lvt nfin={drive} l=21n ; ladder driver, ratio to the bit resistor
.ends sampler_bit

.ends sampler
