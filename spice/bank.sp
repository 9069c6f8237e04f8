* band capacitor bank, seven thermometer elements a node

.subckt bank ri_p ri_n rq_p rq_n band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 vdd vss

* element drivers, line high turns its capacitors on
Na0p lb0 band_t0 vdd vdd pmos_lvt nfin=1   $ predriver
Na0n lb0 band_t0 vss vss nmos_lvt nfin=1
Nb0p line0 lb0 vdd vdd pmos_lvt nfin=4   $ line carries four gate channels
Nb0n line0 lb0 vss vss nmos_lvt nfin=4
Na1p lb1 band_t1 vdd vdd pmos_lvt nfin=1
Na1n lb1 band_t1 vss vss nmos_lvt nfin=1
Nb1p line1 lb1 vdd vdd pmos_lvt nfin=4
Nb1n line1 lb1 vss vss nmos_lvt nfin=4
Na2p lb2 band_t2 vdd vdd pmos_lvt nfin=1
Na2n lb2 band_t2 vss vss nmos_lvt nfin=1
Nb2p line2 lb2 vdd vdd pmos_lvt nfin=4
Nb2n line2 lb2 vss vss nmos_lvt nfin=4
Na3p lb3 band_t3 vdd vdd pmos_lvt nfin=1
Na3n lb3 band_t3 vss vss nmos_lvt nfin=1
Nb3p line3 lb3 vdd vdd pmos_lvt nfin=4
Nb3n line3 lb3 vss vss nmos_lvt nfin=4
Na4p lb4 band_t4 vdd vdd pmos_lvt nfin=1
Na4n lb4 band_t4 vss vss nmos_lvt nfin=1
Nb4p line4 lb4 vdd vdd pmos_lvt nfin=4
Nb4n line4 lb4 vss vss nmos_lvt nfin=4
Na5p lb5 band_t5 vdd vdd pmos_lvt nfin=1
Na5n lb5 band_t5 vss vss nmos_lvt nfin=1
Nb5p line5 lb5 vdd vdd pmos_lvt nfin=4
Nb5n line5 lb5 vss vss nmos_lvt nfin=4
Na6p lb6 band_t6 vdd vdd pmos_lvt nfin=1
Na6n lb6 band_t6 vss vss nmos_lvt nfin=1
Nb6p line6 lb6 vdd vdd pmos_lvt nfin=4
Nb6n line6 lb6 vss vss nmos_lvt nfin=4

* gate capacitors, graded so each element adds the same ratio
xe0 ri_p ri_n rq_p rq_n line0 vdd bank_element nfin=6
xe1 ri_p ri_n rq_p rq_n line1 vdd bank_element nfin=7
xe2 ri_p ri_n rq_p rq_n line2 vdd bank_element nfin=8
xe3 ri_p ri_n rq_p rq_n line3 vdd bank_element nfin=9
xe4 ri_p ri_n rq_p rq_n line4 vdd bank_element nfin=10
xe5 ri_p ri_n rq_p rq_n line5 vdd bank_element nfin=12
xe6 ri_p ri_n rq_p rq_n line6 vdd bank_element nfin=14

Cw0 line0 vss {cwire}
Cw1 line1 vss {cwire}
Cw2 line2 vss {cwire}
Cw3 line3 vss {cwire}
Cw4 line4 vss {cwire}
Cw5 line5 vss {cwire}
Cw6 line6 vss {cwire}
Cwb0 lb0 vss {cwire}
Cwb1 lb1 vss {cwire}
Cwb2 lb2 vss {cwire}
Cwb3 lb3 vss {cwire}
Cwb4 lb4 vss {cwire}
Cwb5 lb5 vss {cwire}
Cwb6 lb6 vss {cwire}
.ends

.subckt bank_element ri_p ri_n rq_p rq_n line vdd nfin=1
Na line ri_p line vdd pmos_lvt nfin={nfin} l=42n   $ pmos stays inverted over the ring's swing
Nb line ri_n line vdd pmos_lvt nfin={nfin} l=42n
Nc line rq_p line vdd pmos_lvt nfin={nfin} l=42n
Nd line rq_n line vdd pmos_lvt nfin={nfin} l=42n
.ends
