* buffer: ring pair to full-swing clocks, skew and duty trim

.subckt buffer a_p a_n y_p y_n en skew0 skew1 skew2 skew3 skew4 skew5
+ dutyp0 dutyp1 dutyp2 dutyp3 dutyp4 dutyn0 dutyn1 dutyn2 dutyn3 dutyn4 vdd vss

* code filters
* The skew caps draw 50 uA spikes from their code lines on every edge, so each bit
* reaches them through an RC that keeps the spikes off the logic.
Rskew5 skew5 load5 {20k*rscale}
Rskew4 skew4 load4 {20k*rscale}
Rskew3 skew3 load3 {20k*rscale}
Rskew2 skew2 load2 {20k*rscale}
Rskew1 skew1 load1 {20k*rscale}
Rskew0 skew0 load0 {20k*rscale}
Cskew5 load5 vss {64f*cscale}
Cskew4 load4 vss {32f*cscale}
Cskew3 load3 vss {16f*cscale}
Cskew2 load2 vss {8f*cscale}
Cskew1 load1 vss {8f*cscale}
Cskew0 load0 vss {4f*cscale}
Cw_load5 load5 vss {cwire}
Cw_load4 load4 vss {cwire}
Cw_load3 load3 vss {cwire}
Cw_load2 load2 vss {cwire}
Cw_load1 load1 vss {cwire}
Cw_load0 load0 vss {cwire}

* each path has its own duty code, a higher code raising its duty
xpath_p a_p y_p en dutyp0 dutyp1 dutyp2 dutyp3 dutyp4
+ load0 load1 load2 load3 load4 load5 vdd vss buffer_path
xpath_n a_n y_n en dutyn0 dutyn1 dutyn2 dutyn3 dutyn4
+ load0 load1 load2 load3 load4 load5 vdd vss buffer_path

.ends

.subckt buffer_path a y en code0 code1 code2 code3 code4
+ skew0 skew1 skew2 skew3 skew4 skew5 vdd vss

* ac coupling, self bias and bias trim
* The ladder sets 0.5% duty steps against the feedback, so the trim reaches 4.4 sigma of a
* path's mismatch at ss. A loop closed over three inverters would spread less but oscillates
* at about 2 GHz without an input, so the bias stays on the first.
Ccouple a sense {2f*cscale}
Rfeedback stage1 sense {0.9meg*rscale}
Rcode0 code0 sense {90meg*rscale}
Rcode1 code1 sense {45meg*rscale}
Rcode2 code2 sense {22.5meg*rscale}
Rcode3 code3 sense {11.25meg*rscale}
Rcode4 code4 sense {5.625meg*rscale}
Rcentre vdd sense {18meg*rscale} $ 5 steps up, puts code 16 within 0.4% of 50% at tt, ss and ff
Cw_sense sense vss {cwire}

* first inverter, floats high in standby
N1_p stage1 sense vdd vdd pmos_lvt nfin=1 $ small load on the ring
N1_n stage1 sense foot vss nmos_lvt nfin=1 $ small load on the ring
Nfoot foot en vss vss nmos_lvt nfin=4 $ standby cut, wide to keep the trip point near mid-supply
Cw_foot foot vss {cwire}
Cw_stage1 stage1 vss {cwire}

* second and third inverters
N2_p stage2 stage1 vdd vdd pmos_lvt nfin=4 $ fanout 4 from the first inverter
N2_n stage2 stage1 vss vss nmos_lvt nfin=4 $ matches the pull-up
N3_p stage3 stage2 vdd vdd pmos_lvt nfin=4 $ same as the second inverter, so skew load on both is even
N3_n stage3 stage2 vss vss nmos_lvt nfin=4 $ same as the second inverter
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}

* skew load, binary weighted
* A pmos gate on the path node with its channel on the code bit loads only the low part of
* the swing when the bit is set. Bits 2 to 4 are therefore split over stage2 and stage3 so
* that rising and falling outputs move together. Bits 0 and 1 sit on one node each and
* move the duty by about 0.1% at tt.
Nskew5a skew5 stage2 skew5 vdd pmos_lvt nfin=68 $ 32 steps, tilted as bit 4
Nskew5b skew5 stage3 skew5 vdd pmos_lvt nfin=60 $ 32 steps, rest of bit 5
Nskew4a skew4 stage2 skew4 vdd pmos_lvt nfin=34 $ 16 steps, tilted to stage2 to hold the duty
Nskew4b skew4 stage3 skew4 vdd pmos_lvt nfin=30 $ 16 steps, rest of bit 4
Nskew3a skew3 stage2 skew3 vdd pmos_lvt nfin=17 $ 8 steps, tilted as bit 4
Nskew3b skew3 stage3 skew3 vdd pmos_lvt nfin=15 $ 8 steps, rest of bit 3
Nskew2a skew2 stage2 skew2 vdd pmos_lvt nfin=8 $ 4 steps, half on each node
Nskew2b skew2 stage3 skew2 vdd pmos_lvt nfin=8 $ 4 steps, half on each node
Nskew1 skew1 stage2 skew1 vdd pmos_lvt nfin=8 $ 2 steps
Nskew0 skew0 stage3 skew0 vdd pmos_lvt nfin=4 $ 1 step of 0.43 ps at tt

* output driver
N4_p y stage3 vdd vdd pmos_lvt nfin=12 $ 10 fF plus the next stage
N4_n y stage3 vss vss nmos_lvt nfin=12 $ matches the pull-up

.ends
