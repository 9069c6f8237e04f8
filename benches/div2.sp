div2 testbench
.include header.spice
.include cells.spice

.param fin=4g
.param per={1/fin}
.param late=0
.param hold=5n
.param release=0.45n

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through an inverter chain
Vsrc src 0 pulse(0 {vdd} {per/2} {per/5} {per/5} {0.3*per} {per})
Xs1 src s1 vdd vss bench_inverter
Xs2 s1 ck vdd vss bench_inverter_x2

* controls behind inverters, reset released while ck is high, enable dropped as ck falls
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
Xr rst_src rst_n vdd vss bench_inverter
Ven en_src 0 pwl(0 0 {late+2.02n} 0 {late+2.04n} {vdd} {late+hold+2.02n} {vdd} {late+hold+2.04n} 0
+ {late+hold+3.27n} 0 {late+hold+3.29n} {vdd} {late+2*hold+3.27n} {vdd} {late+2*hold+3.29n} 0)
Xe en_src en vdd vss bench_inverter

* divider under test and its next stage as load
Xdut ck en rst_n q q_n vdd vss div2
Xnext q vdd rst_n q2 q2_n vdd vss div2
Cw_q q vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_ck ck vss {cwire}

.subckt bench_inverter a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends
.subckt bench_inverter_x2 a y vdd vss
Np y a vdd vdd pmos_lvt nfin=4
Nn y a vss vss nmos_lvt nfin=4
.ends

.option method=trap
.control
* Every run starts from zero (uic) with reset asserted, because the operating point diverges at
* ff and -40 C.

* reset, enable and hold at 4 GHz
tran 1p 15n 0 2p uic
let half = 0.5*v(vdd)[0]
meas tran q_reset_max max v(q) from=0.2n to=0.45n
meas tran q_first trig v(rst_n) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran q_hold1_max max v(q) from=2.3n to=7.0n
meas tran q_hold1_min min v(q) from=2.3n to=7.0n
meas tran q2_hold1_max max v(q2) from=2.3n to=7.0n
meas tran q2_hold1_min min v(q2) from=2.3n to=7.0n
meas tran q_hold2_max max v(q) from=8.55n to=13.25n
meas tran q_hold2_min min v(q) from=8.55n to=13.25n
meas tran q2_hold2_max max v(q2) from=8.55n to=13.25n
meas tran q2_hold2_min min v(q2) from=8.55n to=13.25n
meas tran t_resume trig at=13.3n targ v(q) val=$&half td=13.3n cross=1
let droop1 = max(q_hold1_max-q_hold1_min, q2_hold1_max-q2_hold1_min)
let droop2 = max(q_hold2_max-q_hold2_min, q2_hold2_max-q2_hold2_min)
let hold_droop_mv = 1000*max(droop1, droop2)
let q_reset_max_mv = 1000*q_reset_max
let q_first_edge_ps = 1e12*q_first
let resume_ps = 1e12*t_resume
echo "held levels q, q2: $&q_hold1_max $&q2_hold1_max then $&q_hold2_max $&q2_hold2_max"
echo "q_reset_max_mv = $&q_reset_max_mv"
echo "hold_droop_mv = $&hold_droop_mv"
echo "q_first_edge_ps = $&q_first_edge_ps"
echo "resume_ps = $&resume_ps"


* one long hold with the clock running
* a 3 ps step holds the levels to 0.1 mV of a 2 ps run, and 5 ps stops at the first edge
alterparam hold = 60n
reset
tran 1p 64n 0 3p uic
let half = 0.5*v(vdd)[0]
meas tran q_long_max max v(q) from=2.3n to=62n
meas tran q_long_min min v(q) from=2.3n to=62n
meas tran q2_long_max max v(q2) from=2.3n to=62n
meas tran q2_long_min min v(q2) from=2.3n to=62n
meas tran t_long_resume trig at=62.3n targ v(q) val=$&half td=62.3n cross=1
let long_droop = max(q_long_max-q_long_min, q2_long_max-q2_long_min)
let long_hold_droop_mv = 1000*long_droop
let long_resume_ps = 1e12*t_long_resume
echo "held levels q, q2 over 60 ns: $&q_long_max $&q2_long_max"
echo "long_hold_droop_mv = $&long_hold_droop_mv"
echo "long_resume_ps = $&long_resume_ps"

* coarse step from initial conditions, as the loop deck runs, read after the second hold
alterparam hold = 1n
reset
tran 2p 7.02n uic
meas tran q_coarse_edges_max max v(q2) from=5.5n to=7n
meas tran q_coarse_edges_min min v(q2) from=5.5n to=7n
let coarse_swing_mv = 1000*(q_coarse_edges_max - q_coarse_edges_min)
echo "coarse_q2_swing_mv = $&coarse_swing_mv"

* highest input frequency that divides, full swing, from the forwarded clock rates up
set fmax = 0
alterparam late = 1u
set failed = 0
* reset released after 4 cycles, 12 cycles counted after 8 more, at least 60 steps a cycle, up
* to the first frequency that fails
foreach f 1.6e9 2.4e9 8e9 12e9 16e9 20e9 24e9 28e9 32e9 36e9 40e9 44e9 48e9 52e9 56e9 60e9 64e9
  let release = 4/$f
  alterparam fin = $f
  alterparam release = $&release
  reset
  let tsettle = 12/$f
  let tstop = 24/$f
  let tmax = min(2e-12, 1/(60*$f))
  set tstop = "$&tstop"
  set tsettle = "$&tsettle"
  set tmax = "$&tmax"
  tran 0.2p $tstop 0 $tmax uic
  let half = 0.5*v(vdd)[0]
  let n = length(time)
  let late_q = (v(q) gt half) * (time gt $tsettle)
  let late_ck = (v(ck) gt half) * (time gt $tsettle)
  let q_rise = late_q[1,n-1] gt late_q[0,n-2]
  let ck_rise = late_ck[1,n-1] gt late_ck[0,n-2]
  let q_edges = mean(q_rise)*length(q_rise)
  let ck_edges = mean(ck_rise)*length(ck_rise)
  let qmax = vecmax(v(q) * (time gt $tsettle))
  let qmin = vecmin(v(q) + (time lt $tsettle))
  echo "fin $f: $&ck_edges clock edges, $&q_edges output edges, q from $&qmin to $&qmax"
  let ok = abs(2*q_edges - ck_edges) lt 1.5 & qmax gt 0.9*2*half & qmin lt 0.1*2*half
  if ok
    set fmax = $f
  else
    set failed = 1
    break
  end
end
if $failed = 0
  echo "no frequency of the sweep failed, so fmax_ghz is only a lower bound"
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
echo run_done
.endc
.end
