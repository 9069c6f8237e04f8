* reference current and the ring's base current

.subckt bias vv en vbp vdd vss

* reference, stays on in standby
Nref vbp vbp vdd vdd pmos_lvt nfin=2 l=42n   $ long channel for matching with the mirror
Rref vbp vss {32e3*rscale}                   $ about 10 uA at tt, for the sampler and switch loads

* base current into the ring's supply
Nen_p en_b en vdd vdd pmos_lvt nfin=1        $ static
Nen_n en_b en vss vss nmos_lvt nfin=1        $ static
Nsw x en_b vdd vdd pmos_lvt nfin=8           $ switch ahead of the mirror, low drop
Nout vv vbp x vdd pmos_lvt nfin=16 l=42n     $ 8x the reference, lifts every band for the latches' load

Cw1 vbp vss {cwire}
Cw2 en_b vss {cwire}
Cw3 x vss {cwire}
.ends
