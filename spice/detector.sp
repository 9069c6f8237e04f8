* duty and quadrature detector, chopped xor into two rc sections

.subckt detector ip in qp qn det_sel0 det_sel1 chop det_p det_n vdd vss

* control decode, static levels
Ns0_p sel0_n det_sel0 vdd vdd pmos_lvt nfin=1     $ static
Ns0_n sel0_n det_sel0 vss vss nmos_lvt nfin=1
Ns1_p sel1_n det_sel1 vdd vdd pmos_lvt nfin=1     $ static
Ns1_n sel1_n det_sel1 vss vss nmos_lvt nfin=1
Nch_p chop_n chop vdd vdd pmos_lvt nfin=1         $ static
Nch_n chop_n chop vss vss nmos_lvt nfin=1

* operand x, ip or qp
Nxa_n x det_sel0 qp vss nmos_lvt nfin=2           $ pass gates sized for a 5 ps edge
Nxa_p x sel0_n qp vdd pmos_lvt nfin=2
Nxb_n x sel0_n ip vss nmos_lvt nfin=2
Nxb_p x det_sel0 ip vdd pmos_lvt nfin=2

* operand y, qp in the quadrature mode and low otherwise
Nya_n y det_sel1 qp vss nmos_lvt nfin=2           $ same pass gate as x, equal delay
Nya_p y sel1_n qp vdd pmos_lvt nfin=2
Nyl y sel1_n vss vss nmos_lvt nfin=1              $ holds y low when not selected

* complementary operands, two stages on each so x and y stay aligned
Nxi_p x_n x vdd vdd pmos_lvt nfin=2
Nxi_n x_n x vss vss nmos_lvt nfin=2
Nxo_p x_t x_n vdd vdd pmos_lvt nfin=4             $ drives two pass gates
Nxo_n x_t x_n vss vss nmos_lvt nfin=4
Nyi_p y_n y vdd vdd pmos_lvt nfin=2
Nyi_n y_n y vss vss nmos_lvt nfin=2
Nyo_p y_t y_n vdd vdd pmos_lvt nfin=4             $ drives four pass-gate gates
Nyo_n y_t y_n vss vss nmos_lvt nfin=4

* xor (o_p) and xnor (o_n) of x_t and y_t
Na1_n o_p y_n x_t vss nmos_lvt nfin=2             $ y low passes x
Na1_p o_p y_t x_t vdd pmos_lvt nfin=2
Na2_n o_p y_t x_n vss nmos_lvt nfin=2             $ y high passes x inverted
Na2_p o_p y_n x_n vdd pmos_lvt nfin=2
Nb1_n o_n y_n x_n vss nmos_lvt nfin=2
Nb1_p o_n y_t x_n vdd pmos_lvt nfin=2
Nb2_n o_n y_t x_t vss nmos_lvt nfin=2
Nb2_p o_n y_n x_t vdd pmos_lvt nfin=2

* chop swaps the pair ahead of the drivers, so the comparator offset flips with it and the
* logic inverts det while chop is set
Nc1_n c_p chop_n o_p vss nmos_lvt nfin=2
Nc1_p c_p chop o_p vdd pmos_lvt nfin=2
Nc2_n c_p chop o_n vss nmos_lvt nfin=2
Nc2_p c_p chop_n o_n vdd pmos_lvt nfin=2
Nc3_n c_n chop_n o_n vss nmos_lvt nfin=2
Nc3_p c_n chop o_n vdd pmos_lvt nfin=2
Nc4_n c_n chop o_p vss nmos_lvt nfin=2
Nc4_p c_n chop_n o_p vdd pmos_lvt nfin=2

* rail drivers into the filters
Nd1_p d_n c_p vdd vdd pmos_lvt nfin=4             $ rail-to-rail levels set the gain
Nd1_n d_n c_p vss vss nmos_lvt nfin=4
Nd2_p d_p c_n vdd vdd pmos_lvt nfin=4
Nd2_n d_p c_n vss vss nmos_lvt nfin=4

* two rc sections of 1.5 ns each side
R1p d_p f_p {15k*rscale}
C1p f_p vss {100f*cscale}
R2p f_p det_p {15k*rscale}
C2p det_p vss {100f*cscale}
R1n d_n f_n {15k*rscale}
C1n f_n vss {100f*cscale}
R2n f_n det_n {15k*rscale}
C2n det_n vss {100f*cscale}

Cw1 sel0_n vss {cwire}
Cw2 sel1_n vss {cwire}
Cw3 chop_n vss {cwire}
Cw4 x vss {cwire}
Cw5 y vss {cwire}
Cw6 x_n vss {cwire}
Cw7 x_t vss {cwire}
Cw8 y_n vss {cwire}
Cw9 y_t vss {cwire}
Cw10 o_p vss {cwire}
Cw11 o_n vss {cwire}
Cw12 c_p vss {cwire}
Cw13 c_n vss {cwire}
Cw14 d_n vss {cwire}
Cw15 d_p vss {cwire}
Cw16 f_p vss {cwire}
Cw17 f_n vss {cwire}
.ends
