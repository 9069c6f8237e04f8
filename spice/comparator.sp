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
Nlt_np1 out_p out_n x_p vss nmos_lvt nfin=2 l=21n ; one of two, the first latch pair to switch
Nlt_np2 out_p out_n x_p vss nmos_lvt nfin=2 l=21n ; one of two, the first latch pair to switch
Nlt_nn1 out_n out_p x_n vss nmos_lvt nfin=2 l=21n ; one of two, the first latch pair to switch
Nlt_nn2 out_n out_p x_n vss nmos_lvt nfin=2 l=21n ; one of two, the first latch pair to switch
Nlt_pp out_p out_n vdd vdd pmos_lvt nfin=2 l=21n ; switches late, mismatch matters less
Nlt_pn out_n out_p vdd vdd pmos_lvt nfin=2 l=21n ; switches late, mismatch matters less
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
* a nand pair holds det while both strongarm outputs are precharged high
Nsr_pa det out_p vdd vdd pmos_lvt nfin=1 l=21n ; minimum, light load on out_p
Nsr_pb det det_b vdd vdd pmos_lvt nfin=1 l=21n ; minimum
Nsr_na det det_b sr_m1 vss nmos_lvt nfin=2 l=21n ; stacked, twice the pmos
Nsr_nb sr_m1 out_p vss vss nmos_lvt nfin=2 l=21n ; at the foot, gate load independent of the state
Nsr_pc det_b out_n vdd vdd pmos_lvt nfin=1 l=21n ; minimum, light load on out_n
Nsr_pd det_b det vdd vdd pmos_lvt nfin=1 l=21n ; minimum
Nsr_nc det_b det sr_m2 vss nmos_lvt nfin=2 l=21n ; stacked, twice the pmos
Nsr_nd sr_m2 out_n vss vss nmos_lvt nfin=2 l=21n ; at the foot, gate load independent of the state
Cw_sr_m1 sr_m1 vss {cwire}
Cw_sr_m2 sr_m2 vss {cwire}
Cw_det_b det_b vss {cwire}

.ends comparator
