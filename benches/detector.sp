detector gain, ripple and chop at 3.2 GHz
.include header.spice
.include cells.spice
.option method=trap

.subckt bench_inv in out vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=21n
Nn out in vss vss nmos_lvt nfin={nfin} l=21n
.ends bench_inv

.param per=312.5p edge=20p
.param high_i=136.25p lag_q=78.125p high_q=136.25p
.param sel0=0 sel1=0 chop=0

vdd vdd 0 {vdd}

* i and q at 3.2 GHz, each pin from an inverter with its 10 fF load
vip ip_src 0 pulse({vdd} 0 100p {edge} {edge} {high_i} {per})
vin in_src 0 pulse(0 {vdd} 100p {edge} {edge} {high_i} {per})
vqp qp_src 0 pulse({vdd} 0 {100p+lag_q} {edge} {edge} {high_q} {per})
vqn qn_src 0 pulse(0 {vdd} {100p+lag_q} {edge} {edge} {high_q} {per})
xip ip_src ip vdd 0 bench_inv nfin=4
xin in_src in vdd 0 bench_inv nfin=4
xqp qp_src qp vdd 0 bench_inv nfin=4
xqn qn_src qn vdd 0 bench_inv nfin=4
Cip ip 0 10f
Cin in 0 10f
Cqp qp 0 10f
Cqn qn 0 10f

vs0 det_sel0 0 {vdd*sel0}
vs1 det_sel1 0 {vdd*sel1}
vchop chop 0 {vdd*chop}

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
.ic v(xdut.f_p)={vdd/2} v(xdut.f_n)={vdd/2} v(det_p)={vdd/2} v(det_n)={vdd/2}

.control
set num_threads=1

* cases: select, chop, high time of ip, lag and high time of qp (source side)
* duty cases step ip by 2% of the period, quadrature cases step the lag of qp by 5 degrees
compose names values 1 2 3 4 5 6 7 8
compose sel0s values 0 0 0 0 0 0 0 1
compose sel1s values 0 0 1 1 1 0 1 0
compose chops values 0 0 0 0 1 1 1 0
compose highs_i values 136.25p 142.5p 136.25p 136.25p 136.25p 136.25p 136.25p 136.25p
compose lags_q values 78.125p 78.125p 78.125p 82.465p 82.465p 78.125p 78.125p 78.125p
compose highs_q values 136.25p 136.25p 136.25p 136.25p 136.25p 136.25p 136.25p 142.5p
let cases = length(sel0s)
let diffs = vector(cases)
let duties_i = vector(cases)
let phases = vector(cases)

* The filter's slower pole is near 4 ns, so its output would need some 20 ns to settle. The
* drivers ahead of it are periodic from the first cycles, and the filter passes their mean at DC,
* so each differential level is their mean over eight periods. Ripple is read at the output
* over the last period, less the drift over that period.
let first = 3.5n
let last = 6n
let stop = 6.02n
let period = 312.5p
let decide = 5.95n
let index = 0
while index < cases
  let s0 = sel0s[index]
  let s1 = sel1s[index]
  let c = chops[index]
  let hi = highs_i[index]
  let lq = lags_q[index]
  let hq = highs_q[index]
  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  alterparam chop = $&c
  alterparam high_i = $&hi
  alterparam lag_q = $&lq
  alterparam high_q = $&hq
  reset
  tran 1p $&stop 0 2p
  let half = v(vdd)[0]/2
  let drive = v(xdut.d_p) - v(xdut.d_n)
  let diff = v(det_p) - v(det_n)
  let ripple_from = last - period
  meas tran diff_avg avg drive from=$&first to=$&last
  meas tran p_max max v(det_p) from=$&ripple_from to=$&last
  meas tran p_min min v(det_p) from=$&ripple_from to=$&last
  meas tran p_start find v(det_p) at=$&ripple_from
  meas tran p_end find v(det_p) at=$&last
  meas tran d_max max diff from=$&ripple_from to=$&last
  meas tran d_min min diff from=$&ripple_from to=$&last
  meas tran d_start find diff at=$&ripple_from
  meas tran d_end find diff at=$&last
  meas tran up_i when v(ip)=$&half rise=1 td=$&first
  meas tran down_i when v(ip)=$&half fall=1 td=$&up_i
  meas tran up_q when v(qp)=$&half rise=1 td=$&up_i
  meas tran down_q when v(qp)=$&half fall=1 td=$&up_q
  meas tran idut avg i(vdut) from=$&first to=$&last
  meas tran decision find v(det) at=$&decide
  let n = names[index]
  let diff_mv = diff_avg*1000
  let ripple_mv = (p_max - p_min - abs(p_end - p_start))*1000
  let ripple_diff_mv = (d_max - d_min - abs(d_end - d_start))*1000
  let duty_i = (down_i - up_i)/period*100
  let duty_q = (down_q - up_q)/period*100
  let phase = (up_q - up_i)/period*360
  let det_bit = decision/(2*half)
  let power_uw = -idut*2*half*1e6
  let diffs[index] = diff_mv
  let duties_i[index] = duty_i
  let phases[index] = phase
  echo "case $&n: det_sel0 $&s0 det_sel1 $&s1 chop $&c"
  echo "diff_mv_$&n = $&diff_mv"
  echo "ripple_mv_$&n = $&ripple_mv"
  echo "ripple_diff_mv_$&n = $&ripple_diff_mv"
  echo "duty_i_pct_$&n = $&duty_i"
  echo "duty_q_pct_$&n = $&duty_q"
  echo "phase_deg_$&n = $&phase"
  echo "det_bit_$&n = $&det_bit"
  echo "power_uw_$&n = $&power_uw"
  let index = index + 1
end

* zeros by linear interpolation between the two cases of each pair, from the levels at the pins
let duty_gain = (diffs[1] - diffs[0])/(duties_i[1] - duties_i[0])
let duty_offset = duties_i[0] - diffs[0]/duty_gain - 50
let quad_gain = (diffs[3] - diffs[2])/(phases[3] - phases[2])
let quad_offset = phases[2] - diffs[2]/quad_gain - 90
let quad_chop_gain = (diffs[4] - diffs[6])/(phases[4] - phases[6])
let quad_chop_offset = phases[6] - diffs[6]/quad_chop_gain - 90
echo "duty_gain_mv_per_pct = $&duty_gain"
echo "duty_offset_pct = $&duty_offset"
echo "quad_gain_mv_per_deg = $&quad_gain"
echo "quad_offset_deg = $&quad_offset"
echo "quad_chop_offset_deg = $&quad_chop_offset"
echo run_done
.endc
.end
