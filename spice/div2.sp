* div2: true single-phase clock divide-by-2 with clock enable and reset

.subckt div2 ck en rst_n q q_n vdd vss

* clock gate, ckb parks high while en is low
* no pmos on en: each low phase of ck recharges ckb, so ck must not rest high with en low
Npg1 ckb ck vdd vdd pmos_lvt nfin=3
Nng1 ckb en gate_mid vss nmos_lvt nfin=4 $ en on top, so the stack node cannot pull a parked ckb down
Nng2 gate_mid ck vss vss nmos_lvt nfin=4 $ two-stack, sized for the evaluating edge

* stage 1, transparent while ckb is high
Np1 x q_n vdd vdd pmos_lvt nfin=2
Nn1a x ckb n1 vss nmos_lvt nfin=2
Nn1b n1 q_n foot vss nmos_lvt nfin=2

* stage 2, discharged while ckb is high, evaluates on its falling edge
Np2a y ckb p2 vdd pmos_lvt nfin=3 $ clock device at the output, p2 stays charged
Np2b p2 x vdd vdd pmos_lvt nfin=3
Nn2 y ckb vss vss nmos_lvt nfin=1

* stage 3
Np3a q_n ckb p3 vdd pmos_lvt nfin=3 $ clock device at the output, so p3 cannot share charge into a held q_n
Np3b p3 y vdd vdd pmos_lvt nfin=3
Nn3 q_n y foot vss nmos_lvt nfin=2
Nnk1 q_n q keep_a vss nmos_lvt nfin=1 $ weak keeper, a parked low q_n otherwise leaks high within 10 ns at ss
Nnk2 keep_a q keep_b vss nmos_lvt nfin=1 $ three in series stand for one 63 nm device
Nnk3 keep_b q foot vss nmos_lvt nfin=1 $ same

* reset, the shared foot opens both pull-downs while x and q_n are pulled high
* x high keeps y low, so the first toggle after release waits for a full clock edge
Nnr foot rst_n vss vss nmos_lvt nfin=3 $ carries two stages
Npr1 x rst_n vdd vdd pmos_lvt nfin=1
Npr2 q_n rst_n vdd vdd pmos_lvt nfin=1

* output
Npq q q_n vdd vdd pmos_lvt nfin=2 $ drives the next clock gate
Nnq q q_n vss vss nmos_lvt nfin=2

Cw_ckb ckb vss {cwire}
Cw_gate_mid gate_mid vss {cwire}
Cw_x x vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_y y vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_foot foot vss {cwire}
Cw_keep_a keep_a vss {cwire}
Cw_keep_b keep_b vss {cwire}

.ends
