comparator offset, resolve time and hold
.include header.spice
.include cells.spice
.option method=trap

.subckt bench_inv in out vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=21n
Nn out in vss vss nmos_lvt nfin={nfin} l=21n
.ends bench_inv

vdd vdd 0 {vdd}

* logic clock, 500 MHz, high first
vckl ckl_src 0 pulse(0 {vdd} 0.25n 20p 20p 0.98n 2n)
xckl ckl_src ckl vdd 0 bench_inv nfin=2
Cw_ckl ckl 0 {cwire}

* inputs through the last detector section, 8 ns per level
.param vcm=0.35
vdp dp_src 0 pwl(0 {vcm+0.005} 8n {vcm+0.005} 8.02n {vcm-0.005} 16n {vcm-0.005} 16.02n {vcm+0.0005}
+ 24n {vcm+0.0005} 24.02n {vcm-0.0005})
vdn dn_src 0 pwl(0 {vcm-0.005} 8n {vcm-0.005} 8.02n {vcm+0.005} 16n {vcm+0.005} 16.02n {vcm-0.0005}
+ 24n {vcm-0.0005} 24.02n {vcm+0.0005})
rdp dp_src det_p 15k
rdn dn_src det_n 15k
cdp det_p 0 100f
cdn det_n 0 100f

xdut det_p det_n ckl det vdd_dut 0 comparator
vdut vdd_dut 0 {vdd}

* capture flop input
xload det det_load vdd 0 bench_inv nfin=2
Cw_det det 0 {cwire}
Cw_det_load det_load 0 {cwire}

.control
set num_threads=1
set vcm_value = 0.35

* offset by bisection, one decision per run from a settled input
set low = -0.06
set high = 0.06
let n = 0
while n < 12
  let mid = ($low + $high)/2
  let vp = $vcm_value + mid/2
  let vn = $vcm_value - mid/2
  alter @vdp[pwl] = [ 0 $&vp 1n $&vp ]
  alter @vdn[pwl] = [ 0 $&vn 1n $&vn ]
  tran 1p 1.2n 0 2p
  let half = v(vdd)[0]/2
  meas tran decision find v(det) at=1.2n
  if decision > half
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  destroy all
  let n = n + 1
end
let offset_mv = ($low + $high)/2*1000
echo "offset_mv = $&offset_mv"

* resolve time, falling ckl to half a supply between the strongarm outputs
foreach input 0.01 -0.01 0.001 -0.001 0.0001
  let vp = $vcm_value + $input/2
  let vn = $vcm_value - $input/2
  alter @vdp[pwl] = [ 0 $&vp 1n $&vp ]
  alter @vdn[pwl] = [ 0 $&vn 1n $&vn ]
  tran 1p 1.2n 0 2p
  let half = v(vdd)[0]/2
  let spread = abs(v(xdut.out_p) - v(xdut.out_n))
  meas tran resolve trig v(ckl) val=$&half fall=1 targ spread val=$&half rise=1
  let resolve_ps = resolve*1e12
  let micro = abs($input)*1e6
  if $input > 0
    echo "resolve_ps_plus_uv$&micro = $&resolve_ps"
  else
    echo "resolve_ps_minus_uv$&micro = $&resolve_ps"
  end
  destroy all
end

* levels of +10, -10, +1 and -1 mV, four cycles each, det checked on the settled ones
alter @vdp[pwl] = [ 0 0.355 8n 0.355 8.02n 0.345 16n 0.345 16.02n 0.3505 24n 0.3505 24.02n 0.3495 ]
alter @vdn[pwl] = [ 0 0.345 8n 0.345 8.02n 0.355 16n 0.355 16.02n 0.3495 24n 0.3495 24.02n 0.3505 ]
tran 1p 32.3n 0 2p
let half = v(vdd)[0]/2
compose expect values 1 1 0 0 1 1 0 0
compose edge values 5.25 7.25 13.25 15.25 21.25 23.25 29.25 31.25
let errors = 0
let k = 0
while k < 8
  let at_edge = edge[k]*1n + 30p
  let at_late = edge[k]*1n + 0.95n
  meas tran det_edge find v(det) at=$&at_edge
  meas tran det_late find v(det) at=$&at_late
  if abs(det_edge - 2*half*expect[k]) > 0.2*half
    let errors = errors + 1
  end
  if abs(det_late - det_edge) > 0.2*half
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errors"
meas tran iavg avg i(vdut) from=0.25n to=32.25n
let power_uw = -iavg*2*half*1e6
echo "power_uw = $&power_uw"
meas tran kick_max max v(det_p) from=30.25n to=32.25n
meas tran kick_min min v(det_p) from=30.25n to=32.25n
let kick_mv = (kick_max - kick_min)*1000
echo "input_kick_pp_mv = $&kick_mv"
echo run_done
.endc
.end
