* slimmer: edge pulses for injection and for the sampler pick

.subckt slimmer ck pick_edge inj injb pick vdd vss

* edge detector, an active-low pulse on each rising edge of clock while select is low
.subckt slimmer_edge clock select edge_n vdd vss
Npd1 nor_mid select vdd vdd pmos_lvt nfin=2
Npd2 late clock nor_mid vdd pmos_lvt nfin=2
Nnd1 late clock vss vss nmos_lvt nfin=2 l=63n $ long channel sets the pulse width
Nnd2 late select vss vss nmos_lvt nfin=2 l=63n
Npe1 edge_n late vdd vdd pmos_lvt nfin=4
Npe2 edge_n clock vdd vdd pmos_lvt nfin=4
Nne1 edge_n clock nand_mid vss nmos_lvt nfin=8
Nne2 nand_mid late vss vss nmos_lvt nfin=8 $ at the foot, so the falling mid node does not kick late down
Cw_nor_mid nor_mid vss {cwire}
Cw_late late vss {cwire}
Cw_nand_mid nand_mid vss {cwire}
.ends

* phase splitter, a pass gate in place of the first inverter on the complement side
Npa ck_n ck vdd vdd pmos_lvt nfin=4
Nna ck_n ck vss vss nmos_lvt nfin=4
Nps ck_pass vss ck vdd pmos_lvt nfin=4
Nns ck_pass vdd ck vss nmos_lvt nfin=4
Npt ck_true ck_n vdd vdd pmos_lvt nfin=8
Nnt ck_true ck_n vss vss nmos_lvt nfin=8
Npc ck_comp ck_pass vdd vdd pmos_lvt nfin=8
Nnc ck_comp ck_pass vss vss nmos_lvt nfin=8
Npx1 ck_comp ck_true vdd vdd pmos_lvt nfin=2 $ weak cross-couple aligns the two sides
Nnx1 ck_comp ck_true vss vss nmos_lvt nfin=2
Npx2 ck_true ck_comp vdd vdd pmos_lvt nfin=2
Nnx2 ck_true ck_comp vss vss nmos_lvt nfin=2

* pick select
Nps1 select_n pick_edge vdd vdd pmos_lvt nfin=1
Nns1 select_n pick_edge vss vss nmos_lvt nfin=1

* edge detectors for injection and pick
* an unselected twin keeps one enabled and one disabled pick detector on each
* side, so the load on ck_true and ck_comp does not depend on pick_edge
Xrise ck_true vss rise_n vdd vss slimmer_edge
Xfall ck_comp vss fall_n vdd vss slimmer_edge
Xpick_rise ck_true pick_edge pick_rise_n vdd vss slimmer_edge
Xpick_fall ck_comp select_n pick_fall_n vdd vss slimmer_edge
Xspare_rise ck_true select_n spare_rise_n vdd vss slimmer_edge
Xspare_fall ck_comp pick_edge spare_fall_n vdd vss slimmer_edge

* combining nand2s, active-high pulses
Npp1 pick pick_rise_n vdd vdd pmos_lvt nfin=4
Npp2 pick pick_fall_n vdd vdd pmos_lvt nfin=4
Nnp1 pick pick_rise_n np1 vss nmos_lvt nfin=4
Nnp2 np1 pick_fall_n vss vss nmos_lvt nfin=4
Npq1 pick_copy pick_rise_n vdd vdd pmos_lvt nfin=4 $ loads the pick pair as both_copy loads rise_n
Npq2 pick_copy pick_fall_n vdd vdd pmos_lvt nfin=4
Nnq1 pick_copy pick_rise_n nq1 vss nmos_lvt nfin=4
Nnq2 nq1 pick_fall_n vss vss nmos_lvt nfin=4
Npi1 both rise_n vdd vdd pmos_lvt nfin=4
Npi2 both fall_n vdd vdd pmos_lvt nfin=4
Nni1 both rise_n ni1 vss nmos_lvt nfin=4
Nni2 ni1 fall_n vss vss nmos_lvt nfin=4
Npj1 both_copy rise_n vdd vdd pmos_lvt nfin=4
Npj2 both_copy fall_n vdd vdd pmos_lvt nfin=4
Nnj1 both_copy rise_n nj1 vss nmos_lvt nfin=4
Nnj2 nj1 fall_n vss vss nmos_lvt nfin=4

Nps2 spare spare_rise_n vdd vdd pmos_lvt nfin=4
Nps3 spare spare_fall_n vdd vdd pmos_lvt nfin=4
Nns2 spare spare_rise_n ns1 vss nmos_lvt nfin=4
Nns3 ns1 spare_fall_n vss vss nmos_lvt nfin=4
Nps4 spare_copy spare_rise_n vdd vdd pmos_lvt nfin=4
Nps5 spare_copy spare_fall_n vdd vdd pmos_lvt nfin=4
Nns4 spare_copy spare_rise_n ns2 vss nmos_lvt nfin=4
Nns5 ns2 spare_fall_n vss vss nmos_lvt nfin=4

* copy of the sampler clock-latch set path, nor2 then inverter
Npn1 set_n both pn1 vdd pmos_lvt nfin=4
Npn2 pn1 vss vdd vdd pmos_lvt nfin=4
Nnn1 set_n both vss vss nmos_lvt nfin=2
Nnn2 set_n vss vss vss nmos_lvt nfin=2
Npl1 latch_load set_n vdd vdd pmos_lvt nfin=4 $ stands for the reset nor2 input of the latch
Nnl1 latch_load set_n vss vss nmos_lvt nfin=2
Npo inj set_n vdd vdd pmos_lvt nfin=6
Nno inj set_n vss vss nmos_lvt nfin=4

* complement for the pmos injection switches, a pass gate in place of the inverter
Npm1 injb_pre both_copy pm1 vdd pmos_lvt nfin=2 $ sized with the load below to align injb with inj
Npm2 pm1 vss vdd vdd pmos_lvt nfin=2
Nnm1 injb_pre both_copy vss vss nmos_lvt nfin=2
Nnm2 injb_pre vss vss vss nmos_lvt nfin=2
Npl5 injb_load injb_pre vdd vdd pmos_lvt nfin=8
Nnl5 injb_load injb_pre vss vss nmos_lvt nfin=4
Npb2 injb vss injb_pre vdd pmos_lvt nfin=6
Nnb2 injb vdd injb_pre vss nmos_lvt nfin=4

* stand for the sampler nor2 input on the unused copies
Npl2 pick_load pick_copy vdd vdd pmos_lvt nfin=4
Nnl2 pick_load pick_copy vss vss nmos_lvt nfin=2
Npl3 spare_load spare vdd vdd pmos_lvt nfin=4
Nnl3 spare_load spare vss vss nmos_lvt nfin=2
Npl4 spare_copy_load spare_copy vdd vdd pmos_lvt nfin=4
Nnl4 spare_copy_load spare_copy vss vss nmos_lvt nfin=2

Cw_ck_n ck_n vss {cwire}
Cw_ck_pass ck_pass vss {cwire}
Cw_ck_true ck_true vss {cwire}
Cw_ck_comp ck_comp vss {cwire}
Cw_select_n select_n vss {cwire}
Cw_rise_n rise_n vss {cwire}
Cw_fall_n fall_n vss {cwire}
Cw_pick_rise_n pick_rise_n vss {cwire}
Cw_pick_fall_n pick_fall_n vss {cwire}
Cw_np1 np1 vss {cwire}
Cw_pick_copy pick_copy vss {cwire}
Cw_nq1 nq1 vss {cwire}
Cw_both both vss {cwire}
Cw_ni1 ni1 vss {cwire}
Cw_both_copy both_copy vss {cwire}
Cw_nj1 nj1 vss {cwire}
Cw_spare_rise_n spare_rise_n vss {cwire}
Cw_spare_fall_n spare_fall_n vss {cwire}
Cw_spare spare vss {cwire}
Cw_ns1 ns1 vss {cwire}
Cw_spare_copy spare_copy vss {cwire}
Cw_ns2 ns2 vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_pn1 pn1 vss {cwire}
Cw_injb_pre injb_pre vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_latch_load latch_load vss {cwire}
Cw_pick_load pick_load vss {cwire}
Cw_spare_load spare_load vss {cwire}
Cw_spare_copy_load spare_copy_load vss {cwire}
Cw_injb_load injb_load vss {cwire}

.ends
