* rx: forwarded clock receiver, terminated and ac coupled

.subckt rx ckin_p ckin_n ck vdd vss

* termination and coupling
Rterm ckin_p ckin_n {100*rscale}
Cac_p ckin_p in_p {150f*cscale}
Cac_n ckin_n in_n {150f*cscale}

* first stage, complementary pairs on shared tails
* The tails are gated by the n side's output, so a common-mode step on both inputs moves the
* tail currents against it, and the p side's output keeps only the differential signal.
Nptail1 tail1_p amp_p vdd vdd pmos_lvt nfin=4 $ as the pair, least spread in the sweep
Nntail1 tail1_n amp_p vss vss nmos_lvt nfin=4 $ as the pair
Np1p amp_n in_p tail1_p vdd pmos_lvt nfin=4 $ least common-mode spread per uA in the sweep
Nn1p amp_n in_p tail1_n vss nmos_lvt nfin=4 $ same ratio as the pmos, trip point near vdd/2
Np1n amp_p in_n tail1_p vdd pmos_lvt nfin=4 $ matches the p side
Nn1n amp_p in_n tail1_n vss nmos_lvt nfin=4 $ matches the p side
Rfb_p amp_n in_p {40k*rscale}
Rfb_n amp_p in_n {40k*rscale}

* second stage, the same cell on the first stage's two outputs
* It rejects what common mode the first stage leaves on both of its outputs alike.
Nptail2 tail2_p mid_n vdd vdd pmos_lvt nfin=4 $ as the first stage
Nntail2 tail2_n mid_n vss vss nmos_lvt nfin=4 $ as the first stage
Np2p mid_p amp_n tail2_p vdd pmos_lvt nfin=4 $ loads amp_n as the tails load amp_p
Nn2p mid_p amp_n tail2_n vss nmos_lvt nfin=4 $ loads amp_n as the tails load amp_p
Np2n mid_n amp_p tail2_p vdd pmos_lvt nfin=4 $ matches the p side
Nn2n mid_n amp_p tail2_n vss nmos_lvt nfin=4 $ matches the p side

* output inverters
Np3p out_n mid_p vdd vdd pmos_lvt nfin=3 $ a fanout near 3 into the output stage
Nn3p out_n mid_p vss vss nmos_lvt nfin=3 $ same ratio, keeps the duty
Np4p ck out_n vdd vdd pmos_lvt nfin=8 $ drives the slimmer splitter and a divider
Nn4p ck out_n vss vss nmos_lvt nfin=8 $ drives the slimmer splitter and a divider

Cw_in_p in_p vss {cwire}
Cw_in_n in_n vss {cwire}
Cw_amp_n amp_n vss {cwire}
Cw_amp_p amp_p vss {cwire}
Cw_tail1_p tail1_p vss {cwire}
Cw_tail1_n tail1_n vss {cwire}
Cw_tail2_p tail2_p vss {cwire}
Cw_tail2_n tail2_n vss {cwire}
Cw_mid_p mid_p vss {cwire}
Cw_mid_n mid_n vss {cwire}
Cw_out_n out_n vss {cwire}

.ends
