* rx: forwarded clock receiver, terminated and ac coupled

.subckt rx ckin_p ckin_n ck vdd vss

* termination and coupling
Rterm ckin_p ckin_n {100*rscale}
Cac_p ckin_p in_p {150f*cscale}
Cac_n ckin_n in_n {150f*cscale}

* self-biased first stage
Np1p amp_n in_p vdd vdd pmos_lvt nfin=3
Nn1p amp_n in_p vss vss nmos_lvt nfin=3
Rfb_p amp_n in_p {40k*rscale}
Np1n amp_p in_n vdd vdd pmos_lvt nfin=3
Nn1n amp_p in_n vss vss nmos_lvt nfin=3
Rfb_n amp_p in_n {40k*rscale}

* second stage, same ratio so it sits at its own trip point
Np2p mid_p amp_n vdd vdd pmos_lvt nfin=2
Nn2p mid_p amp_n vss vss nmos_lvt nfin=2
Np2n mid_n amp_p vdd vdd pmos_lvt nfin=2
Nn2n mid_n amp_p vss vss nmos_lvt nfin=2

* output inverters, the n side carries a matched dummy
Np3p out_n mid_p vdd vdd pmos_lvt nfin=3
Nn3p out_n mid_p vss vss nmos_lvt nfin=3
Np3n out_p mid_n vdd vdd pmos_lvt nfin=3
Nn3n out_p mid_n vss vss nmos_lvt nfin=3
Np4p ck out_n vdd vdd pmos_lvt nfin=8 $ drives the slimmer splitter and a divider
Nn4p ck out_n vss vss nmos_lvt nfin=8
Np4n ck_dummy out_p vdd vdd pmos_lvt nfin=8
Nn4n ck_dummy out_p vss vss nmos_lvt nfin=8

Cw_in_p in_p vss {cwire}
Cw_in_n in_n vss {cwire}
Cw_amp_n amp_n vss {cwire}
Cw_amp_p amp_p vss {cwire}
Cw_mid_p mid_p vss {cwire}
Cw_mid_n mid_n vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_ck_dummy ck_dummy vss {cwire}

.ends
