rx testbench
.include header.spice
.include cells.spice

.param fin=2.4g
.param per={1/fin}
.param vppd=0.2
.param duty=0.5
.param vcm=0.45
.param edge=40p

Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vss vss 0 0

* forwarded clock, 50 ohm a side, vppd across the pins once terminated
Vp src_p 0 pulse({vcm-vppd/2} {vcm+vppd/2} {per/2} {edge} {edge} {duty*per-edge} {per})
Vn src_n 0 pulse({vcm+vppd/2} {vcm-vppd/2} {per/2} {edge} {edge} {duty*per-edge} {per})
Rsp src_p ckin_p 50
Rsn src_n ckin_n 50

Xdut ckin_p ckin_n ck vdd_rx vss rx

* next stages: the slimmer and the first logic-clock divider
Xslimmer ck vss inj injb pick vdd vss slimmer
Xdiv ck vdd vdd ck2 ck2_n vdd vss div2
Cw_ck ck vss {cwire}
Cw_inj inj vss {cwire}
Cw_injb injb vss {cwire}
Cw_pick pick vss {cwire}
Cw_ck2 ck2 vss {cwire}

.option method=trap
.control
* cases: frequency, swing across the pins, input duty
foreach case 1 2 3
  if $case = 1
    set f = 2.4e9
    set swing = 0.2
    set d = 0.5
  end
  if $case = 2
    set f = 2.4e9
    set swing = 0.2
    set d = 0.48
  end
  if $case = 3
    set f = 1.6e9
    set swing = 0.3
    set d = 0.5
  end
  alterparam fin = $f
  alterparam vppd = $swing
  alterparam duty = $d
  reset
  let tstop = 6n + 8/$f

  set tstop = "$&tstop"
  * uic: at dc every receiver stage sits at its trip point, and the slimmer
  * behind it has no operating point there
  tran 0.2p $tstop 0 0.5p uic
  let half = 0.5*v(vdd)[0]
  let n = length(time)
  let step = time[1,n-1] - time[0,n-2]
  let window = step * (time[0,n-2] ge 6e-9)
  let ck_high = v(ck) gt half
  let in_high = (v(ckin_p) - v(ckin_n)) gt 0
  let duty_out = mean(ck_high[0,n-2] * window) / mean(window)
  let duty_in = mean(in_high[0,n-2] * window) / mean(window)
  let distortion = 100*(duty_out - duty_in)
  meas tran current avg i(vdd_rx) from=6n to=$tstop
  let current_ua = -1e6*current
  let swing_low = vecmin(v(ck) + (time lt 6e-9))
  let swing_high = vecmax(v(ck) * (time ge 6e-9))
  echo "case $case: $f Hz, $swing Vppd, duty $d: ck duty $&duty_out from $&duty_in, ck $&swing_low to $&swing_high"
  echo "duty_distortion_pct_$case = $&distortion"
  echo "current_ua_$case = $&current_ua"
end
echo run_done
.endc
.end
