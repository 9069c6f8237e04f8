* 9-bit segmented tuning dac, resistor-defined cells switched into vv

.subckt dac vv en vbp dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 vdd vss

* cell currents are set by resistors, which carry no mismatch
* Each switch sits at vdd and is sized with its cell's weight, so its on resistance is the same
* small share of every cell and a unary carry steps by one LSB.
xu0 dac_u0 sum vdd vss dac_cell r=85.5e3 fins=16
xu1 dac_u1 sum vdd vss dac_cell r=85.5e3 fins=16
xu2 dac_u2 sum vdd vss dac_cell r=85.5e3 fins=16
xu3 dac_u3 sum vdd vss dac_cell r=85.5e3 fins=16
xu4 dac_u4 sum vdd vss dac_cell r=85.5e3 fins=16
xu5 dac_u5 sum vdd vss dac_cell r=85.5e3 fins=16
xu6 dac_u6 sum vdd vss dac_cell r=85.5e3 fins=16
xu7 dac_u7 sum vdd vss dac_cell r=85.5e3 fins=16
xu8 dac_u8 sum vdd vss dac_cell r=85.5e3 fins=16
xu9 dac_u9 sum vdd vss dac_cell r=85.5e3 fins=16
xu10 dac_u10 sum vdd vss dac_cell r=85.5e3 fins=16
xu11 dac_u11 sum vdd vss dac_cell r=85.5e3 fins=16
xu12 dac_u12 sum vdd vss dac_cell r=85.5e3 fins=16
xu13 dac_u13 sum vdd vss dac_cell r=85.5e3 fins=16
xu14 dac_u14 sum vdd vss dac_cell r=85.5e3 fins=16
xb4 dac_b4 sum vdd vss dac_cell r=171e3 fins=8
xb3 dac_b3 sum vdd vss dac_cell r=342e3 fins=4
xb2 dac_b2 sum vdd vss dac_cell r=684e3 fins=2
xb1 dac_b1 sum vdd vss dac_cell r=1.368e6 fins=1
xb0 dac_b0 sum vdd vss dac_cell r=2.736e6 fins=1

* release switch, opened with the ring
Nen_p en_b en vdd vdd pmos_lvt nfin=1    $ static
Nen_n en_b en vss vss nmos_lvt nfin=1    $ static
Nsw sum en_b vv vdd pmos_lvt nfin=32     $ under 20 mV at full scale, so the cells keep their headroom

Cw1 sum vss {cwire}
Cw2 en_b vss {cwire}
.ends

.subckt dac_cell bit out vdd vss r=1e6 fins=1
Np bit_b bit vdd vdd pmos_lvt nfin=1       $ static select
Nn bit_b bit vss vss nmos_lvt nfin=1       $ static select
Ns x bit_b vdd vdd pmos_lvt nfin={fins}    $ fins follow the weight, gate driven from the full supply
R1 x out {r*rscale}
Cw1 bit_b vss {cwire}
Cw2 x vss {cwire}
.ends
