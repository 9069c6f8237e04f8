* two-stage pseudo-differential ring, current starved from vv

.subckt ring inj injb rel relb run ri_p ri_n rq_p rq_n vv en vdd vss

* release latch, transparent while inj is high
Nl_p1 l_a run vdd vdd pmos_lvt nfin=1      $ min size, static input
Nl_p2 l_x relb l_a vdd pmos_lvt nfin=1     $ min size
Nl_n2 l_x rel l_b vss nmos_lvt nfin=1      $ min size
Nl_n1 l_b run vss vss nmos_lvt nfin=1      $ min size
Nk_p1 l_c en vdd vdd pmos_lvt nfin=1       $ keeper, weak against the clocked stage
Nk_p2 l_x rel l_c vdd pmos_lvt nfin=1      $ keeper, off while transparent
Nk_n2 l_x relb l_d vss nmos_lvt nfin=1     $ keeper
Nk_n1 l_d en vss vss nmos_lvt nfin=1       $ keeper
Ne_p en l_x vdd vdd pmos_lvt nfin=2        $ en fans out to dac, bias, buffers
Ne_n en l_x vss vss nmos_lvt nfin=2        $ same
Nf_p en_b en vdd vdd pmos_lvt nfin=2       $ drives the supply switch
Nf_n en_b en vss vss nmos_lvt nfin=2       $ same

* supply switch
Ns vr en_b vv vdd pmos_lvt nfin=12         $ under 5 mV drop at 100 uA

* stage 1: rq_p = ~ri_n, rq_n = ~ri_p
N1p rq_p ri_n vr vr pmos_lvt nfin=6 l=42n  $ 2x length against flicker
N1n rq_p ri_n vss vss nmos_lvt nfin=6 l=42n
N2p rq_n ri_p vr vr pmos_lvt nfin=6 l=42n
N2n rq_n ri_p vss vss nmos_lvt nfin=6 l=42n

* stage 2: ri_p = ~rq_p, ri_n = ~rq_n
N3p ri_p rq_p vr vr pmos_lvt nfin=6 l=42n
N3n ri_p rq_p vss vss nmos_lvt nfin=6 l=42n
N4p ri_n rq_n vr vr pmos_lvt nfin=6 l=42n
N4n ri_n rq_n vss vss nmos_lvt nfin=6 l=42n

* cross-coupled latches, half the main stage
N5p ri_p ri_n vr vr pmos_lvt nfin=3 l=42n  $ half strength keeps the pair complementary
N5n ri_p ri_n vss vss nmos_lvt nfin=3 l=42n
N6p ri_n ri_p vr vr pmos_lvt nfin=3 l=42n
N6n ri_n ri_p vss vss nmos_lvt nfin=3 l=42n
N7p rq_p rq_n vr vr pmos_lvt nfin=3 l=42n
N7n rq_p rq_n vss vss nmos_lvt nfin=3 l=42n
N8p rq_n rq_p vr vr pmos_lvt nfin=3 l=42n
N8n rq_n rq_p vss vss nmos_lvt nfin=3 l=42n

* injection on I, fixed polarity, matched dummies on Q
Ni_n ri_p inj vss vss nmos_lvt nfin=1 l=280n  $ long channel sets the lock range near 60 MHz
Ni_p ri_n injb vr vr pmos_lvt nfin=1 l=280n   $ same
Nd_n rq_p vss vss vss nmos_lvt nfin=1 l=280n  $ dummy of Ni_n
Nd_p rq_n vdd vr vr pmos_lvt nfin=1 l=280n   $ dummy of Ni_p

* standby clamp, the state after an injection pulse
Nc ri_p en_b vss vss nmos_lvt nfin=1       $ only holds a stopped ring

* virtual supply decoupling
Cvr vr vss {300f*cscale}                   $ ripple at 2f under 10 mV

Cw1 ri_p vss {cwire}
Cw2 ri_n vss {cwire}
Cw3 rq_p vss {cwire}
Cw4 rq_n vss {cwire}
Cw5 vr vss {cwire}
Cw6 l_a vss {cwire}
Cw7 l_b vss {cwire}
Cw8 l_c vss {cwire}
Cw9 l_d vss {cwire}
Cw10 l_x vss {cwire}
Cw11 en_b vss {cwire}
.ends
