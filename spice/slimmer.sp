* slimmer: edge pulses for injection and for the sampler pick

.subckt slimmer ck pick_edge skip delay0 delay1 delay2 inj injb rel relb pick vdd vss

* phase splitter, a pass gate in place of the first inverter on the complement side
Npa ck_n ck vdd vdd pmos_lvt nfin=3
Nna ck_n ck vss vss nmos_lvt nfin=3
Nps ck_pass vss ck vdd pmos_lvt nfin=2 $ matches the inverter delay on the true side
Nns ck_pass vdd ck vss nmos_lvt nfin=2
Npt ck_true ck_n vdd vdd pmos_lvt nfin=6 $ drives a detector and its delay inverter
Nnt ck_true ck_n vss vss nmos_lvt nfin=4
Npc ck_comp ck_pass vdd vdd pmos_lvt nfin=6
Nnc ck_comp ck_pass vss vss nmos_lvt nfin=4
Npx1 ck_comp ck_true vdd vdd pmos_lvt nfin=1 $ weak cross-couple aligns the two sides
Nnx1 ck_comp ck_true vss vss nmos_lvt nfin=1
Npx2 ck_true ck_comp vdd vdd pmos_lvt nfin=1
Nnx2 ck_true ck_comp vss vss nmos_lvt nfin=1

* rising-edge detector
Npdr late_rise ck_true vdd vdd pmos_lvt nfin=2
Nndr late_rise ck_true vss vss nmos_lvt nfin=1 l=44n $ long channel sets the pulse width
Npr1 rise_n ck_true vdd vdd pmos_lvt nfin=4
Npr2 rise_n late_rise vdd vdd pmos_lvt nfin=4
Nnr1 rise_n ck_true rise_mid vss nmos_lvt nfin=8 $ drives both combining gates
Nnr2 rise_mid late_rise vss vss nmos_lvt nfin=8 $ at the foot, so the falling mid node does not kick late down

* falling-edge detector, the same on the complement
Npdf late_fall ck_comp vdd vdd pmos_lvt nfin=2
Nndf late_fall ck_comp vss vss nmos_lvt nfin=1 l=44n
Npf1 fall_n ck_comp vdd vdd pmos_lvt nfin=4
Npf2 fall_n late_fall vdd vdd pmos_lvt nfin=4
Nnf1 fall_n ck_comp fall_mid vss nmos_lvt nfin=8
Nnf2 fall_mid late_fall vss vss nmos_lvt nfin=8

* pick gate, a mux of the two pulses
* only the picked pulse swings pick, so its detector carries more gate charge and the
* picked pulse comes out up to 2.5 ps narrower at ss than the other one
Nsp select_n pick_edge vdd vdd pmos_lvt nfin=1
Nsn select_n pick_edge vss vss nmos_lvt nfin=1
Npp1 pick rise_n pick_p1 vdd pmos_lvt nfin=8 $ series pair as strong as a nand2 pull-up
Npp2 pick_p1 pick_edge vdd vdd pmos_lvt nfin=8
Npp3 pick fall_n pick_p2 vdd pmos_lvt nfin=8
Npp4 pick_p2 select_n vdd vdd pmos_lvt nfin=8
Nnp1 pick rise_n pick_n1 vss nmos_lvt nfin=4
Nnp2 pick_n1 select_n vss vss nmos_lvt nfin=4
Nnp3 pick fall_n pick_n2 vss nmos_lvt nfin=4
Nnp4 pick_n2 pick_edge vss vss nmos_lvt nfin=4

* copy of the pick gate for injection, a nand2 with both pulses passed
* each pulse drives the top of one nmos stack and the foot of the other, so rising and
* falling pulses see the same gate, as the pick gate does whichever pulse it selects
Npb1 both rise_n both_p1 vdd pmos_lvt nfin=8
Npb2 both_p1 vss vdd vdd pmos_lvt nfin=8
Npb3 both fall_n both_p2 vdd pmos_lvt nfin=8
Npb4 both_p2 vss vdd vdd pmos_lvt nfin=8
Nnb1 both rise_n both_n1 vss nmos_lvt nfin=4
Nnb2 both_n1 fall_n vss vss nmos_lvt nfin=4
Nnb3 both fall_n both_n2 vss nmos_lvt nfin=4
Nnb4 both_n2 rise_n vss vss nmos_lvt nfin=4

* the sampler decides about 27 ps after the pick pulse at tt, so the injection is held back by
* six inverters (about 24 ps at tt) and the ring locks with its I crossing at the decision instant
Nap1 both_d1 both vdd vdd pmos_lvt nfin=3         $ balanced stages keep the pulse width
Nan1 both_d1 both vss vss nmos_lvt nfin=2
Nap3 both_d3 both_d1 vdd vdd pmos_lvt nfin=3
Nan3 both_d3 both_d1 vss vss nmos_lvt nfin=2
Nap4 both_d4 both_d3 vdd vdd pmos_lvt nfin=3
Nan4 both_d4 both_d3 vss vss nmos_lvt nfin=2
Nap5 both_d5 both_d4 vdd vdd pmos_lvt nfin=3
Nan5 both_d5 both_d4 vss vss nmos_lvt nfin=2
Nap6 both_d6 both_d5 vdd vdd pmos_lvt nfin=3
Nan6 both_d6 both_d5 vss vss nmos_lvt nfin=2
Cd3 both_d3 vss {0.5f*cscale}                    $ trims the last 3 ps
Nap2 both_d2 both_d6 vdd vdd pmos_lvt nfin=6      $ drives the set-path copy
Nan2 both_d2 both_d6 vss vss nmos_lvt nfin=4
Cw_both_d3 both_d3 vss {cwire}
Cw_both_d4 both_d4 vss {cwire}
Cw_both_d5 both_d5 vss {cwire}
Cw_both_d6 both_d6 vss {cwire}

* copy of the sampler clock-latch set path, nor2 then inverter
Nps1 set_m both_d2 vdd vdd pmos_lvt nfin=4
Nps2 set_n vss set_m vdd pmos_lvt nfin=4
Nns1 set_n both_d2 vss vss nmos_lvt nfin=2
Nns2 set_n vss vss vss nmos_lvt nfin=2
Npo inj set_n vdd vdd pmos_lvt nfin=6
Nno inj set_n vss vss nmos_lvt nfin=4

* complement for the pmos injection switches, a pass gate stands in for the inverter
Npi injb vss set_n vdd pmos_lvt nfin=1 $ sized to align injb with inj
Nni injb vdd set_n vss nmos_lvt nfin=1

* release copy
Npr rel set_n vdd vdd pmos_lvt nfin=2
Nnr rel set_n vss vss nmos_lvt nfin=1
Nprb relb rel vdd vdd pmos_lvt nfin=1
Nnrb relb rel vss vss nmos_lvt nfin=1

Cw_ck_n ck_n vss {cwire}
Cw_ck_pass ck_pass vss {cwire}
Cw_ck_true ck_true vss {cwire}
Cw_ck_comp ck_comp vss {cwire}
Cw_late_rise late_rise vss {cwire}
Cw_late_fall late_fall vss {cwire}
Cw_rise_n rise_n vss {cwire}
Cw_fall_n fall_n vss {cwire}
Cw_rise_mid rise_mid vss {cwire}
Cw_fall_mid fall_mid vss {cwire}
Cw_select_n select_n vss {cwire}
Cw_pick_p1 pick_p1 vss {cwire}
Cw_pick_p2 pick_p2 vss {cwire}
Cw_pick_n1 pick_n1 vss {cwire}
Cw_pick_n2 pick_n2 vss {cwire}
Cw_both both vss {cwire}
Cw_both_p1 both_p1 vss {cwire}
Cw_both_p2 both_p2 vss {cwire}
Cw_both_n1 both_n1 vss {cwire}
Cw_both_n2 both_n2 vss {cwire}
Cw_set_m set_m vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_both_d1 both_d1 vss {cwire}
Cw_both_d2 both_d2 vss {cwire}
.ends
