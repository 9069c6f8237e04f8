* slimmer: edge pulses for injection and for the sampler pick

.subckt slimmer ck pick_edge skip delay0 delay1 delay2 inj injb rel relb pick vdd vss

* pick clock
* three inverters as in the coarse delay, so that code 0 puts the inj centre within a few ps of pick
Nppd1 pick_ck1 ck vdd vdd pmos_lvt nfin=5 $ as the coarse chain
Nnpd1 pick_ck1 ck vss vss nmos_lvt nfin=3 $ as the coarse chain
Nppd2 pick_ck2 pick_ck1 vdd vdd pmos_lvt nfin=5 $ as the coarse chain
Nnpd2 pick_ck2 pick_ck1 vss vss nmos_lvt nfin=3 $ as the coarse chain
Nppd3 pick_ck pick_ck2 vdd vdd pmos_lvt nfin=5 $ as the coarse chain
Nnpd3 pick_ck pick_ck2 vss vss nmos_lvt nfin=3 $ as the coarse chain

* pick phase splitter, a pass gate in place of the first inverter on the true side
Npa ck_p pick_ck vdd vdd pmos_lvt nfin=3 $ drives the splitter output stage
Nna ck_p pick_ck vss vss nmos_lvt nfin=3 $ drives the splitter output stage
Nps ck_pass vss pick_ck vdd pmos_lvt nfin=2 $ matches the inverter on the complement side
Nns ck_pass vdd pick_ck vss nmos_lvt nfin=2 $ matches the inverter on the complement side
Npt ck_true ck_pass vdd vdd pmos_lvt nfin=6 $ a detector and its delay stage
Nnt ck_true ck_pass vss vss nmos_lvt nfin=4 $ a detector and its delay stage
Npc ck_comp ck_p vdd vdd pmos_lvt nfin=6 $ a detector and its delay stage
Nnc ck_comp ck_p vss vss nmos_lvt nfin=4 $ a detector and its delay stage
Npx1 ck_comp ck_true vdd vdd pmos_lvt nfin=1 $ weak, only aligns the two sides
Nnx1 ck_comp ck_true vss vss nmos_lvt nfin=1 $ weak, only aligns the two sides
Npx2 ck_true ck_comp vdd vdd pmos_lvt nfin=1 $ weak, only aligns the two sides
Nnx2 ck_true ck_comp vss vss nmos_lvt nfin=1 $ weak, only aligns the two sides

* pick rising-edge detector
Npdr late_rise ck_true vdd vdd pmos_lvt nfin=2 $ fast reset of the delay stage
Nndr1 late_rise ck_true late_rise_mid vss nmos_lvt nfin=1 $ two-stack sets the pick width
Nndr2 late_rise_mid ck_true vss vss nmos_lvt nfin=1 $ two-stack sets the pick width
Npr1 rise_n ck_true vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Npr2 rise_n late_rise vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Nnr1 rise_n ck_true rise_mid vss nmos_lvt nfin=6 $ drives one pick gate input
Nnr2 rise_mid late_rise vss vss nmos_lvt nfin=6 $ drives one pick gate input

* pick falling-edge detector
Npdf late_fall ck_comp vdd vdd pmos_lvt nfin=2 $ fast reset of the delay stage
Nndf1 late_fall ck_comp late_fall_mid vss nmos_lvt nfin=1 $ two-stack sets the pick width
Nndf2 late_fall_mid ck_comp vss vss nmos_lvt nfin=1 $ two-stack sets the pick width
Npf1 fall_n ck_comp vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Npf2 fall_n late_fall vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Nnf1 fall_n ck_comp fall_mid vss nmos_lvt nfin=6 $ drives one pick gate input
Nnf2 fall_mid late_fall vss vss nmos_lvt nfin=6 $ drives one pick gate input

* pick gate, a mux of the two pulses
Nsp select_n pick_edge vdd vdd pmos_lvt nfin=1 $ static select
Nsn select_n pick_edge vss vss nmos_lvt nfin=1 $ static select
Npp1 pick rise_n pick_p1 vdd pmos_lvt nfin=8 $ series pair as strong as a nand2 pull-up
Npp2 pick_p1 pick_edge vdd vdd pmos_lvt nfin=8 $ series pair as strong as a nand2 pull-up
Npp3 pick fall_n pick_p2 vdd pmos_lvt nfin=8 $ series pair as strong as a nand2 pull-up
Npp4 pick_p2 select_n vdd vdd pmos_lvt nfin=8 $ series pair as strong as a nand2 pull-up
Nnp1 pick rise_n pick_n1 vss nmos_lvt nfin=4 $ drives the sampler set path
Nnp2 pick_n1 select_n vss vss nmos_lvt nfin=4 $ drives the sampler set path
Nnp3 pick fall_n pick_n2 vss nmos_lvt nfin=4 $ drives the sampler set path
Nnp4 pick_n2 pick_edge vss vss nmos_lvt nfin=4 $ drives the sampler set path

* dummy pick gate
Ndp1 dummy ck dummy_p1 vdd pmos_lvt nfin=8 $ copy of the pick gate
Ndp2 dummy_p1 vss vdd vdd pmos_lvt nfin=8 $ copy of the pick gate
Ndp3 dummy vdd dummy_p2 vdd pmos_lvt nfin=8 $ copy of the pick gate
Ndp4 dummy_p2 vdd vdd vdd pmos_lvt nfin=8 $ copy of the pick gate
Ndn1 dummy ck dummy_n1 vss nmos_lvt nfin=4 $ copy of the pick gate
Ndn2 dummy_n1 vdd vss vss nmos_lvt nfin=4 $ copy of the pick gate
Ndn3 dummy vdd dummy_n2 vss nmos_lvt nfin=4 $ copy of the pick gate
Ndn4 dummy_n2 vss vss vss nmos_lvt nfin=4 $ copy of the pick gate

* coarse delay
* every bit loads both chain nodes alike, so rising and falling clock edges are delayed alike
Npd1 coarse1 dummy vdd vdd pmos_lvt nfin=5 $ balanced edges, load close to the set path
Nnd1 coarse1 dummy vss vss nmos_lvt nfin=3 $ balanced edges, load close to the set path
Npd2 coarse2 coarse1 vdd vdd pmos_lvt nfin=5 $ same as the first stage
Nnd2 coarse2 coarse1 vss vss nmos_lvt nfin=3 $ same as the first stage
Npd3 coarse3 coarse2 vdd vdd pmos_lvt nfin=5 $ restores the edge rate after the loads
Nnd3 coarse3 coarse2 vss vss nmos_lvt nfin=3 $ restores the edge rate after the loads

* code inverters and switched loads
Npb0 delay0_n delay0 vdd vdd pmos_lvt nfin=1 $ static code
Nnb0 delay0_n delay0 vss vss nmos_lvt nfin=1 $ static code
Npb1 delay1_n delay1 vdd vdd pmos_lvt nfin=1 $ static code
Nnb1 delay1_n delay1 vss vss nmos_lvt nfin=1 $ static code
Npb2 delay2_n delay2 vdd vdd pmos_lvt nfin=1 $ static code
Nnb2 delay2_n delay2 vss vss nmos_lvt nfin=1 $ static code

Nta0 coarse1 delay0 load1_0 vss nmos_lvt nfin=1 $ sized with its 0.65 fF load
Npa0 coarse1 delay0_n load1_0 vdd pmos_lvt nfin=1 $ sized with its 0.65 fF load
Ntb0 coarse2 delay0 load2_0 vss nmos_lvt nfin=1 $ sized with its 0.65 fF load
Npb0s coarse2 delay0_n load2_0 vdd pmos_lvt nfin=1 $ sized with its 0.65 fF load
Nta1 coarse1 delay1 load1_1 vss nmos_lvt nfin=2 $ twice bit 0
Npa1 coarse1 delay1_n load1_1 vdd pmos_lvt nfin=2 $ twice bit 0
Ntb1 coarse2 delay1 load2_1 vss nmos_lvt nfin=2 $ twice bit 0
Npb1s coarse2 delay1_n load2_1 vdd pmos_lvt nfin=2 $ twice bit 0
Nta2 coarse1 delay2 load1_2 vss nmos_lvt nfin=4 $ four times bit 0
Npa2 coarse1 delay2_n load1_2 vdd pmos_lvt nfin=4 $ four times bit 0
Ntb2 coarse2 delay2 load2_2 vss nmos_lvt nfin=4 $ four times bit 0
Npb2s coarse2 delay2_n load2_2 vdd pmos_lvt nfin=4 $ four times bit 0
Cl1_0 load1_0 vss {0.65f*cscale} $ with Cl2_0, about 5 ps at tt
Cl2_0 load2_0 vss {0.65f*cscale} $ bit 0
Cl1_1 load1_1 vss {1.3f*cscale} $ bit 1
Cl2_1 load2_1 vss {1.3f*cscale} $ bit 1
Cl1_2 load1_2 vss {2.6f*cscale} $ bit 2
Cl2_2 load2_2 vss {2.6f*cscale} $ bit 2

* injection phase splitter
Npia clk_n coarse3 vdd vdd pmos_lvt nfin=6 $ output stage load, trimmed for equal edge delays
Nnia clk_n coarse3 vss vss nmos_lvt nfin=4 $ output stage load, trimmed for equal edge delays
Nnia_t1 clk_n coarse3 clk_trim vss nmos_lvt nfin=1 $ half-fin trim of the rising-edge delay
Nnia_t2 clk_trim coarse3 vss vss nmos_lvt nfin=1 $ half-fin trim of the rising-edge delay
Npis clk_pass vss coarse3 vdd pmos_lvt nfin=4 $ matches the inverter on the true side
Nnis clk_pass vdd coarse3 vss nmos_lvt nfin=4 $ matches the inverter on the true side
Npit ck_t clk_n vdd vdd pmos_lvt nfin=12 $ four pulse gates and two release stages
Nnit ck_t clk_n vss vss nmos_lvt nfin=10 $ four pulse gates and two release stages
Npic ck_c clk_pass vdd vdd pmos_lvt nfin=12 $ four pulse gates and two release stages
Nnic ck_c clk_pass vss vss nmos_lvt nfin=10 $ four pulse gates and two release stages
Npix1 ck_c ck_t vdd vdd pmos_lvt nfin=3 $ aligns ck_t and ck_c
Nnix1 ck_c ck_t vss vss nmos_lvt nfin=3 $ aligns ck_t and ck_c
Npix2 ck_t ck_c vdd vdd pmos_lvt nfin=3 $ aligns ck_t and ck_c
Nnix2 ck_t ck_c vss vss nmos_lvt nfin=3 $ aligns ck_t and ck_c

* skip retiming
* the rising-edge enable moves only while ck is low and the falling-edge one only while it is high
* the latches run on the undelayed clock so that an enable has settled before the delayed edge arrives
Npr_d1 en_rise_x skip en_rise_p vdd pmos_lvt nfin=1 $ slow data, min size
Npr_d2 en_rise_p ck vdd vdd pmos_lvt nfin=1 $ slow data, min size
Nnr_d1 en_rise_x skip en_rise_q vss nmos_lvt nfin=1 $ slow data, min size
Nnr_d2 en_rise_q pick_ck1 vss vss nmos_lvt nfin=1 $ slow data, min size
Npr_k1 en_rise_x en_rise_n en_rise_s vdd pmos_lvt nfin=1 $ keeper, min size
Npr_k2 en_rise_s pick_ck1 vdd vdd pmos_lvt nfin=1 $ keeper, min size
Nnr_k1 en_rise_x en_rise_n en_rise_t vss nmos_lvt nfin=1 $ keeper, min size
Nnr_k2 en_rise_t ck vss vss nmos_lvt nfin=1 $ keeper, min size
Npr_o en_rise_n en_rise_x vdd vdd pmos_lvt nfin=2 $ drives two enable gates
Nnr_o en_rise_n en_rise_x vss vss nmos_lvt nfin=2 $ drives two enable gates
Npr_e en_rise en_rise_n vdd vdd pmos_lvt nfin=2 $ drives two enable gates
Nnr_e en_rise en_rise_n vss vss nmos_lvt nfin=2 $ drives two enable gates

Npf_d1 en_fall_x skip en_fall_p vdd pmos_lvt nfin=1 $ slow data, min size
Npf_d2 en_fall_p pick_ck1 vdd vdd pmos_lvt nfin=1 $ slow data, min size
Nnf_d1 en_fall_x skip en_fall_q vss nmos_lvt nfin=1 $ slow data, min size
Nnf_d2 en_fall_q ck vss vss nmos_lvt nfin=1 $ slow data, min size
Npf_k1 en_fall_x en_fall_n en_fall_s vdd pmos_lvt nfin=1 $ keeper, min size
Npf_k2 en_fall_s ck vdd vdd pmos_lvt nfin=1 $ keeper, min size
Nnf_k1 en_fall_x en_fall_n en_fall_t vss nmos_lvt nfin=1 $ keeper, min size
Nnf_k2 en_fall_t pick_ck1 vss vss nmos_lvt nfin=1 $ keeper, min size
Npf_o en_fall_n en_fall_x vdd vdd pmos_lvt nfin=2 $ drives two enable gates
Nnf_o en_fall_n en_fall_x vss vss nmos_lvt nfin=2 $ drives two enable gates
Npf_e en_fall en_fall_n vdd vdd pmos_lvt nfin=2 $ drives two enable gates
Nnf_e en_fall en_fall_n vss vss nmos_lvt nfin=2 $ drives two enable gates

* pulse ends, gated by the edge enables
* a disabled edge holds its stop high (inj) or low (injb), so that branch never conducts
Nnsr1 gate_rise ck_t vss vss nmos_lvt nfin=2 $ with the inverter, sets the inj width
Nnsr2 gate_rise en_rise_n vss vss nmos_lvt nfin=2 $ as the timed device
Npsr1 gate_rise ck_t gate_rise_m vdd pmos_lvt nfin=2 $ as the timed device
Npsr2 gate_rise_m en_rise_n vdd vdd pmos_lvt nfin=2 $ as the timed device
Npsr3 stop_rise gate_rise vdd vdd pmos_lvt nfin=6 $ sharp end of the inj pulse
Nnsr3 stop_rise gate_rise vss vss nmos_lvt nfin=4 $ recovery, not timed
Nnsf1 gate_fall ck_c vss vss nmos_lvt nfin=2 $ with the inverter, sets the inj width
Nnsf2 gate_fall en_fall_n vss vss nmos_lvt nfin=2 $ as the timed device
Npsf1 gate_fall ck_c gate_fall_m vdd pmos_lvt nfin=2 $ as the timed device
Npsf2 gate_fall_m en_fall_n vdd vdd pmos_lvt nfin=2 $ as the timed device
Npsf3 stop_fall gate_fall vdd vdd pmos_lvt nfin=6 $ sharp end of the inj pulse
Nnsf3 stop_fall gate_fall vss vss nmos_lvt nfin=4 $ recovery, not timed
Npbr1 gateb_rise ck_c vdd vdd pmos_lvt nfin=2 $ with the inverter, sets the injb width
Npbr2 gateb_rise en_rise vdd vdd pmos_lvt nfin=2 $ as the timed device
Nnbr1 gateb_rise ck_c gateb_rise_m vss nmos_lvt nfin=2 $ as the timed device
Nnbr2 gateb_rise_m en_rise vss vss nmos_lvt nfin=2 $ as the timed device
Npbr3 stopb_rise gateb_rise vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Nnbr3 stopb_rise gateb_rise vss vss nmos_lvt nfin=8 $ sharp end of the injb pulse
Npbf1 gateb_fall ck_t vdd vdd pmos_lvt nfin=2 $ with the inverter, sets the injb width
Npbf2 gateb_fall en_fall vdd vdd pmos_lvt nfin=2 $ as the timed device
Nnbf1 gateb_fall ck_t gateb_fall_m vss nmos_lvt nfin=2 $ as the timed device
Nnbf2 gateb_fall_m en_fall vss vss nmos_lvt nfin=2 $ as the timed device
Npbf3 stopb_fall gateb_fall vdd vdd pmos_lvt nfin=4 $ recovery, not timed
Nnbf3 stopb_fall gateb_fall vss vss nmos_lvt nfin=8 $ sharp end of the injb pulse

* inj, high from the fall of ck_c (rising edge) or ck_t (falling edge) until its stop rises
Npj1 inj ck_c inj_r vdd pmos_lvt nfin=12 $ full swing at ss
Npj2 inj_r stop_rise vdd vdd pmos_lvt nfin=12 $ full swing at ss
Npj3 inj ck_t inj_f vdd pmos_lvt nfin=12 $ full swing at ss
Npj4 inj_f stop_fall vdd vdd pmos_lvt nfin=12 $ full swing at ss
Nnj1 inj ck_c inj_m vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj2 inj stop_rise inj_m vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj3 inj_m ck_t vss vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj4 inj_m stop_fall vss vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj5 inj ck_t inj_n vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj6 inj stop_fall inj_n vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj7 inj_n ck_c vss vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges
Nnj8 inj_n stop_rise vss vss nmos_lvt nfin=4 $ two halves in opposite order, alike for both edges

* injb, low from the rise of ck_t (rising edge) or ck_c (falling edge) until its stop falls
Nnk1 injb ck_t injb_r vss nmos_lvt nfin=10 $ full swing at ss, starts with inj
Nnk2 injb_r stopb_rise vss vss nmos_lvt nfin=10 $ full swing at ss, starts with inj
Nnk3 injb ck_c injb_f vss nmos_lvt nfin=10 $ full swing at ss, starts with inj
Nnk4 injb_f stopb_fall vss vss nmos_lvt nfin=10 $ full swing at ss, starts with inj
Npk1 injb ck_t injb_m vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk2 injb stopb_rise injb_m vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk3 injb_m ck_c vdd vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk4 injb_m stopb_fall vdd vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk5 injb ck_c injb_n vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk6 injb stopb_fall injb_n vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk7 injb_n ck_t vdd vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj
Npk8 injb_n stopb_rise vdd vdd pmos_lvt nfin=5 $ two halves in opposite order, ends with inj

* release pulse ends
Npwt1 rel_t_p ck_t vdd vdd pmos_lvt nfin=1 $ stacked to set the release width
Npwt2 rel_t_n ck_t rel_t_p vdd pmos_lvt nfin=1 $ stacked to set the release width
Nnwt1 rel_t_n ck_t rel_t_q vss nmos_lvt nfin=1 $ stacked to set the release width
Nnwt2 rel_t_q ck_t vss vss nmos_lvt nfin=1 $ stacked to set the release width
Npwt3 rel_t rel_t_n vdd vdd pmos_lvt nfin=2 $ drives two release gates
Nnwt3 rel_t rel_t_n vss vss nmos_lvt nfin=2 $ drives two release gates
Npwc1 rel_c_p ck_c vdd vdd pmos_lvt nfin=1 $ stacked to set the release width
Npwc2 rel_c_n ck_c rel_c_p vdd pmos_lvt nfin=1 $ stacked to set the release width
Nnwc1 rel_c_n ck_c rel_c_q vss nmos_lvt nfin=1 $ stacked to set the release width
Nnwc2 rel_c_q ck_c vss vss nmos_lvt nfin=1 $ stacked to set the release width
Npwc3 rel_c rel_c_n vdd vdd pmos_lvt nfin=2 $ drives two release gates
Nnwc3 rel_c rel_c_n vss vss nmos_lvt nfin=2 $ drives two release gates

* release pulse, never blanked
Npl1 rel ck_c rel_r vdd pmos_lvt nfin=3 $ one-fin transmission gate load
Npl2 rel_r rel_t vdd vdd pmos_lvt nfin=3 $ one-fin transmission gate load
Npl3 rel ck_t rel_f vdd pmos_lvt nfin=3 $ one-fin transmission gate load
Npl4 rel_f rel_c vdd vdd pmos_lvt nfin=3 $ one-fin transmission gate load
Nnl1 rel ck_c rel_m vss nmos_lvt nfin=2 $ one-fin transmission gate load
Nnl2 rel rel_t rel_m vss nmos_lvt nfin=2 $ one-fin transmission gate load
Nnl3 rel_m ck_t vss vss nmos_lvt nfin=2 $ one-fin transmission gate load
Nnl4 rel_m rel_c vss vss nmos_lvt nfin=2 $ one-fin transmission gate load
Nnm1 relb ck_t relb_r vss nmos_lvt nfin=3 $ one-fin transmission gate load
Nnm2 relb_r rel_c vss vss nmos_lvt nfin=3 $ one-fin transmission gate load
Nnm3 relb ck_c relb_f vss nmos_lvt nfin=3 $ one-fin transmission gate load
Nnm4 relb_f rel_t vss vss nmos_lvt nfin=3 $ one-fin transmission gate load
Npm1 relb ck_t relb_m vdd pmos_lvt nfin=2 $ one-fin transmission gate load
Npm2 relb rel_c relb_m vdd pmos_lvt nfin=2 $ one-fin transmission gate load
Npm3 relb_m ck_c vdd vdd pmos_lvt nfin=2 $ one-fin transmission gate load
Npm4 relb_m rel_t vdd vdd pmos_lvt nfin=2 $ one-fin transmission gate load

Cw_pick_ck1 pick_ck1 vss {cwire}
Cw_pick_ck pick_ck vss {cwire}
Cw_pick_ck2 pick_ck2 vss {cwire}
Cw_ck_p ck_p vss {cwire}
Cw_ck_pass ck_pass vss {cwire}
Cw_ck_true ck_true vss {cwire}
Cw_ck_comp ck_comp vss {cwire}
Cw_late_rise late_rise vss {cwire}
Cw_late_fall late_fall vss {cwire}
Cw_late_rise_mid late_rise_mid vss {cwire}
Cw_late_fall_mid late_fall_mid vss {cwire}
Cw_rise_n rise_n vss {cwire}
Cw_fall_n fall_n vss {cwire}
Cw_rise_mid rise_mid vss {cwire}
Cw_fall_mid fall_mid vss {cwire}
Cw_select_n select_n vss {cwire}
Cw_pick_p1 pick_p1 vss {cwire}
Cw_pick_p2 pick_p2 vss {cwire}
Cw_pick_n1 pick_n1 vss {cwire}
Cw_pick_n2 pick_n2 vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_dummy_p1 dummy_p1 vss {cwire}
Cw_dummy_p2 dummy_p2 vss {cwire}
Cw_dummy_n1 dummy_n1 vss {cwire}
Cw_dummy_n2 dummy_n2 vss {cwire}
Cw_coarse1 coarse1 vss {cwire}
Cw_coarse2 coarse2 vss {cwire}
Cw_coarse3 coarse3 vss {cwire}
Cw_delay0_n delay0_n vss {cwire}
Cw_delay1_n delay1_n vss {cwire}
Cw_delay2_n delay2_n vss {cwire}
Cw_load1_0 load1_0 vss {cwire}
Cw_load2_0 load2_0 vss {cwire}
Cw_load1_1 load1_1 vss {cwire}
Cw_load2_1 load2_1 vss {cwire}
Cw_load1_2 load1_2 vss {cwire}
Cw_load2_2 load2_2 vss {cwire}
Cw_clk_n clk_n vss {cwire}
Cw_clk_trim clk_trim vss {cwire}
Cw_clk_pass clk_pass vss {cwire}
Cw_ck_t ck_t vss {cwire}
Cw_ck_c ck_c vss {cwire}
Cw_rel_t_p rel_t_p vss {cwire}
Cw_rel_t_n rel_t_n vss {cwire}
Cw_rel_t_q rel_t_q vss {cwire}
Cw_rel_t rel_t vss {cwire}
Cw_rel_c_p rel_c_p vss {cwire}
Cw_rel_c_n rel_c_n vss {cwire}
Cw_rel_c_q rel_c_q vss {cwire}
Cw_rel_c rel_c vss {cwire}
Cw_en_rise_x en_rise_x vss {cwire}
Cw_en_rise_p en_rise_p vss {cwire}
Cw_en_rise_q en_rise_q vss {cwire}
Cw_en_rise_s en_rise_s vss {cwire}
Cw_en_rise_t en_rise_t vss {cwire}
Cw_en_rise_n en_rise_n vss {cwire}
Cw_en_rise en_rise vss {cwire}
Cw_en_fall_x en_fall_x vss {cwire}
Cw_en_fall_p en_fall_p vss {cwire}
Cw_en_fall_q en_fall_q vss {cwire}
Cw_en_fall_s en_fall_s vss {cwire}
Cw_en_fall_t en_fall_t vss {cwire}
Cw_en_fall_n en_fall_n vss {cwire}
Cw_en_fall en_fall vss {cwire}
Cw_gate_rise gate_rise vss {cwire}
Cw_gate_fall gate_fall vss {cwire}
Cw_gate_rise_m gate_rise_m vss {cwire}
Cw_gate_fall_m gate_fall_m vss {cwire}
Cw_gateb_rise gateb_rise vss {cwire}
Cw_gateb_fall gateb_fall vss {cwire}
Cw_gateb_rise_m gateb_rise_m vss {cwire}
Cw_gateb_fall_m gateb_fall_m vss {cwire}
Cw_stop_rise stop_rise vss {cwire}
Cw_stop_fall stop_fall vss {cwire}
Cw_stopb_rise stopb_rise vss {cwire}
Cw_stopb_fall stopb_fall vss {cwire}
Cw_inj_r inj_r vss {cwire}
Cw_inj_f inj_f vss {cwire}
Cw_inj_m inj_m vss {cwire}
Cw_inj_n inj_n vss {cwire}
Cw_injb_r injb_r vss {cwire}
Cw_injb_f injb_f vss {cwire}
Cw_injb_m injb_m vss {cwire}
Cw_injb_n injb_n vss {cwire}
Cw_rel_r rel_r vss {cwire}
Cw_rel_f rel_f vss {cwire}
Cw_rel_m rel_m vss {cwire}
Cw_relb_r relb_r vss {cwire}
Cw_relb_f relb_f vss {cwire}
Cw_relb_m relb_m vss {cwire}
.ends
