* comparator

.subckt comparator det_p det_n ckl det vdd vss

* clock, evaluates while ckl is low so that det is steady at the rising edge of ckl
Nck_p clk ckl vdd vdd pmos_lvt nfin=3 l=21n ; drives the tail and four precharge gates
Nck_n clk ckl vss vss nmos_lvt nfin=2 l=21n ; drives the tail and four precharge gates
Cw_clk clk vss {cwire}

* strongarm, input pairs of four devices a side against threshold mismatch
Ntail tail clk vss vss nmos_lvt nfin=4 l=21n ; sets the integration rate
Nin_p1 x_p det_p tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_p2 x_p det_p tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_p3 x_p det_p tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_p4 x_p det_p tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_n1 x_n det_n tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_n2 x_n det_n tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_n3 x_n det_n tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nin_n4 x_n det_n tail vss nmos_lvt nfin=1 l=21n ; one of four, averages mismatch
Nlt_np1 out_p out_n x_p vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_np2 out_p out_n x_p vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_np3 out_p out_n x_p vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_np4 out_p out_n x_p vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_nn1 out_n out_p x_n vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_nn2 out_n out_p x_n vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_nn3 out_n out_p x_n vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_nn4 out_n out_p x_n vss nmos_lvt nfin=1 l=21n ; one of four, the first latch pair to switch
Nlt_pp1 out_p out_n vdd vdd pmos_lvt nfin=1 l=21n ; one of two, halves latch offset
Nlt_pp2 out_p out_n vdd vdd pmos_lvt nfin=1 l=21n ; one of two, halves latch offset
Nlt_pn1 out_n out_p vdd vdd pmos_lvt nfin=1 l=21n ; one of two, halves latch offset
Nlt_pn2 out_n out_p vdd vdd pmos_lvt nfin=1 l=21n ; one of two, halves latch offset
Npre_op out_p clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a full half cycle to precharge
Npre_on out_n clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a full half cycle to precharge
Npre_xp x_p clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a full half cycle to precharge
Npre_xn x_n clk vdd vdd pmos_lvt nfin=1 l=21n ; minimum, a full half cycle to precharge
Cw_tail tail vss {cwire}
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
Nsr_p2 det det_b sr_m1 vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_n1 det reset vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_n2 det det_b vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_p3 sr_m2 set vdd vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_p4 det_b det sr_m2 vdd pmos_lvt nfin=2 l=21n ; stacked pair against the nmos
Nsr_n3 det_b set vss vss nmos_lvt nfin=1 l=21n ; minimum
Nsr_n4 det_b det vss vss nmos_lvt nfin=1 l=21n ; minimum
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_sr_m1 sr_m1 vss {cwire}
Cw_sr_m2 sr_m2 vss {cwire}
Cw_det_b det_b vss {cwire}

.ends comparator
