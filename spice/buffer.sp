* buffer: ring pair to full-swing clocks, skew and duty trim

.subckt buffer a_p a_n y_p y_n en skew0 skew1 skew2 skew3 skew4
+ duty0 duty1 duty2 duty3 duty4 vdd vss

* enable
Nenb_p enb en vdd vdd pmos_lvt nfin=1 $ static
Nenb_n enb en vss vss nmos_lvt nfin=1 $ static
Cw_enb enb vss {cwire}

* duty code, true and inverted
Ninv0_p dutyb0 duty0 vdd vdd pmos_lvt nfin=1 $ static, drives resistors only
Ninv0_n dutyb0 duty0 vss vss nmos_lvt nfin=1
Ninv1_p dutyb1 duty1 vdd vdd pmos_lvt nfin=1
Ninv1_n dutyb1 duty1 vss vss nmos_lvt nfin=1
Ninv2_p dutyb2 duty2 vdd vdd pmos_lvt nfin=1
Ninv2_n dutyb2 duty2 vss vss nmos_lvt nfin=1
Ninv3_p dutyb3 duty3 vdd vdd pmos_lvt nfin=1
Ninv3_n dutyb3 duty3 vss vss nmos_lvt nfin=1
Ninv4_p dutyb4 duty4 vdd vdd pmos_lvt nfin=1
Ninv4_n dutyb4 duty4 vss vss nmos_lvt nfin=1
Nbuf0_p dutyt0 dutyb0 vdd vdd pmos_lvt nfin=1 $ static
Nbuf0_n dutyt0 dutyb0 vss vss nmos_lvt nfin=1
Nbuf1_p dutyt1 dutyb1 vdd vdd pmos_lvt nfin=1
Nbuf1_n dutyt1 dutyb1 vss vss nmos_lvt nfin=1
Nbuf2_p dutyt2 dutyb2 vdd vdd pmos_lvt nfin=1
Nbuf2_n dutyt2 dutyb2 vss vss nmos_lvt nfin=1
Nbuf3_p dutyt3 dutyb3 vdd vdd pmos_lvt nfin=1
Nbuf3_n dutyt3 dutyb3 vss vss nmos_lvt nfin=1
Nbuf4_p dutyt4 dutyb4 vdd vdd pmos_lvt nfin=1
Nbuf4_n dutyt4 dutyb4 vss vss nmos_lvt nfin=1
Cw_db0 dutyb0 vss {cwire}
Cw_db1 dutyb1 vss {cwire}
Cw_db2 dutyb2 vss {cwire}
Cw_db3 dutyb3 vss {cwire}
Cw_db4 dutyb4 vss {cwire}
Cw_dt0 dutyt0 vss {cwire}
Cw_dt1 dutyt1 vss {cwire}
Cw_dt2 dutyt2 vss {cwire}
Cw_dt3 dutyt3 vss {cwire}
Cw_dt4 dutyt4 vss {cwire}

* a higher code raises the duty of y_p and lowers that of y_n
xpath_p a_p y_p en enb dutyt0 dutyt1 dutyt2 dutyt3 dutyt4 vss
+ skew0 skew1 skew2 skew3 skew4 vdd vss buffer_path
xpath_n a_n y_n en enb dutyb0 dutyb1 dutyb2 dutyb3 dutyb4 vdd
+ skew0 skew1 skew2 skew3 skew4 vdd vss buffer_path

.ends

.subckt buffer_path a y en enb code0 code1 code2 code3 code4 code_rest
+ skew0 skew1 skew2 skew3 skew4 vdd vss

* ac coupling, self bias and bias trim
Ccouple a sense {2f*cscale}
Rfeedback stage1 loop {1meg*rscale}
Rcode0 code0 sense {128meg*rscale}
Rcode1 code1 sense {64meg*rscale}
Rcode2 code2 sense {32meg*rscale}
Rcode3 code3 sense {16meg*rscale}
Rcode4 code4 sense {8meg*rscale}
Rcode_rest code_rest sense {128meg*rscale}
Cw_sense sense vss {cwire}

* feedback opens in standby so the trim code holds the bias
Nloop_n loop en sense vss nmos_lvt nfin=1
Nloop_p loop enb sense vdd pmos_lvt nfin=1
Cw_loop loop vss {cwire}

* first inverter, pulled high in standby
N1_p stage1 sense vdd vdd pmos_lvt nfin=1 $ small load on the ring
N1_n stage1 sense foot vss nmos_lvt nfin=1 $ small load on the ring
Nfoot foot en vss vss nmos_lvt nfin=4 $ standby cut, wide to keep the trip point near mid-supply
Cw_foot foot vss {cwire}
Cw_stage1 stage1 vss {cwire}

* second and third inverters, equal loads so rise and fall errors cancel
N2_p stage2 stage1 vdd vdd pmos_lvt nfin=5 $ drives the skew load
N2_n stage2 stage1 vss vss nmos_lvt nfin=5
N3_p stage3 stage2 vdd vdd pmos_lvt nfin=5
N3_n stage3 stage2 vss vss nmos_lvt nfin=5
Ndummy_p spare stage2 vdd vdd pmos_lvt nfin=7 $ output driver gate less third inverter gate
Ndummy_n spare stage2 vss vss nmos_lvt nfin=7
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}
Cw_spare spare vss {cwire}

* skew load, half on each
xskewa_0_0 stage2 skew0 vss buffer_load
xskewa_1_0 stage2 skew1 vss buffer_load
xskewa_1_1 stage2 skew1 vss buffer_load
xskewa_2_0 stage2 skew2 vss buffer_load
xskewa_2_1 stage2 skew2 vss buffer_load
xskewa_2_2 stage2 skew2 vss buffer_load
xskewa_2_3 stage2 skew2 vss buffer_load
xskewa_3_0 stage2 skew3 vss buffer_load
xskewa_3_1 stage2 skew3 vss buffer_load
xskewa_3_2 stage2 skew3 vss buffer_load
xskewa_3_3 stage2 skew3 vss buffer_load
xskewa_3_4 stage2 skew3 vss buffer_load
xskewa_3_5 stage2 skew3 vss buffer_load
xskewa_3_6 stage2 skew3 vss buffer_load
xskewa_3_7 stage2 skew3 vss buffer_load
xskewa_4_0 stage2 skew4 vss buffer_load
xskewa_4_1 stage2 skew4 vss buffer_load
xskewa_4_2 stage2 skew4 vss buffer_load
xskewa_4_3 stage2 skew4 vss buffer_load
xskewa_4_4 stage2 skew4 vss buffer_load
xskewa_4_5 stage2 skew4 vss buffer_load
xskewa_4_6 stage2 skew4 vss buffer_load
xskewa_4_7 stage2 skew4 vss buffer_load
xskewa_4_8 stage2 skew4 vss buffer_load
xskewa_4_9 stage2 skew4 vss buffer_load
xskewa_4_10 stage2 skew4 vss buffer_load
xskewa_4_11 stage2 skew4 vss buffer_load
xskewa_4_12 stage2 skew4 vss buffer_load
xskewa_4_13 stage2 skew4 vss buffer_load
xskewa_4_14 stage2 skew4 vss buffer_load
xskewa_4_15 stage2 skew4 vss buffer_load
xskewb_0_0 stage3 skew0 vss buffer_load
xskewb_1_0 stage3 skew1 vss buffer_load
xskewb_1_1 stage3 skew1 vss buffer_load
xskewb_2_0 stage3 skew2 vss buffer_load
xskewb_2_1 stage3 skew2 vss buffer_load
xskewb_2_2 stage3 skew2 vss buffer_load
xskewb_2_3 stage3 skew2 vss buffer_load
xskewb_3_0 stage3 skew3 vss buffer_load
xskewb_3_1 stage3 skew3 vss buffer_load
xskewb_3_2 stage3 skew3 vss buffer_load
xskewb_3_3 stage3 skew3 vss buffer_load
xskewb_3_4 stage3 skew3 vss buffer_load
xskewb_3_5 stage3 skew3 vss buffer_load
xskewb_3_6 stage3 skew3 vss buffer_load
xskewb_3_7 stage3 skew3 vss buffer_load
xskewb_4_0 stage3 skew4 vss buffer_load
xskewb_4_1 stage3 skew4 vss buffer_load
xskewb_4_2 stage3 skew4 vss buffer_load
xskewb_4_3 stage3 skew4 vss buffer_load
xskewb_4_4 stage3 skew4 vss buffer_load
xskewb_4_5 stage3 skew4 vss buffer_load
xskewb_4_6 stage3 skew4 vss buffer_load
xskewb_4_7 stage3 skew4 vss buffer_load
xskewb_4_8 stage3 skew4 vss buffer_load
xskewb_4_9 stage3 skew4 vss buffer_load
xskewb_4_10 stage3 skew4 vss buffer_load
xskewb_4_11 stage3 skew4 vss buffer_load
xskewb_4_12 stage3 skew4 vss buffer_load
xskewb_4_13 stage3 skew4 vss buffer_load
xskewb_4_14 stage3 skew4 vss buffer_load
xskewb_4_15 stage3 skew4 vss buffer_load

* output driver
N4_p y stage3 vdd vdd pmos_lvt nfin=12 $ 10 fF plus the next stage
N4_n y stage3 vss vss nmos_lvt nfin=12

.ends

.subckt buffer_load node bit vss
Cunit node plate {150a*cscale}
Nswitch plate bit vss vss nmos_lvt nfin=1 $ grounds the plate, full gate drive on either edge
Cw_plate plate vss {cwire}
.ends
