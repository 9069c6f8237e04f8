detector gain, ripple and chop at 3.2 GHz
.include header.spice
.include cells.spice
.option method=trap

.subckt bench_inv in out vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=21n
Nn out in vss vss nmos_lvt nfin={nfin} l=21n
.ends bench_inv

vdd vdd 0 {vdd}

* i and q at 3.2 GHz, each pin from an inverter with its 10 fF load
vip ip_src 0 pulse({vdd} 0 100p 20p 20p 136.25p 312.5p)
vin in_src 0 pulse(0 {vdd} 100p 20p 20p 136.25p 312.5p)
vqp qp_src 0 pulse({vdd} 0 178.125p 20p 20p 136.25p 312.5p)
vqn qn_src 0 pulse(0 {vdd} 178.125p 20p 20p 136.25p 312.5p)
xip ip_src ip vdd 0 bench_inv nfin=4
xin in_src in vdd 0 bench_inv nfin=4
xqp qp_src qp vdd 0 bench_inv nfin=4
xqn qn_src qn vdd 0 bench_inv nfin=4
Cip ip 0 10f
Cin in 0 10f
Cqp qp 0 10f
Cqn qn 0 10f

vs0 det_sel0 0 0
vs1 det_sel1 0 0
vchop chop 0 0

xdut ip in qp qn det_sel0 det_sel1 chop det_p det_n vdd_dut 0 detector
vdut vdd_dut 0 {vdd}

* comparator as load, ckl = ring / 8
vckl ckl_src 0 pulse({vdd} 0 1n 20p 20p 1.23n 2.5n)
xckl ckl_src ckl vdd 0 bench_inv nfin=2
xcmp det_p det_n ckl det vdd 0 comparator
xload det det_load vdd 0 bench_inv nfin=2
Cw_ckl ckl 0 {cwire}
Cw_det det 0 {cwire}
Cw_det_load det_load 0 {cwire}

* both sections start at mid-supply and settle only the signal
.ic v(xdut.s_p)=0.35 v(xdut.s_n)=0.35 v(det_p)=0.35 v(det_n)=0.35

.control
set num_threads=1

* settle 11.5 ns, then average over eight periods
* duty i 50
alter vs0 dc = 0
alter vs1 dc = 0
alter vchop dc = 0
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "duty_i_50_diff_mv = $&diff_mv"
echo "duty_i_50_ripple_mv = $&ripple_mv"
echo "duty_i_50_ripple_diff_mv = $&ripple_diff_mv"
echo "duty_i_50_duty_i = $&duty_i"
echo "duty_i_50_duty_q = $&duty_q"
echo "duty_i_50_phase = $&phase"
echo "duty_i_50_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "duty_i_50_power_uw = $&power_uw"
destroy all

* duty i 52
alter vs0 dc = 0
alter vs1 dc = 0
alter vchop dc = 0
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 142.5p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 142.5p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "duty_i_52_diff_mv = $&diff_mv"
echo "duty_i_52_ripple_mv = $&ripple_mv"
echo "duty_i_52_ripple_diff_mv = $&ripple_diff_mv"
echo "duty_i_52_duty_i = $&duty_i"
echo "duty_i_52_duty_q = $&duty_q"
echo "duty_i_52_phase = $&phase"
echo "duty_i_52_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "duty_i_52_power_uw = $&power_uw"
destroy all

* quad 90
alter vs0 dc = 0
alter vs1 dc = 0.7
alter vchop dc = 0
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "quad_90_diff_mv = $&diff_mv"
echo "quad_90_ripple_mv = $&ripple_mv"
echo "quad_90_ripple_diff_mv = $&ripple_diff_mv"
echo "quad_90_duty_i = $&duty_i"
echo "quad_90_duty_q = $&duty_q"
echo "quad_90_phase = $&phase"
echo "quad_90_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "quad_90_power_uw = $&power_uw"
destroy all

* quad 95
alter vs0 dc = 0
alter vs1 dc = 0.7
alter vchop dc = 0
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 182.465p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 182.465p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "quad_95_diff_mv = $&diff_mv"
echo "quad_95_ripple_mv = $&ripple_mv"
echo "quad_95_ripple_diff_mv = $&ripple_diff_mv"
echo "quad_95_duty_i = $&duty_i"
echo "quad_95_duty_q = $&duty_q"
echo "quad_95_phase = $&phase"
echo "quad_95_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "quad_95_power_uw = $&power_uw"
destroy all

* quad 95 chop
alter vs0 dc = 0
alter vs1 dc = 0.7
alter vchop dc = 0.7
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 182.465p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 182.465p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "quad_95_chop_diff_mv = $&diff_mv"
echo "quad_95_chop_ripple_mv = $&ripple_mv"
echo "quad_95_chop_ripple_diff_mv = $&ripple_diff_mv"
echo "quad_95_chop_duty_i = $&duty_i"
echo "quad_95_chop_duty_q = $&duty_q"
echo "quad_95_chop_phase = $&phase"
echo "quad_95_chop_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "quad_95_chop_power_uw = $&power_uw"
destroy all

* duty i 50 chop
alter vs0 dc = 0
alter vs1 dc = 0
alter vchop dc = 0.7
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "duty_i_50_chop_diff_mv = $&diff_mv"
echo "duty_i_50_chop_ripple_mv = $&ripple_mv"
echo "duty_i_50_chop_ripple_diff_mv = $&ripple_diff_mv"
echo "duty_i_50_chop_duty_i = $&duty_i"
echo "duty_i_50_chop_duty_q = $&duty_q"
echo "duty_i_50_chop_phase = $&phase"
echo "duty_i_50_chop_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "duty_i_50_chop_power_uw = $&power_uw"
destroy all

* quad 90 chop
alter vs0 dc = 0
alter vs1 dc = 0.7
alter vchop dc = 0.7
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 136.25p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 136.25p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "quad_90_chop_diff_mv = $&diff_mv"
echo "quad_90_chop_ripple_mv = $&ripple_mv"
echo "quad_90_chop_ripple_diff_mv = $&ripple_diff_mv"
echo "quad_90_chop_duty_i = $&duty_i"
echo "quad_90_chop_duty_q = $&duty_q"
echo "quad_90_chop_phase = $&phase"
echo "quad_90_chop_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "quad_90_chop_power_uw = $&power_uw"
destroy all

* duty q 52
alter vs0 dc = 0.7
alter vs1 dc = 0
alter vchop dc = 0
alter @vip[pulse] = [ 0.7 0 100p 20p 20p 136.25p 312.5p ]
alter @vin[pulse] = [ 0 0.7 100p 20p 20p 136.25p 312.5p ]
alter @vqp[pulse] = [ 0.7 0 178.125p 20p 20p 142.5p 312.5p ]
alter @vqn[pulse] = [ 0 0.7 178.125p 20p 20p 142.5p 312.5p ]
tran 1p 14n 0 2p
let half = v(vdd)[0]/2
let diff = v(det_p) - v(det_n)
meas tran diff_avg avg diff from=11.5n to=14n
meas tran p_max max v(det_p) from=13.6875n to=14n
meas tran p_min min v(det_p) from=13.6875n to=14n
meas tran d_max max diff from=13.6875n to=14n
meas tran d_min min diff from=13.6875n to=14n
meas tran high_i trig v(ip) val=$&half rise=36 targ v(ip) val=$&half fall=36
meas tran high_q trig v(qp) val=$&half rise=36 targ v(qp) val=$&half fall=36
meas tran lag_q trig v(ip) val=$&half rise=36 targ v(qp) val=$&half rise=36
meas tran decision find v(det) at=13.98n
let diff_mv = diff_avg*1000
let ripple_mv = (p_max - p_min)*1000
let ripple_diff_mv = (d_max - d_min)*1000
let duty_i = high_i/312.5p*100
let duty_q = high_q/312.5p*100
let phase = lag_q/312.5p*360
let det_bit = decision/(2*half)
echo "duty_q_52_diff_mv = $&diff_mv"
echo "duty_q_52_ripple_mv = $&ripple_mv"
echo "duty_q_52_ripple_diff_mv = $&ripple_diff_mv"
echo "duty_q_52_duty_i = $&duty_i"
echo "duty_q_52_duty_q = $&duty_q"
echo "duty_q_52_phase = $&phase"
echo "duty_q_52_det_bit = $&det_bit"
meas tran idut avg i(vdut) from=11.5n to=14n
let power_uw = -idut*2*half*1e6
echo "duty_q_52_power_uw = $&power_uw"
destroy all

echo run_done
.endc
.end
