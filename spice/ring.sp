* two-stage pseudo-differential ring, current starved from vv

.subckt ring inj injb rel relb boost run ri_p ri_n rq_p rq_n vv en vdd vss

* release latch, transparent while rel is high
Nl_p1 l_a run vdd vdd pmos_lvt nfin=1      $ min size, static input
Nl_n1 l_a run vss vss nmos_lvt nfin=1      $ min size
Nl_n2 l_a rel l_x vss nmos_lvt nfin=1      $ min size, l_x only drives Ne
Nl_p2 l_a relb l_x vdd pmos_lvt nfin=1     $ min size
Nk_n2 en_b relb l_x vss nmos_lvt nfin=1    $ keeper gate from en_b, which equals l_x
Nk_p2 en_b rel l_x vdd pmos_lvt nfin=1     $ same, off while transparent
Ne_p en l_x vdd vdd pmos_lvt nfin=2        $ en fans out to dac, bias, buffers
Ne_n en l_x vss vss nmos_lvt nfin=2        $ same
Nf_p en_b en vdd vdd pmos_lvt nfin=2       $ drives the supply switch
Nf_n en_b en vss vss nmos_lvt nfin=2       $ same

* supply switch
Ns vr en_b vv vdd pmos_lvt nfin=36         $ 25 mV drop at the top of band 0 at ss, was 64 at 12 fins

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

* cross-coupled latches, two thirds of the main stage
* Their common-mode load must outweigh the main stages' common-mode gain, which around two
* inversions is a positive loop. At 3 fins a side 4 of 15 mismatch seeds latched dead.
N5p ri_p ri_n vr vr pmos_lvt nfin=4 l=42n  $ 12 draws at 24 mV sigma all run at tt
N5n ri_p ri_n vss vss nmos_lvt nfin=4 l=42n
N6p ri_n ri_p vr vr pmos_lvt nfin=4 l=42n
N6n ri_n ri_p vss vss nmos_lvt nfin=4 l=42n
N7p rq_p rq_n vr vr pmos_lvt nfin=4 l=42n
N7n rq_p rq_n vss vss nmos_lvt nfin=4 l=42n
N8p rq_n rq_p vr vr pmos_lvt nfin=4 l=42n
N8n rq_n rq_p vss vss nmos_lvt nfin=4 l=42n

* injection switch across the I pair, matched dummy across Q
* the tie-on gates are tied to vv, not vdd, so three devices are weak enough and little stack
* capacitance loads the ring. The strength also follows the ring's own drive.
Ni1 ri_p vv i_a vss nmos_lvt nfin=1        $ tie-on, min size, sets the lock range
Ni2 i_a inj i_b vss nmos_lvt nfin=1        $ pulse gate, kept off the ring nodes
Ni3 i_b vv ri_n vss nmos_lvt nfin=1        $ tie-on
Nd1 rq_p vv d_a vss nmos_lvt nfin=1        $ dummy of Ni1
Nd2 d_a vss d_b vss nmos_lvt nfin=1        $ dummy of Ni2, held off
Nd3 d_b vv rq_n vss nmos_lvt nfin=1        $ dummy of Ni3

* second injection stack for the slow bands, matched dummy across Q
* its tie-on gates come from an inverter pair on vv, so they sit at vv like the first
* stack's when boost is high and at ground when it is low
Nb1p b_n boost vv vv pmos_lvt nfin=1       $ min size, switches only with the band
Nb1n b_n boost vss vss nmos_lvt nfin=1     $ min size
Nb2p b_on b_n vv vv pmos_lvt nfin=1        $ min size, drives four tie-on gates
Nb2n b_on b_n vss vss nmos_lvt nfin=1      $ min size
Nj1 ri_p b_on j_a vss nmos_lvt nfin=1      $ tie-on, min size, doubles the switch in the slow bands
Nj2 j_a inj j_b vss nmos_lvt nfin=1        $ pulse gate, kept off the ring nodes
Nj3 j_b b_on ri_n vss nmos_lvt nfin=1      $ tie-on
Ne1 rq_p b_on e_a vss nmos_lvt nfin=1      $ dummy of Nj1
Ne2 e_a vss e_b vss nmos_lvt nfin=1        $ dummy of Nj2, held off
Ne3 e_b b_on rq_n vss nmos_lvt nfin=1      $ dummy of Nj3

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
Cw7 l_x vss {cwire}
Cw8 en_b vss {cwire}
Cw9 i_a vss {cwire}
Cw10 i_b vss {cwire}
Cw11 d_a vss {cwire}
Cw12 d_b vss {cwire}
Cw13 b_n vss {cwire}
Cw14 b_on vss {cwire}
Cw15 j_a vss {cwire}
Cw16 j_b vss {cwire}
Cw17 e_a vss {cwire}
Cw18 e_b vss {cwire}
.ends
