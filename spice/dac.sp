* 9-bit segmented tuning dac, resistor-defined cells switched into vv

.subckt dac vv en vbp dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 vdd vss

* cell currents are set by resistors, which carry no mismatch
xu0 dac_u0 sum vdd vss dac_cell r=57e3
xu1 dac_u1 sum vdd vss dac_cell r=57e3
xu2 dac_u2 sum vdd vss dac_cell r=57e3
xu3 dac_u3 sum vdd vss dac_cell r=57e3
xu4 dac_u4 sum vdd vss dac_cell r=57e3
xu5 dac_u5 sum vdd vss dac_cell r=57e3
xu6 dac_u6 sum vdd vss dac_cell r=57e3
xu7 dac_u7 sum vdd vss dac_cell r=57e3
xu8 dac_u8 sum vdd vss dac_cell r=57e3
xu9 dac_u9 sum vdd vss dac_cell r=57e3
xu10 dac_u10 sum vdd vss dac_cell r=57e3
xu11 dac_u11 sum vdd vss dac_cell r=57e3
xu12 dac_u12 sum vdd vss dac_cell r=57e3
xu13 dac_u13 sum vdd vss dac_cell r=57e3
xu14 dac_u14 sum vdd vss dac_cell r=57e3
xb4 dac_b4 sum vdd vss dac_cell r=114e3
xb3 dac_b3 sum vdd vss dac_cell r=228e3
xb2 dac_b2 sum vdd vss dac_cell r=456e3
xb1 dac_b1 sum vdd vss dac_cell r=912e3
xb0 dac_b0 sum vdd vss dac_cell r=1.824e6

* release switch, opened with the ring
Nen_p en_b en vdd vdd pmos_lvt nfin=1    $ static
Nen_n en_b en vss vss nmos_lvt nfin=1    $ static
Nsw sum en_b vv vdd pmos_lvt nfin=4      $ drop negligible at the dac's full scale

Cw1 sum vss {cwire}
Cw2 en_b vss {cwire}
.ends

.subckt dac_cell bit out vdd vss r=1e6
Np bit_b bit vdd vdd pmos_lvt nfin=1     $ static select
Nn bit_b bit vss vss nmos_lvt nfin=1     $ static select
Ns out bit_b x vdd pmos_lvt nfin=1       $ on resistance far below r
R1 vdd x {r*rscale}
Cw1 bit_b vss {cwire}
Cw2 x vss {cwire}
.ends
