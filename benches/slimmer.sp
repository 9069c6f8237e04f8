slimmer testbench
.include header.spice
.include cells.spice

.param fin=2.4g
.param per={1/fin}
.param edge=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* clock through an inverter chain sized as the receiver output, which also drives a divider
Vsrc src 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
Xs1 src s1 vdd vss bench_inverter nfin_n=3 nfin_p=3
Xs2 s1 ck vdd vss bench_inverter nfin_n=8 nfin_p=8
Xdiv ck vdd vdd ck2 ck2_n vdd vss div2
Vsel sel_src 0 {vdd*(1-edge)}
Xsel sel_src pick_edge vdd vss bench_inverter nfin_n=1 nfin_p=1

Xdut ck pick_edge inj injb pick vdd vss slimmer

* ring inputs: injection switches and the release latch
Nri_n mid inj vss vss nmos_lvt nfin=1 l=280n
Nri_p mid injb vdd vdd pmos_lvt nfin=1 l=280n
Nrl_n mid inj vss vss nmos_lvt nfin=1
Nrl_p mid injb vdd vdd pmos_lvt nfin=1
Nrk_p mid inj vdd vdd pmos_lvt nfin=1
Nrk_n mid injb vss vss nmos_lvt nfin=1

* sampler clock latch set path, ckl low, and the strongarm clock gates
Nsp1 set_m pick vdd vdd pmos_lvt nfin=4
Nsp2 set_n vss set_m vdd pmos_lvt nfin=4
Nsn1 set_n pick vss vss nmos_lvt nfin=2
Nsn2 set_n vss vss vss nmos_lvt nfin=2
Nlp latch set_n vdd vdd pmos_lvt nfin=2
Nln latch set_n vss vss nmos_lvt nfin=1
Nop sample set_n vdd vdd pmos_lvt nfin=6
Non sample set_n vss vss nmos_lvt nfin=4
Ntail mid sample vss vss nmos_lvt nfin=8
Npre mid sample vdd vdd pmos_lvt nfin=4

Cw_s1 s1 vss {cwire}
Cw_ck ck vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_inj inj vss {cwire}
Cw_injb injb vss {cwire}
Cw_pick pick vss {cwire}
Cw_set_m set_m vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_latch latch vss {cwire}
Cw_sample sample vss {cwire}

.subckt bench_inverter a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt nfin={nfin_p}
Nn y a vss vss nmos_lvt nfin={nfin_n}
.ends

.option method=trap
.control
op
let op_inj_mv = 1000*v(inj)
echo "op_inj_mv = $&op_inj_mv"

* pulses of both edges, pick from each edge in turn
foreach edge 0 1
  alterparam edge = $edge
  reset
  tran 0.1p 3.2n 0 0.25p
  let half = 0.5*v(vdd)[0]
  meas tran ck_rise when v(ck)=$&half rise=5
  meas tran ck_fall when v(ck)=$&half fall=5
  set ck_rise = "$&ck_rise"
  set ck_fall = "$&ck_fall"
  meas tran inj_on_r when v(inj)=$&half rise=1 td=$ck_rise
  meas tran inj_off_r when v(inj)=$&half fall=1 td=$ck_rise
  meas tran inj_on_f when v(inj)=$&half rise=1 td=$ck_fall
  meas tran inj_off_f when v(inj)=$&half fall=1 td=$ck_fall
  meas tran injb_on_r when v(injb)=$&half fall=1 td=$ck_rise
  meas tran injb_off_r when v(injb)=$&half rise=1 td=$ck_rise
  meas tran injb_on_f when v(injb)=$&half fall=1 td=$ck_fall
  meas tran injb_off_f when v(injb)=$&half rise=1 td=$ck_fall
  meas tran inj_peak_r max v(inj) from=$ck_rise to=$&ck_rise+60p
  meas tran inj_peak_f max v(inj) from=$ck_fall to=$&ck_fall+60p
  meas tran pick_r max v(pick) from=$ck_rise to=$&ck_rise+60p
  meas tran pick_f max v(pick) from=$ck_fall to=$&ck_fall+60p
  meas tran sample_r when v(sample)=$&half rise=1 td=$ck_rise
  meas tran sample_f when v(sample)=$&half rise=1 td=$ck_fall
  let width_rise_ps = 1e12*(inj_off_r - inj_on_r)
  let width_fall_ps = 1e12*(inj_off_f - inj_on_f)
  let delay_rise_ps = 1e12*(inj_on_r - ck_rise)
  let delay_fall_ps = 1e12*(inj_on_f - ck_fall)
  let inj_peak_mv = 1000*min(inj_peak_r, inj_peak_f)
  let injb_on_skew_ps = 1e12*(injb_on_r - inj_on_r + injb_on_f - inj_on_f)/2
  let injb_off_skew_ps = 1e12*(injb_off_r - inj_off_r + injb_off_f - inj_off_f)/2
  if $edge = 0
    let sample_skew_rise_ps = 1e12*(sample_r - inj_on_r)
    let pick_wrong_edge_mv = 1000*pick_f
    let pick_peak_mv = 1000*pick_r
    echo "width_rise_ps = $&width_rise_ps"
    echo "width_fall_ps = $&width_fall_ps"
    let width_difference_ps = width_rise_ps - width_fall_ps
    echo "width_difference_ps = $&width_difference_ps"
    echo "ck_to_inj_rise_ps = $&delay_rise_ps"
    echo "ck_to_inj_fall_ps = $&delay_fall_ps"
    let delay_difference_ps = delay_rise_ps - delay_fall_ps
    echo "delay_difference_ps = $&delay_difference_ps"
    echo "inj_peak_mv = $&inj_peak_mv"
    echo "injb_on_skew_ps = $&injb_on_skew_ps"
    echo "injb_off_skew_ps = $&injb_off_skew_ps"
    echo "sample_skew_rise_ps = $&sample_skew_rise_ps"
    echo "pick_peak_rise_mv = $&pick_peak_mv"
    echo "pick_wrong_rise_mv = $&pick_wrong_edge_mv"
  else
    let sample_skew_fall_ps = 1e12*(sample_f - inj_on_f)
    let pick_wrong_edge_mv = 1000*pick_r
    let pick_peak_mv = 1000*pick_f
    echo "sample_skew_fall_ps = $&sample_skew_fall_ps"
    echo "pick_peak_fall_mv = $&pick_peak_mv"
    echo "pick_wrong_fall_mv = $&pick_wrong_edge_mv"
  end
end

* coarse step from initial conditions, as the loop deck runs
alterparam edge = 0
reset
tran 2p 3.2n uic
meas tran coarse_peak max v(inj) from=2n to=3.2n
let coarse_peak_mv = 1000*coarse_peak
echo "coarse_peak_mv = $&coarse_peak_mv"
echo run_done
.endc
.end
