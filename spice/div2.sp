* div2: true single-phase clock divide-by-2 with clock enable and reset

.subckt div2 ck en rst_n q q_n vdd vss

* clock gate
Npg1 gate_n ck vdd vdd pmos_lvt nfin=2
Npg2 gate_n en vdd vdd pmos_lvt nfin=2
Nng1 gate_n ck gate_mid vss nmos_lvt nfin=3 $ two-stack, sized up for the fast edge
Nng2 gate_mid en vss vss nmos_lvt nfin=3
Npc clk gate_n vdd vdd pmos_lvt nfin=4 $ drives four clocked devices
Nnc clk gate_n vss vss nmos_lvt nfin=4

* reset
Npr rst rst_n vdd vdd pmos_lvt nfin=1
Nnr rst rst_n vss vss nmos_lvt nfin=1

* stage 1, transparent while clk is low
Np1a p1 toggle vdd vdd pmos_lvt nfin=2
Np1b x clk p1 vdd pmos_lvt nfin=2
Nn1 x toggle vss vss nmos_lvt nfin=1

* stage 2, precharged while clk is low
Np2a p2 rst vdd vdd pmos_lvt nfin=3 $ series reset device, sized up to keep the precharge fast
Np2b y clk p2 vdd pmos_lvt nfin=3
Nn2a y x n2 vss nmos_lvt nfin=2
Nn2b n2 clk vss vss nmos_lvt nfin=2
Nn2r y rst vss vss nmos_lvt nfin=1

* stage 3
Np3 toggle y vdd vdd pmos_lvt nfin=2
Nn3a toggle y n3 vss nmos_lvt nfin=2
Nn3b n3 clk vss vss nmos_lvt nfin=2

* keeper, holds toggle while the clock is stopped low
Npk toggle q vdd vdd pmos_lvt nfin=1 l=42n $ weak, stage 3 overrides it
Nnk toggle q vss vss nmos_lvt nfin=1 l=42n

* outputs
Npq q toggle vdd vdd pmos_lvt nfin=2
Nnq q toggle vss vss nmos_lvt nfin=2
Npqn q_n q vdd vdd pmos_lvt nfin=1
Nnqn q_n q vss vss nmos_lvt nfin=1

Cw_gate_n gate_n vss {cwire}
Cw_gate_mid gate_mid vss {cwire}
Cw_clk clk vss {cwire}
Cw_rst rst vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_x x vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_toggle toggle vss {cwire}
Cw_n3 n3 vss {cwire}

.ends
