sampler decisions, resolve time and offset trim
.include header.spice
.include cells.spice
.option method=trap

.subckt bench_inv in out vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=21n
Nn out in vss vss nmos_lvt nfin={nfin} l=21n
.ends bench_inv

.subckt bench_nand2 a b out vdd vss
Np1 out a vdd vdd pmos_lvt nfin=2 l=21n
Np2 out b vdd vdd pmos_lvt nfin=2 l=21n
Nn1 out a mid vss nmos_lvt nfin=4 l=21n
Nn2 mid b vss vss nmos_lvt nfin=4 l=21n
Cw_mid mid vss {cwire}
.ends bench_nand2

vdd vdd 0 {vdd}

* logic clock, 500 MHz, high first
vckl ckl_src 0 pulse(0 {vdd} 0.25n 20p 20p 0.98n 2n)
xckl ckl_src ckl vdd 0 bench_inv nfin=2

* picked pulses from a 2 GHz clock, one nand pulse generator near 10 ps wide
vck ck_src 0 pulse(0 {vdd} 0.45n 20p 20p 230p 500p)
xck1 ck_src ck_n vdd 0 bench_inv nfin=2
xck2 ck_n ck vdd 0 bench_inv nfin=2
xdelay ck ck_late vdd 0 bench_inv nfin=1
xnand ck ck_late pick_n vdd 0 bench_nand2
xpick pick_n pick vdd 0 bench_inv nfin=4
Cw_ck_n ck_n 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_ck_late ck_late 0 {cwire}
Cdelay ck_late 0 0.3f
Cw_pick_n pick_n 0 {cwire}
Cw_pick pick 0 {cwire}

* q pair, differential steps about 0.25 V, changed while ckl is high, and a sine
* in series for the zero
.param vcm=0.25
vqp qp_src 0 pwl(0 {vcm-0.02} 1.3n {vcm-0.02} 1.32n {vcm+0.02} 3.3n {vcm+0.02} 3.32n {vcm-0.02}
+ 5.3n {vcm-0.02} 5.32n {vcm+0.001} 7.3n {vcm+0.001} 7.32n {vcm-0.001} 9.3n {vcm-0.001}
+ 9.32n {vcm+0.0005} 11.3n {vcm+0.0005} 11.32n {vcm-0.0005})
vqn qn_src 0 pwl(0 {vcm+0.02} 1.3n {vcm+0.02} 1.32n {vcm-0.02} 3.3n {vcm-0.02} 3.32n {vcm+0.02}
+ 5.3n {vcm+0.02} 5.32n {vcm-0.001} 7.3n {vcm-0.001} 7.32n {vcm+0.001} 9.3n {vcm+0.001}
+ 9.32n {vcm-0.0005} 11.3n {vcm-0.0005} 11.32n {vcm+0.0005})
vsqp qp_sine qp_src sin(0 0 4g 0 0 0)
vsqn qn_sine qn_src sin(0 0 4g 0 0 0)
rqp qp_sine rq_p 1k
rqn qn_sine rq_n 1k

* i pair, a ring-like swing on the dummy load
vip ip_src 0 sin(0.25 0.25 4g 0 0 0)
vin in_src 0 sin(0.25 0.25 4g 0 0 180)
rip ip_src ri_p 1k
rin in_src ri_n 1k

* trim code 32, inputs not shorted
vsh short_inputs 0 0
vo0 offset0 0 0
vo1 offset1 0 0
vo2 offset2 0 0
vo3 offset3 0 0
vo4 offset4 0 0
vo5 offset5 0 {vdd}

xdut ri_p ri_n rq_p rq_n pick ckl short_inputs offset0 offset1 offset2 offset3 offset4 offset5
+ bb vdd_dut 0 sampler
vdut vdd_dut 0 {vdd}

* capture flop input
xload bb bb_load vdd 0 bench_inv nfin=2
Cw_bb bb 0 {cwire}
Cw_bb_load bb_load 0 {cwire}

.control
set num_threads=1
set vcm_value = 0.25

* decisions at -40, +40, -40, +2, -2, +1, -1 mV
tran 1p 14.4n 0 2p
let vsup = v(vdd)[0]
let half = vsup/2
set vdd_value = "$&vsup"
set half_value = "$&half"
meas tran resolve_40mv trig v(pick) val=$half_value td=2.3n rise=1 targ v(bb) val=$half_value td=2.3n rise=1
meas tran resolve_2mv trig v(pick) val=$half_value td=6.3n rise=1 targ v(bb) val=$half_value td=6.3n rise=1
meas tran resolve_2mv_fall trig v(pick) val=$half_value td=8.3n rise=1 targ v(bb) val=$half_value td=8.3n fall=1
meas tran resolve_1mv trig v(pick) val=$half_value td=10.3n rise=1 targ v(bb) val=$half_value td=10.3n rise=1
meas tran resolve_1mv_fall trig v(pick) val=$half_value td=12.3n rise=1 targ v(bb) val=$half_value td=12.3n fall=1
meas tran clk_delay trig v(pick) val=$half_value td=2.3n rise=1 targ v(xdut.clk) val=$half_value td=2.3n rise=1
meas tran pick_width trig v(pick) val=$half_value td=2.3n rise=1 targ v(pick) val=$half_value td=2.3n fall=1

* bb at each sampling edge and at the end of each ckl high phase
let errors = 0
compose expect values 0 1 0 1 0 1 0
let k = 0
while k < 7
  let tedge = 1.25n + 2n*k + 30p
  let tlate = 2.2n + 2n*k
  meas tran bb_edge find v(bb) at=$&tedge
  meas tran bb_late find v(bb) at=$&tlate
  if abs(bb_edge - vsup*expect[k]) > 0.1*vsup
    let errors = errors + 1
  end
  if abs(bb_late - bb_edge) > 0.1*vsup
    let errors = errors + 1
  end
  let k = k + 1
end
let resolve_40mv_ps = resolve_40mv*1e12
let resolve_2mv_ps = resolve_2mv*1e12
let resolve_2mv_fall_ps = resolve_2mv_fall*1e12
let resolve_1mv_ps = resolve_1mv*1e12
let resolve_1mv_fall_ps = resolve_1mv_fall*1e12
let clk_delay_ps = clk_delay*1e12
let pick_width_ps = pick_width*1e12
echo "decision_errors = $&errors"
echo "resolve_40mv_ps = $&resolve_40mv_ps"
echo "resolve_2mv_ps = $&resolve_2mv_ps"
echo "resolve_2mv_fall_ps = $&resolve_2mv_fall_ps"
echo "resolve_1mv_ps = $&resolve_1mv_ps"
echo "resolve_1mv_fall_ps = $&resolve_1mv_fall_ps"
echo "pick_to_clk_ps = $&clk_delay_ps"
echo "pick_width_ps = $&pick_width_ps"
meas tran iavg avg i(vdut) from=0.25n to=14.25n
let power_uw = -iavg*vsup*1e6
echo "power_uw = $&power_uw"
destroy all

* offset trim, input split found by bisection for each code
foreach code 0 31 32 33 63
  let c = $code
  let level0 = $vdd_value*(c - 2*floor(c/2))
  let level1 = $vdd_value*(floor(c/2) - 2*floor(c/4))
  let level2 = $vdd_value*(floor(c/4) - 2*floor(c/8))
  let level3 = $vdd_value*(floor(c/8) - 2*floor(c/16))
  let level4 = $vdd_value*(floor(c/16) - 2*floor(c/32))
  let level5 = $vdd_value*floor(c/32)
  alter vo0 dc = $&level0
  alter vo1 dc = $&level1
  alter vo2 dc = $&level2
  alter vo3 dc = $&level3
  alter vo4 dc = $&level4
  alter vo5 dc = $&level5
  set low = -0.25
  set high = 0.25
  let n = 0
  while n < 11
    let mid = ($low + $high)/2
    let vp = $vcm_value + mid/2
    let vn = $vcm_value - mid/2
    alter @vqp[pwl] = [ 0 $&vp 1n $&vp ]
    alter @vqn[pwl] = [ 0 $&vn 1n $&vn ]
    tran 1p 0.95n 0 2p
    meas tran decision find v(bb) at=0.9n
    if decision > $vdd_value/2
      set high = "$&mid"
    else
      set low = "$&mid"
    end
    destroy all
    let n = n + 1
  end
  let split = ($low + $high)/2*1000
  echo "split_mv_code$code = $&split"
  set split$code = "$&split"
end
let step_mv = ($split31 - $split33)/2
let range_low_mv = $split0
let range_high_mv = $split63
echo "trim_step_mv = $&step_mv"
echo "trim_range_low_mv = $&range_low_mv"
echo "trim_range_high_mv = $&range_high_mv"

* shorted inputs, codes either side of mid-scale
alter vsh dc = $vdd_value
foreach code 31 33
  alter vo0 dc = $vdd_value
  alter vo1 dc = $vdd_value
  alter vo2 dc = $vdd_value
  alter vo3 dc = $vdd_value
  alter vo4 dc = $vdd_value
  alter vo5 dc = 0
  if $code = 33
    alter vo0 dc = $vdd_value
    alter vo1 dc = 0
    alter vo2 dc = 0
    alter vo3 dc = 0
    alter vo4 dc = 0
    alter vo5 dc = $vdd_value
  end
  tran 1p 0.95n 0 2p
  meas tran decision find v(bb) at=0.9n
  let shorted = decision/$vdd_value
  echo "shorted_bb_code$code = $&shorted"
  destroy all
end
* zero against a moving q pair: the q crossing time, after the picked pulse's 50% point,
* at which decisions split
alter vsh dc = 0
alter vo0 dc = 0
alter vo1 dc = 0
alter vo2 dc = 0
alter vo3 dc = 0
alter vo4 dc = 0
alter vo5 dc = $vdd_value
foreach freq 3.2e9 4.8e9
  alter @vqp[pwl] = [ 0 0 1n 0 ]
  alter @vqn[pwl] = [ 0 0 1n 0 ]
  set low = 0.42e-9
  set high = 0.52e-9
  let n = 0
  while n < 11
    let mid = ($low + $high)/2
    let phase = -360*$freq*mid
    alter @vsqp[sin] = [ 0 0.25 $freq 0 0 $&phase ]
    alter @vsqn[sin] = [ 0 -0.25 $freq 0 0 $&phase ]
    tran 1p 0.95n 0 2p
    meas tran decision find v(bb) at=0.9n
    meas tran pick_mid when v(pick)=$half_value rise=1
    if decision > $half_value
      set low = "$&mid"
    else
      set high = "$&mid"
    end
    set pick_time = "$&pick_mid"
    destroy all
    let n = n + 1
  end
  let zero_ps = (($low + $high)/2 - $pick_time)*1e12
  let mhz = $freq/1e6
  echo "zero_ps_mhz$&mhz = $&zero_ps"
end
echo run_done
.endc
.end
