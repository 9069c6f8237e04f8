buffer bench: ring pair in, trimmed clocks out
.include header.spice
.include cells.spice

.param freq=4.8g swing=0.5 rsource=5k
.param skew=32 duty=16 enable=1 wake=1
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vground vss 0 0

* ring pair behind a source impedance
vring_p src_p 0 sin({swing/2} {swing/2} {freq} 0 0 0)
vring_n src_n 0 sin({swing/2} {swing/2} {freq} 0 0 180)
rsource_p src_p a_p {rsource}
rsource_n src_n a_n {rsource}
cw_a_p a_p vss {cwire}
cw_a_n a_n vss {cwire}

* static controls
ven en 0 pwl(0 {vdd*enable} {wake} {vdd*enable} {wake+20p} {vdd})
vskew0 skew0 0 {vdd*bit(skew, 0)}
vskew1 skew1 0 {vdd*bit(skew, 1)}
vskew2 skew2 0 {vdd*bit(skew, 2)}
vskew3 skew3 0 {vdd*bit(skew, 3)}
vskew4 skew4 0 {vdd*bit(skew, 4)}
vskew5 skew5 0 {vdd*bit(skew, 5)}
vduty0 duty0 0 {vdd*bit(duty, 0)}
vduty1 duty1 0 {vdd*bit(duty, 1)}
vduty2 duty2 0 {vdd*bit(duty, 2)}
vduty3 duty3 0 {vdd*bit(duty, 3)}
vduty4 duty4 0 {vdd*bit(duty, 4)}

* both paths take the same duty code
xbuffer a_p a_n y_p y_n en skew0 skew1 skew2 skew3 skew4 skew5
+ duty0 duty1 duty2 duty3 duty4 duty0 duty1 duty2 duty3 duty4 vdd vss buffer

* loads as on ip and in: pad wiring on both, and on y_p the prescaler's first divider and the
* detector's input branch (the detector takes no input from in)
cload_p y_p vss {10f*cscale}
cload_n y_n vss {10f*cscale}
xprescaler y_p vddl vddl cnt0 cnt0_n vddl vss div2
cw_cnt0 cnt0 vss {cwire}
cw_cnt0_n cnt0_n vss {cwire}

* detector input branch with det_sel0 low, as in its cell: the pass gate from ip, the one from qp
* held off, and the two inverters behind them
Ndet_in_n det_x vddl y_p vss nmos_lvt nfin=2
Ndet_in_p det_x vss y_p vddl pmos_lvt nfin=2
Ndet_off_n det_x vss vss vss nmos_lvt nfin=2
Ndet_off_p det_x vddl vss vddl pmos_lvt nfin=2
Ndet_i_p det_x_n det_x vddl vddl pmos_lvt nfin=2
Ndet_i_n det_x_n det_x vss vss nmos_lvt nfin=2
Ndet_o_p det_x_t det_x_n vddl vddl pmos_lvt nfin=4
Ndet_o_n det_x_t det_x_n vss vss nmos_lvt nfin=4
cw_det_x det_x vss {cwire}
cw_det_x_n det_x_n vss {cwire}
cw_det_x_t det_x_t vss {cwire}

* Every run starts from zero (uic), because the operating point failed on the inner nodes of the
* skew trim's gate capacitors at some codes and corners. The inputs' self-bias starts at
* mid-supply and settles with a time constant near 0.8 ns at tt (duty within 0.01% of the
* settled value after 7 ns), so every case is read from 7 ns.
.ic v(xbuffer.xpath_p.sense)={vdd/2} v(xbuffer.xpath_n.sense)={vdd/2}
.option method=trap
.tran 1p 8n 0 2p

.control
set wr_singlescale
let first = 7n
compose freqs values 4.8g 4.8g 4.8g 4.8g 4.8g 4.8g 4.8g 4.8g 4.8g 3.2g
compose skews values 32 0 31 33 63 32 32 32 32 32
compose duties values 16 16 16 16 16 0 15 17 31 16
let cases = length(freqs)
let delays = vector(cases)
let duty_pcts = vector(cases)
let index = 0
while index < cases
  let f = freqs[index]
  let s = skews[index]
  let d = duties[index]
  alterparam freq = $&f
  alterparam skew = $&s
  alterparam duty = $&d
  reset
  let period = 1/f
  let stop = first + 9.5*period
  tran 1p $&stop 0 2p uic
  let mid = v(vdd)[0]/2
  let high_p = 0
  let high_n = 0
  let lag_p = 0
  let lag_n = 0
  let lag_rise = 0
  let lag_fall = 0
  let cycle = 1
  while cycle <= 8
    meas tran t_rise when v(a_p)=v(a_n) rise=$&cycle td=$&first
    meas tran t_fall when v(a_p)=v(a_n) fall=$&cycle td=$&first
    meas tran p_rise when v(y_p)=$&mid rise=1 td=$&t_rise
    meas tran p_fall when v(y_p)=$&mid fall=1 td=$&t_fall
    meas tran n_rise when v(y_n)=$&mid rise=1 td=$&t_fall
    meas tran n_fall when v(y_n)=$&mid fall=1 td=$&t_rise
    meas tran x_rise when v(y_p)=v(y_n) rise=1 td=$&t_rise
    meas tran x_fall when v(y_p)=v(y_n) fall=1 td=$&t_fall
    let lag_p = lag_p + (p_rise - t_rise + p_fall - t_fall)/16
    let lag_n = lag_n + (n_rise - t_fall + n_fall - t_rise)/16
    let lag_rise = lag_rise + (x_rise - t_rise)/8
    let lag_fall = lag_fall + (x_fall - t_fall)/8
    let high_p = high_p + (p_fall - p_rise)/8
    let high_n = high_n + (n_fall - n_rise)/8
    let cycle = cycle + 1
  end
  let last = first + 8*period
  meas tran supply avg i(vsupply) from=$&first to=$&last
  let duty_p = 100*(high_p/period - floor(high_p/period))
  let duty_n = 100*(high_n/period - floor(high_n/period))
  let current = -supply*1e6
  let delay = (lag_rise + lag_fall)/2*1e12
  let lp = lag_p*1e12
  let ln = lag_n*1e12
  let fg = f/1e9
  let delays[index] = delay
  let duty_pcts[index] = duty_p
  echo "case $&index: $&fg GHz skew $&s duty $&d"
  echo "delay_ps_$&index = $&delay"
  echo "delay_p_ps_$&index = $&lp"
  echo "delay_n_ps_$&index = $&ln"
  echo "duty_p_pct_$&index = $&duty_p"
  echo "duty_n_pct_$&index = $&duty_n"
  echo "current_ua_$&index = $&current"
  let index = index + 1
end

* at 4.8 GHz: mid-scale codes, and one code either side of mid-scale (cases 2, 3, 6 and 7)
let delay_mid = delays[0]
let skew_step = (delays[3] - delays[2])/2
let duty_step = (duty_pcts[7] - duty_pcts[6])/2
echo "delay_ps = $&delay_mid"
echo "skew_step_ps = $&skew_step"
echo "duty_step_pct = $&duty_step"
* trim reach either side of mid-scale, at 4.8 GHz
let skew_low = delays[1] - delays[0]
let skew_high = delays[4] - delays[0]
let duty_low = duty_pcts[5] - duty_pcts[0]
let duty_high = duty_pcts[8] - duty_pcts[0]
echo "skew_reach_low_ps = $&skew_low"
echo "skew_reach_high_ps = $&skew_high"
echo "duty_reach_low_pct = $&duty_low"
echo "duty_reach_high_pct = $&duty_high"
* standby, then wake and settle
setplot const
let wake = 12n
let cycles = 40
alterparam freq = 4.8g
alterparam skew = 32
alterparam duty = 16
alterparam enable = 0
alterparam wake = $&wake
reset
let period = 1/4.8g
let stop = wake + (cycles + 1.5)*period
tran 1p $&stop 0 2p uic
let mid = v(vdd)[0]/2
* in standby the self-bias has no gain, and the idle current settles to 0.2% by 8 ns
meas tran idle avg i(vsupply) from=8n to=$&wake
meas tran idle_p max v(y_p) from=8n to=$&wake
meas tran idle_n max v(y_n) from=8n to=$&wake
let lags = vector(cycles)
let starts = vector(cycles)
let cycle = 2
while cycle <= cycles
  meas tran t_rise when v(a_p)=v(a_n) rise=$&cycle td=$&wake
  meas tran x_rise when v(y_p)=v(y_n) rise=1 td=$&t_rise
  let lags[cycle - 1] = x_rise - t_rise
  let starts[cycle - 1] = t_rise
  let cycle = cycle + 1
end
let settled = mean(lags[cycles - 8, cycles - 1])
let tolerance = period/360
let late = 1
let cycle = 2
while cycle <= cycles
  if abs(lags[cycle - 1] - settled) > tolerance
    let late = cycle
  end
  let cycle = cycle + 1
end
let exit_ns = (starts[late] - wake)*1e9
let standby_ua = -idle*1e6
let standby_mv = 1e3*max(idle_p, idle_n)
let settled_ps = settled*1e12
echo "standby_ua = $&standby_ua"
echo "standby_out_mv = $&standby_mv"
echo "exit_delay_ps = $&settled_ps"
echo "exit_settle_ns = $&exit_ns"
* top of the ring range, edge count only
setplot const
let fast = 13g
let periods = 20
alterparam freq = $&fast
alterparam skew = 32
alterparam duty = 16
alterparam enable = 1
alterparam wake = 1
reset
let period = 1/fast
let stop = first + (periods + 0.5)*period
tran 0.5p $&stop 0 2p uic
let mid = v(vdd)[0]/2
let last = first + periods*period
let points = length(time)
let window = (time[0, points - 2] gt first) * (time[0, points - 2] lt last)
let above = v(y_p) gt mid
let steps = (above[1, points - 1] - above[0, points - 2]) gt 0.5
let rises = mean(steps*window)*(points - 1)
let fast_ratio = rises/periods
let fast_ghz = fast/1e9
let above_p = (v(y_p) gt mid)*1
meas tran fast_high avg above_p from=$&first to=$&last
let fast_duty = 100*fast_high
echo "fast_ghz = $&fast_ghz"
echo "fast_edge_ratio = $&fast_ratio"
echo "fast_duty_pct = $&fast_duty"
echo run_done
.endc
.end
