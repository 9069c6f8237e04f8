* duty and quadrature detector, selector and chop ahead of a symmetric xor, two rc sections

.subckt detector_filter drive out vss
R1 drive mid {15k*rscale}
C1 mid vss {100f*cscale}
R2 mid out {100k*rscale}
C2 out vss {15f*cscale}
Cw1 mid vss {cwire}
.ends detector_filter

.subckt detector ip in qp qn det_sel0 det_sel1 det_sel2 chop det_p det_n vdd vss

* mode decode, static levels
Ns0_p sel0_n det_sel0 vdd vdd pmos_lvt nfin=1
Ns0_n sel0_n det_sel0 vss vss nmos_lvt nfin=1
Ns1_p sel1_n det_sel1 vdd vdd pmos_lvt nfin=1
Ns1_n sel1_n det_sel1 vss vss nmos_lvt nfin=1

* i pair idle in the q duty modes, q pair idle in the i duty modes
Nii_pa ii_m det_sel2 vdd vdd pmos_lvt nfin=1
Nii_pb idle_i sel1_n ii_m vdd pmos_lvt nfin=1
Nii_na idle_i det_sel2 vss vss nmos_lvt nfin=1
Nii_nb idle_i sel1_n vss vss nmos_lvt nfin=1
Niq_pa iq_m det_sel2 vdd vdd pmos_lvt nfin=1
Niq_pb idle_q det_sel1 iq_m vdd pmos_lvt nfin=1
Niq_na idle_q det_sel2 vss vss nmos_lvt nfin=1
Niq_nb idle_q det_sel1 vss vss nmos_lvt nfin=1

* one enable a pin
Nep_pa ep_m det_sel0 vdd vdd pmos_lvt nfin=1
Nep_pb en_ip idle_i ep_m vdd pmos_lvt nfin=1
Nep_na en_ip det_sel0 vss vss nmos_lvt nfin=1
Nep_nb en_ip idle_i vss vss nmos_lvt nfin=1
Nen_pa en_m sel0_n vdd vdd pmos_lvt nfin=1
Nen_pb en_in idle_i en_m vdd pmos_lvt nfin=1
Nen_na en_in sel0_n vss vss nmos_lvt nfin=1
Nen_nb en_in idle_i vss vss nmos_lvt nfin=1
Neq_pa eq_m det_sel0 vdd vdd pmos_lvt nfin=1
Neq_pb en_qp idle_q eq_m vdd pmos_lvt nfin=1
Neq_na en_qp det_sel0 vss vss nmos_lvt nfin=1
Neq_nb en_qp idle_q vss vss nmos_lvt nfin=1
Nfq_pa fq_m sel0_n vdd vdd pmos_lvt nfin=1
Nfq_pb en_qn idle_q fq_m vdd pmos_lvt nfin=1
Nfq_na en_qn sel0_n vss vss nmos_lvt nfin=1
Nfq_nb en_qn idle_q vss vss nmos_lvt nfin=1

* chop in both polarities from equal inverters, the swap's gates
Nch_p chop_n chop vdd vdd pmos_lvt nfin=2
Nch_n chop_n chop vss vss nmos_lvt nfin=2
Nct_p chop_t chop_n vdd vdd pmos_lvt nfin=2
Nct_n chop_t chop_n vss vss nmos_lvt nfin=2

* pin nands, each pin on one whatever the mode, built as the pair nands so their skews cancel
Nip_p ip_a ip vdd vdd pmos_lvt nfin=1 m=8
Nip_e ip_a en_ip vdd vdd pmos_lvt nfin=1
Nip_na ip_a ip ip_ma vss nmos_lvt nfin=1 m=4
Nip_nb ip_ma en_ip vss vss nmos_lvt nfin=1 m=4
Nip_nc ip_a en_ip ip_mb vss nmos_lvt nfin=1 m=4
Nip_nd ip_mb ip vss vss nmos_lvt nfin=1 m=4
Nin_p in_a in vdd vdd pmos_lvt nfin=1 m=8
Nin_e in_a en_in vdd vdd pmos_lvt nfin=1
Nin_na in_a in in_ma vss nmos_lvt nfin=1 m=4
Nin_nb in_ma en_in vss vss nmos_lvt nfin=1 m=4
Nin_nc in_a en_in in_mb vss nmos_lvt nfin=1 m=4
Nin_nd in_mb in vss vss nmos_lvt nfin=1 m=4
Nqp_p qp_a qp vdd vdd pmos_lvt nfin=1 m=8
Nqp_e qp_a en_qp vdd vdd pmos_lvt nfin=1
Nqp_na qp_a qp qp_ma vss nmos_lvt nfin=1 m=4
Nqp_nb qp_ma en_qp vss vss nmos_lvt nfin=1 m=4
Nqp_nc qp_a en_qp qp_mb vss nmos_lvt nfin=1 m=4
Nqp_nd qp_mb qp vss vss nmos_lvt nfin=1 m=4
Nqn_p qn_a qn vdd vdd pmos_lvt nfin=1 m=8
Nqn_e qn_a en_qn vdd vdd pmos_lvt nfin=1
Nqn_na qn_a qn qn_ma vss nmos_lvt nfin=1 m=4
Nqn_nb qn_ma en_qn vss vss nmos_lvt nfin=1 m=4
Nqn_nc qn_a en_qn qn_mb vss nmos_lvt nfin=1 m=4
Nqn_nd qn_mb qn vss vss nmos_lvt nfin=1 m=4

* pair nands, x_u is the selected pin and low when its pair is idle
* Their nmos stacks come in two halves of opposite order, so p and n pins pass alike.
Nxu_pa x_u ip_a vdd vdd pmos_lvt nfin=1 m=8
Nxu_pb x_u in_a vdd vdd pmos_lvt nfin=1 m=8
Nxu_na x_u ip_a xu_a vss nmos_lvt nfin=1 m=4
Nxu_nb xu_a in_a vss vss nmos_lvt nfin=1 m=4
Nxu_nc x_u in_a xu_b vss nmos_lvt nfin=1 m=4
Nxu_nd xu_b ip_a vss vss nmos_lvt nfin=1 m=4
Nyu_pa y_u qp_a vdd vdd pmos_lvt nfin=1 m=8
Nyu_pb y_u qn_a vdd vdd pmos_lvt nfin=1 m=8
Nyu_na y_u qp_a yu_a vss nmos_lvt nfin=1 m=4
Nyu_nb yu_a qn_a vss vss nmos_lvt nfin=1 m=4
Nyu_nc y_u qn_a yu_b vss nmos_lvt nfin=1 m=4
Nyu_nd yu_b qp_a vss vss nmos_lvt nfin=1 m=4

* operand legs, true through two inverters, complement through one
Nxw_p x_w x_u vdd vdd pmos_lvt nfin=1 m=6
Nxw_n x_w x_u vss vss nmos_lvt nfin=1 m=4
Nxt_p x_t x_w vdd vdd pmos_lvt nfin=1 m=6
Nxt_n x_t x_w vss vss nmos_lvt nfin=1 m=4
Nxc_p x_c x_u vdd vdd pmos_lvt nfin=1 m=6
Nxc_n x_c x_u vss vss nmos_lvt nfin=1 m=4
Nyw_p y_w y_u vdd vdd pmos_lvt nfin=1 m=6
Nyw_n y_w y_u vss vss nmos_lvt nfin=1 m=4
Nyt_p y_t y_w vdd vdd pmos_lvt nfin=1 m=6
Nyt_n y_t y_w vss vss nmos_lvt nfin=1 m=4
Nyc_p y_c y_u vdd vdd pmos_lvt nfin=1 m=6
Nyc_n y_c y_u vss vss nmos_lvt nfin=1 m=4

* chop swaps x_t and x_c, y passes through the same gates held straight
Nxa0_n x_a chop_n x_t vss nmos_lvt nfin=1 m=2
Nxa0_p x_a chop_t x_t vdd pmos_lvt nfin=1 m=2
Nxa1_n x_a chop_t x_c vss nmos_lvt nfin=1 m=2
Nxa1_p x_a chop_n x_c vdd pmos_lvt nfin=1 m=2
Nxb0_n x_b chop_n x_c vss nmos_lvt nfin=1 m=2
Nxb0_p x_b chop_t x_c vdd pmos_lvt nfin=1 m=2
Nxb1_n x_b chop_t x_t vss nmos_lvt nfin=1 m=2
Nxb1_p x_b chop_n x_t vdd pmos_lvt nfin=1 m=2
Nya0_n y_a vdd y_t vss nmos_lvt nfin=1 m=2
Nya0_p y_a vss y_t vdd pmos_lvt nfin=1 m=2
Nya1_n y_a vss y_c vss nmos_lvt nfin=1 m=2
Nya1_p y_a vdd y_c vdd pmos_lvt nfin=1 m=2
Nyb0_n y_b vdd y_c vss nmos_lvt nfin=1 m=2
Nyb0_p y_b vss y_c vdd pmos_lvt nfin=1 m=2
Nyb1_n y_b vss y_t vss nmos_lvt nfin=1 m=2
Nyb1_p y_b vdd y_t vdd pmos_lvt nfin=1 m=2

* xor, each operand both passed and switching, so x and y see the same gate
Nx1_n o y_b x_a vss nmos_lvt nfin=1 m=2
Nx1_p o y_a x_a vdd pmos_lvt nfin=1 m=2
Nx2_n o y_a x_b vss nmos_lvt nfin=1 m=2
Nx2_p o y_b x_b vdd pmos_lvt nfin=1 m=2
Nx3_n o x_b y_a vss nmos_lvt nfin=1 m=2
Nx3_p o x_a y_a vdd pmos_lvt nfin=1 m=2
Nx4_n o x_a y_b vss nmos_lvt nfin=1 m=2
Nx4_p o x_b y_b vdd pmos_lvt nfin=1 m=2

* drivers, d_p follows the xor
No1_p o1 o vdd vdd pmos_lvt nfin=2
No1_n o1 o vss vss nmos_lvt nfin=2
No2_p o2 o1 vdd vdd pmos_lvt nfin=2
No2_n o2 o1 vss vss nmos_lvt nfin=2
Ndp_p d_p o1 vdd vdd pmos_lvt nfin=4
Ndp_n d_p o1 vss vss nmos_lvt nfin=4
Ndn_p d_n o2 vdd vdd pmos_lvt nfin=4
Ndn_n d_n o2 vss vss nmos_lvt nfin=4

xfilter_p d_p det_p vss detector_filter
xfilter_n d_n det_n vss detector_filter

Cw1 sel0_n vss {cwire}
Cw2 sel1_n vss {cwire}
Cw3 idle_i vss {cwire}
Cw4 idle_q vss {cwire}
Cw5 en_ip vss {cwire}
Cw6 en_in vss {cwire}
Cw7 en_qp vss {cwire}
Cw8 en_qn vss {cwire}
Cw9 chop_n vss {cwire}
Cw10 chop_t vss {cwire}
Cw11 ip_a vss {cwire}
Cw12 in_a vss {cwire}
Cw13 qp_a vss {cwire}
Cw14 qn_a vss {cwire}
Cw15 x_u vss {cwire}
Cw16 y_u vss {cwire}
Cw17 x_w vss {cwire}
Cw18 y_w vss {cwire}
Cw19 x_t vss {cwire}
Cw20 y_t vss {cwire}
Cw21 x_c vss {cwire}
Cw22 y_c vss {cwire}
Cw23 x_a vss {cwire}
Cw24 x_b vss {cwire}
Cw25 y_a vss {cwire}
Cw26 y_b vss {cwire}
Cw27 o vss {cwire}
Cw28 o1 vss {cwire}
Cw29 o2 vss {cwire}
Cw30 d_p vss {cwire}
Cw31 d_n vss {cwire}
Cw32 ii_m vss {cwire}
Cw33 iq_m vss {cwire}
Cw34 ep_m vss {cwire}
Cw35 en_m vss {cwire}
Cw36 eq_m vss {cwire}
Cw37 fq_m vss {cwire}
Cw38 ip_ma vss {cwire}
Cw39 ip_mb vss {cwire}
Cw40 in_ma vss {cwire}
Cw41 in_mb vss {cwire}
Cw42 qp_ma vss {cwire}
Cw43 qp_mb vss {cwire}
Cw44 qn_ma vss {cwire}
Cw45 qn_mb vss {cwire}
Cw46 xu_a vss {cwire}
Cw47 xu_b vss {cwire}
Cw48 yu_a vss {cwire}
Cw49 yu_b vss {cwire}
.ends detector
