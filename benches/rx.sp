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
* the inputs sit at vcm until t0, then toggle with the first rising edge at t0
.param t0=1n
.param vhigh={vcm+vppd/2} vlow={vcm-vppd/2}
.param again={t0+per-edge/2}
Vp src_p 0 pwl(0 {vcm} {t0} {vcm} {t0+edge/2} {vhigh} {t0+duty*per-edge/2} {vhigh}
+ {t0+duty*per+edge/2} {vlow} {again} {vlow} {again+edge} {vhigh} {again+duty*per} {vhigh}
+ {again+duty*per+edge} {vlow} {again+per} {vlow}) r={again}
Vn src_n 0 pwl(0 {vcm} {t0} {vcm} {t0+edge/2} {vlow} {t0+duty*per-edge/2} {vlow}
+ {t0+duty*per+edge/2} {vhigh} {again} {vhigh} {again+edge} {vlow} {again+duty*per} {vlow}
+ {again+duty*per+edge} {vhigh} {again+per} {vhigh}) r={again}
Rsp src_p ckin_p 50
Rsn src_n ckin_n 50

* start-up aid
* Until just before t0, switches across the receiver's self-bias resistors charge the coupling
* capacitors to the first stage's trip point, which uic would otherwise leave to a settling of
* several ns. They are open once the inputs toggle.
Vassist assist 0 pwl(0 1 {t0-0.2n} 1 {t0-0.15n} 0)
Sassist_p xdut.in_p xdut.amp_n assist 0 assist_switch
Sassist_n xdut.in_n xdut.amp_p assist 0 assist_switch
.model assist_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
.ic v(ckin_p)={vcm} v(ckin_n)={vcm} v(xdut.in_p)={vdd/2} v(xdut.in_n)={vdd/2}
+ v(xdut.amp_n)={vdd/2} v(xdut.amp_p)={vdd/2}

Xdut ckin_p ckin_n ck vdd_rx vss rx

* next stages: the slimmer and the logic-clock dividers
* slimmer controls as after reset: falling pick, no skip, coarse delay 3
Vpick_edge pick_edge 0 {vdd}
Vskip skip 0 0
Vdelay0 delay0 0 {vdd}
Vdelay1 delay1 0 {vdd}
Vdelay2 delay2 0 0
Xslimmer ck pick_edge skip delay0 delay1 delay2 inj injb rel relb pick vdd vss slimmer
Xdiv1 ck vdd vdd ck2 ck2_n vdd vss div2
Xdiv2 ck2 vdd vdd ckl ckl_n vdd vss div2
Cw_ck ck vss {cwire}
Cw_inj inj vss {cwire}
Cw_injb injb vss {cwire}
Cw_rel rel vss {cwire}
Cw_relb relb vss {cwire}
Cw_pick pick vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ckl ckl vss {cwire}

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
  let settle = 5n
  let cycles = 6
  let tstop = settle + (cycles + 1.5)/$f
  * uic: at dc every receiver stage sits at its trip point, and the slimmer
  * behind it has no operating point there
  tran 1p $&tstop 0 2p uic
  let half = 0.5*v(vdd)[0]
  let ckin = v(ckin_p) - v(ckin_n)

  * duty from interpolated crossings, so it does not depend on the time step
  let ck_high = 0
  let in_high = 0
  let k = 1
  while k <= cycles + 1
    meas tran ck_up when v(ck)=$&half rise=$&k td=$&settle
    meas tran in_up when ckin=0 rise=$&k td=$&settle
    if k = 1
      let ck_first = ck_up
      let in_first = in_up
    end
    if k <= cycles
      meas tran ck_down when v(ck)=$&half fall=1 td=$&ck_up
      meas tran in_down when ckin=0 fall=1 td=$&in_up
      let ck_high = ck_high + ck_down - ck_up
      let in_high = in_high + in_down - in_up
    end
    let k = k + 1
  end
  let duty_out = ck_high/(ck_up - ck_first)
  let duty_in = in_high/(in_up - in_first)
  let distortion = 100*(duty_out - duty_in)
  meas tran current avg i(vdd_rx) from=$&settle to=$&tstop
  let current_ua = -1e6*current
  meas tran swing_low min v(ck) from=$&settle to=$&tstop
  meas tran swing_high max v(ck) from=$&settle to=$&tstop
  echo "case $case: $f Hz, $swing Vppd, duty $d: ck duty $&duty_out from $&duty_in, ck $&swing_low to $&swing_high"
  echo "duty_distortion_pct_$case = $&distortion"
  echo "current_ua_$case = $&current_ua"
end
echo run_done
.endc
.end
