slimmer testbench
.include header.spice
.include cells.spice

.param fin=2.4g
.param per={1/fin}
.param edge=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* clock through an inverter chain
Vsrc src 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
Xs1 src s1 vdd vss bench_inverter nfin_n=2 nfin_p=2
Xs2 s1 ck vdd vss bench_inverter nfin_n=4 nfin_p=4
Vsel sel_src 0 {vdd*(1-edge)}
Xsel sel_src pick_edge vdd vss bench_inverter nfin_n=1 nfin_p=1

Xdut ck pick_edge inj injb pick vdd vss slimmer

* injection switches, nmos on I and its dummy on Q, pmos pair
Nsw1 mid inj vss vss nmos_lvt nfin=4
Nsw2 mid inj vss vss nmos_lvt nfin=4
Nsw3 mid injb vdd vdd pmos_lvt nfin=4
Nsw4 mid injb vdd vdd pmos_lvt nfin=4

* sampler clock latch set path, ckl low
Nsp1 set_n pick sp1 vdd pmos_lvt nfin=4
Nsp2 sp1 vss vdd vdd pmos_lvt nfin=4
Nsn1 set_n pick vss vss nmos_lvt nfin=2
Nsn2 set_n vss vss vss nmos_lvt nfin=2
Nlp latch set_n vdd vdd pmos_lvt nfin=4
Nln latch set_n vss vss nmos_lvt nfin=2
Nop sample set_n vdd vdd pmos_lvt nfin=6
Non sample set_n vss vss nmos_lvt nfin=4
Nsa1 mid sample vss vss nmos_lvt nfin=4
Nsa2 mid sample vdd vdd pmos_lvt nfin=4

Cw_s1 s1 vss {cwire}
Cw_ck ck vss {cwire}
Cw_inj inj vss {cwire}
Cw_injb injb vss {cwire}
Cw_pick pick vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sample sample vss {cwire}
Cw_latch latch vss {cwire}

.subckt bench_inverter a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt nfin={nfin_p}
Nn y a vss vss nmos_lvt nfin={nfin_n}
.ends

.option method=trap
.control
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
  meas tran pick_r max v(pick) from=$ck_rise to=$&ck_rise+60p
  meas tran pick_f max v(pick) from=$ck_fall to=$&ck_fall+60p
  meas tran sample_r when v(sample)=$&half rise=1 td=$ck_rise
  meas tran sample_f when v(sample)=$&half rise=1 td=$ck_fall
  let width_rise_ps = 1e12*(inj_off_r - inj_on_r)
  let width_fall_ps = 1e12*(inj_off_f - inj_on_f)
  let delay_rise_ps = 1e12*(inj_on_r - ck_rise)
  let delay_fall_ps = 1e12*(inj_on_f - ck_fall)
  let injb_on_skew_ps = 1e12*(injb_on_r - inj_on_r + injb_on_f - inj_on_f)/2
  let injb_off_skew_ps = 1e12*(injb_off_r - inj_off_r + injb_off_f - inj_off_f)/2
  echo "pick_edge $edge: pick peaks after rising and falling edges $&pick_r $&pick_f"
  if $edge = 0
    let sample_skew_rise_ps = 1e12*(sample_r - inj_on_r)
    echo "width_rise_ps = $&width_rise_ps"
    echo "width_fall_ps = $&width_fall_ps"
    echo "ck_to_inj_rise_ps = $&delay_rise_ps"
    echo "ck_to_inj_fall_ps = $&delay_fall_ps"
    echo "injb_on_skew_ps = $&injb_on_skew_ps"
    echo "injb_off_skew_ps = $&injb_off_skew_ps"
    echo "sample_skew_rise_ps = $&sample_skew_rise_ps"
  else
    let sample_skew_fall_ps = 1e12*(sample_f - inj_on_f)
    echo "sample_skew_fall_ps = $&sample_skew_fall_ps"
  end
end
echo run_done
.endc
.end
