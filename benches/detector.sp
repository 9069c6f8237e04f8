detector offsets per mode and chop state, ripple and settling at 3.2 GHz
.include header.spice
.include cells.spice
.option method=trap klu

.subckt bench_inv in out vdd vss nfin=2 pfin=2
Np out in vdd vdd pmos_lvt nfin={pfin} l=21n
Nn out in vss vss nmos_lvt nfin={nfin} l=21n
.ends bench_inv

.param per=312.5p edge=5p start=10p
.param high_i=151.25p lag_q=78.125p high_q=151.25p
.param sel0=0 sel1=0 sel2=0 chop=0 ic_p={vdd/2} ic_n={vdd/2}

vdd vdd 0 {vdd}

* i and q at 3.2 GHz, each pin from an inverter into 10 fF with the buffers' 9 to 11 ps edges
vip ip_src 0 pulse({vdd} 0 {start} {edge} {edge} {high_i} {per})
vin in_src 0 pulse(0 {vdd} {start} {edge} {edge} {high_i} {per})
vqp qp_src 0 pulse({vdd} 0 {start+lag_q} {edge} {edge} {high_q} {per})
vqn qn_src 0 pulse(0 {vdd} {start+lag_q} {edge} {edge} {high_q} {per})
xip ip_src ip vdd 0 bench_inv nfin=24 pfin=30
xin in_src in vdd 0 bench_inv nfin=24 pfin=30
xqp qp_src qp vdd 0 bench_inv nfin=24 pfin=30
xqn qn_src qn vdd 0 bench_inv nfin=24 pfin=30
Cip ip 0 10f
Cin in 0 10f
Cqp qp 0 10f
Cqn qn 0 10f

vs0 det_sel0 0 {vdd*sel0}
vs1 det_sel1 0 {vdd*sel1}
vs2 det_sel2 0 {vdd*sel2}
vchop chop 0 {vdd*chop}

xdut ip in qp qn det_sel0 det_sel1 det_sel2 chop det_p det_n vdd_dut 0 detector
vdut vdd_dut 0 {vdd}

* comparator as load, ckl = ring / 8
vckl ckl_src 0 pulse({vdd} 0 1n 20p 20p 1.23n 2.5n)
xckl ckl_src ckl vdd 0 bench_inv nfin=2 pfin=2
xcmp det_p det_n ckl det vdd 0 comparator
xload det det_load vdd 0 bench_inv nfin=2 pfin=2
Cw_ckl ckl 0 {cwire}
Cw_det det 0 {cwire}
Cw_det_load det_load 0 {cwire}

.ic v(xdut.xfilter_p.mid)={ic_p} v(det_p)={ic_p} v(xdut.xfilter_n.mid)={ic_n} v(det_n)={ic_n}

.control
set num_threads=1
let period = 312.5p

* Each level is the drivers' mean over three whole periods, which the filters pass at dc, so
* the filters need not settle. Two cases a mode and chop state, 2% of duty or 5 degrees either
* side of the ideal at the source, and the zero between them. A case is coded as
* 100 mode + 10 chop + 1 + shift, and its results leave the tran plot through shell variables,
* because a vector indexed after a tran reads wrong values.
let first = 3.25n
let last = first + 3*period
let stop = last + 20p
foreach code 0 2 10 12 100 102 110 112 200 202 210 212 300 302 310 312 400 402 410 412 500 502 510 512
  let code = $code
  let m = floor(code/100)
  let c = floor(code/10) - 10*m
  let shift = code - 100*m - 10*c - 1
  let s0 = m - 2*floor(m/2)
  let s1 = floor(m/2) - 2*floor(m/4)
  let s2 = floor(m/4)
  let hi = 151.25p
  let hq = 151.25p
  let lq = 78.125p
  if m < 2
    let hi = 151.25p + shift*0.02*period
  end
  if m > 1
    if m < 4
      let hq = 151.25p + shift*0.02*period
    end
  end
  if m > 3
    let lq = 78.125p + shift*5/360*period
  end
  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  alterparam sel2 = $&s2
  alterparam chop = $&c
  alterparam high_i = $&hi
  alterparam high_q = $&hq
  alterparam lag_q = $&lq
  alterparam start = 10p
  reset
  tran 1p $&stop 0 2p
  let half = v(vdd)[0]/2
  let drive = v(xdut.d_p) - v(xdut.d_n)
  meas tran level avg drive from=$&first to=$&last
  meas tran up_ip when v(ip)=$&half rise=1 td=$&first
  meas tran down_ip when v(ip)=$&half fall=1 td=$&up_ip
  meas tran up_in when v(in)=$&half rise=1 td=$&first
  meas tran down_in when v(in)=$&half fall=1 td=$&up_in
  meas tran up_qp when v(qp)=$&half rise=1 td=$&first
  meas tran down_qp when v(qp)=$&half fall=1 td=$&up_qp
  meas tran up_qn when v(qn)=$&half rise=1 td=$&first
  meas tran down_qn when v(qn)=$&half fall=1 td=$&up_qn
  meas tran after_ip when v(qp)=$&half rise=1 td=$&up_ip
  meas tran after_in when v(qn)=$&half rise=1 td=$&up_in
  let input = (after_in - up_in)/period*360 - 90
  if m = 0
    let input = (down_ip - up_ip)/period*100 - 50
  end
  if m = 1
    let input = (down_in - up_in)/period*100 - 50
  end
  if m = 2
    let input = (down_qp - up_qp)/period*100 - 50
  end
  if m = 3
    let input = (down_qn - up_qn)/period*100 - 50
  end
  if m = 4
    let input = (after_ip - up_ip)/period*360 - 90
  end
  set input_value = "$&input"
  set level_value = "$&level"
  destroy all
  let input = $input_value
  let level = $level_value
  let level_mv = level*1000
  echo "case $code: mode $&m chop $&c input $&input level_mv $&level_mv"
  if shift < 0
    set first_input = "$&input"
    set first_level = "$&level"
  else
    let first_input = $first_input
    let first_level = $first_level
    let gain = (level - first_level)/(input - first_input)
    let zero = first_input - first_level/gain
    let gain_mv = gain*1000
    if m < 4
      echo -n duty_offset_pct_mode$&m
      echo _chop$&c = $&zero
      echo -n duty_gain_mv_per_pct_mode$&m
      echo _chop$&c = $&gain_mv
    else
      echo -n quad_offset_deg_mode$&m
      echo _chop$&c = $&zero
      echo -n quad_gain_mv_per_deg_mode$&m
      echo _chop$&c = $&gain_mv
    end
    if c = 0
      set zero_off = "$&zero"
    else
      let zero_off = $zero_off
      let residual = (zero_off + zero)/2
      if m < 4
        echo "duty_residual_pct_mode$&m = $&residual"
      else
        echo "quad_residual_deg_mode$&m = $&residual"
      end
    end
  end
end

* ripple at the comparator in a duty mode, filters started at their mean, read over the last
* period less the drift across it, and the comparator's decision
alterparam sel0 = 0
alterparam sel1 = 0
alterparam sel2 = 0
alterparam chop = 0
alterparam high_i = 151.25p
alterparam high_q = 151.25p
alterparam lag_q = 78.125p
alterparam start = 10p
reset
tran 1p 0.65n 0 2p
let drive_p = v(xdut.d_p)
let drive_n = v(xdut.d_n)
meas tran mean_p avg drive_p from=0.025n to=0.65n
meas tran mean_n avg drive_n from=0.025n to=0.65n
alterparam ic_p = $&mean_p
alterparam ic_n = $&mean_n
reset
tran 1p 6.02n 0 2p
let vsup = v(vdd)[0]
let diff = v(det_p) - v(det_n)
let ripple_from = 5.45n
let ripple_to = ripple_from + period
meas tran p_max max v(det_p) from=$&ripple_from to=$&ripple_to
meas tran p_min min v(det_p) from=$&ripple_from to=$&ripple_to
meas tran p_start find v(det_p) at=$&ripple_from
meas tran p_end find v(det_p) at=$&ripple_to
meas tran d_max max diff from=$&ripple_from to=$&ripple_to
meas tran d_min min diff from=$&ripple_from to=$&ripple_to
meas tran d_start find diff at=$&ripple_from
meas tran d_end find diff at=$&ripple_to
meas tran kick_max max v(det_p) from=4.7n to=5.0n
meas tran kick_min min v(det_p) from=4.7n to=5.0n
meas tran idut avg i(vdut) from=3n to=6n
meas tran decision find v(det) at=5.98n
let ripple_mv = (p_max - p_min - abs(p_end - p_start))*1000
let ripple_diff_mv = (d_max - d_min - abs(d_end - d_start))*1000
let kick_mv = (kick_max - kick_min)*1000
let power_uw = -idut*vsup*1e6
let det_bit = decision/vsup
echo "ripple_mv = $&ripple_mv"
echo "ripple_diff_mv = $&ripple_diff_mv"
echo "kick_pp_mv = $&kick_mv"
echo "power_uw = $&power_uw"
echo "det_bit = $&det_bit"

* full-scale step: pins held low, so d_p sits at vss and d_n at vdd, filters started at the
* opposite rails, the time for det_p - det_n to come within 1 mV of its end
alterparam start = 1
alterparam ic_p = $&vsup
alterparam ic_n = 0
reset
tran 2p 25.02n 0 4p
let step_error = abs(v(det_p) - v(det_n) - (v(xdut.d_p) - v(xdut.d_n)))
meas tran settle_1mv when step_error=1m fall=last
meas tran settle_10mv when step_error=10m fall=last
meas tran settle_100mv when step_error=100m fall=last
let settle_ns = settle_1mv*1e9
let settle_10mv_ns = settle_10mv*1e9
let settle_100mv_ns = settle_100mv*1e9
echo "settle_1mv_ns = $&settle_ns"
echo "settle_10mv_ns = $&settle_10mv_ns"
echo "settle_100mv_ns = $&settle_100mv_ns"
echo run_done
.endc
.end
