logic smoke: register writes, zero loop, pull-in and lock on both crossings through d_cosim
.include header.spice
.include cells.spice
.include logic.sp

.param period={1/600meg}

vsupply vdd 0 {vdd}
vground vss 0 0

* logic clock, 600 MHz through 50 ohm
vckl ckl_source 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
rckl ckl_source ckl 50
cckl ckl 0 {cwire}

vreset rst_n 0 pwl(0 0 5n 0 5.04n {vdd})

* writes of 4 cycles each: preset code 240, band 3 with delay 3, start from the presets
vwe reg_we 0 pwl(0 0 10.167n 0 10.207n {vdd} 16.833n {vdd} 16.873n 0 20.167n 0 20.207n {vdd}
+ 26.833n {vdd} 26.873n 0 30.167n 0 30.207n {vdd} 36.833n {vdd} 36.873n 0 40.167n 0
+ 40.207n {vdd} 46.833n {vdd} 46.873n 0)
vaddr0 reg_addr0 0 pwl(0 0 20.167n 0 20.207n {vdd} 40.167n {vdd} 40.207n 0)
vaddr1 reg_addr1 0 pwl(0 0 10.167n 0 10.207n {vdd} 30.167n {vdd} 30.207n 0)
vaddr2 reg_addr2 0 0
vaddr3 reg_addr3 0 0
vdata0 reg_wdata0 0 pwl(0 0 30.167n 0 30.207n {vdd})
vdata1 reg_wdata1 0 pwl(0 0 30.167n 0 30.207n {vdd})
vdata2 reg_wdata2 0 0
vdata3 reg_wdata3 0 pwl(0 0 40.167n 0 40.207n {vdd})
vdata4 reg_wdata4 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0 30.167n 0 30.207n {vdd}
+ 40.167n {vdd} 40.207n 0)
vdata5 reg_wdata5 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0 30.167n 0 30.207n {vdd}
+ 40.167n {vdd} 40.207n 0)
vdata6 reg_wdata6 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)
vdata7 reg_wdata7 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)

* sampler stand-in: the ring crosses lag trim steps after t0, and a gated cycle adds a drift
* that is zero between codes 242 and 243, so the code parks at 242
.param t0=32 lag=5.5 drift_per_code=2.5 code_center=242.5
bsampler bb_source 0 v = {vdd} * (v(trim) < {t0} + v(side) * ({lag} + v(skip) / {vdd}
+ * {drift_per_code} * ({code_center} - v(code))))
rbb bb_source bb 50
cbb bb 0 {cwire}

* the ring locks on a rising I crossing, then on a falling one from 600 ns
vqpol qpol_source 0 pwl(0 0 600.167n 0 600.207n {vdd})
rqpol qpol_source qpol 50
cqpol qpol 0 {cwire}

* decoded controls for the stand-in and the measures
btrim trim 0 v = (v(offset0) + 2 * v(offset1) + 4 * v(offset2) + 8 * v(offset3)
+ + 16 * v(offset4) + 32 * v(offset5)) / {vdd}
bside side 0 v = 2 * v(qpol) / {vdd} - 1
bcode code 0 v = 32 * (v(dac_u0) + v(dac_u1) + v(dac_u2) + v(dac_u3) + v(dac_u4) + v(dac_u5)
+ + v(dac_u6) + v(dac_u7) + v(dac_u8) + v(dac_u9) + v(dac_u10) + v(dac_u11) + v(dac_u12)
+ + v(dac_u13) + v(dac_u14)) / {vdd}
+ + (v(dac_b0) + 2 * v(dac_b1) + 4 * v(dac_b2) + 8 * v(dac_b3) + 16 * v(dac_b4)) / {vdd}

vcnt0 cnt0 0 0
vcnt1 cnt1 0 0
vcnt2 cnt2 0 0
vdet det 0 0
vstandby standby 0 0

xlogic ckl cnt0 cnt1 cnt2 bb qpol det rst_n standby reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6
+ dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4
+ pick_edge offset0 offset1 offset2 offset3 offset4 offset5 short_inputs
+ gate prst_n det_sel0 det_sel1 det_sel2 chop
+ skew0 skew1 skew2 skew3 skew4 skew5
+ locked cal_fail clock_lost skip delay0 delay1 delay2
+ duty_ip0 duty_ip1 duty_ip2 duty_ip3 duty_ip4
+ duty_in0 duty_in1 duty_in2 duty_in3 duty_in4
+ duty_qp0 duty_qp1 duty_qp2 duty_qp3 duty_qp4
+ duty_qn0 duty_qn1 duty_qn2 duty_qn3 duty_qn4 vdd vss logic

.options method=trap
.control
tran 2p 1000n 0 2p

let supply = v(vdd)[0]
let band = (v(band_t0) + v(band_t1) + v(band_t2) + v(band_t3) + v(band_t4) + v(band_t5)
+ + v(band_t6)) / supply
let delay = (v(delay0) + 2 * v(delay1) + 4 * v(delay2)) / supply
let gated = v(skip) / supply

* a failed measure keeps its old value, so each one starts from an impossible value
let code_reset = -1
meas tran code_reset find v(code) at=4n
let code_preset = -1
meas tran code_preset find v(code) at=60n
let band_preset = -1
meas tran band_preset find band at=60n
let delay_preset = -1
meas tran delay_preset find delay at=60n
let run_preset = -1
meas tran run_preset find v(run) at=60n
let code_rising = -1
meas tran code_rising find v(code) at=590n
let locked_rising = -1
meas tran locked_rising find v(locked) at=590n
let trim_rising_high = -1
meas tran trim_rising_high max v(trim) from=450n to=590n
let trim_rising_low = -1
meas tran trim_rising_low min v(trim) from=450n to=590n
let gated_share = -1
meas tran gated_share avg gated from=450n to=590n
let code_falling = -1
meas tran code_falling find v(code) at=990n
let locked_falling = -1
meas tran locked_falling find v(locked) at=990n
let trim_falling_high = -1
meas tran trim_falling_high max v(trim) from=850n to=990n
let trim_falling_low = -1
meas tran trim_falling_low min v(trim) from=850n to=990n
let delay_end = -1
meas tran delay_end find delay at=990n

* outputs between 10% and 90% of vdd at five times
let unknown = 0
foreach when 4n 60n 300n 590n 990n
  foreach node run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7 dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 pick_edge offset0 offset1 offset2 offset3 offset4 offset5 short_inputs gate prst_n det_sel0 det_sel1 det_sel2 chop skew0 skew1 skew2 skew3 skew4 skew5 locked cal_fail clock_lost skip delay0 delay1 delay2 duty_ip0 duty_ip1 duty_ip2 duty_ip3 duty_ip4 duty_in0 duty_in1 duty_in2 duty_in3 duty_in4 duty_qp0 duty_qp1 duty_qp2 duty_qp3 duty_qp4 duty_qn0 duty_qn1 duty_qn2 duty_qn3 duty_qn4
    let sample = supply / 2
    meas tran sample find v($node) at=$when
    let unknown = unknown + ((sample gt 0.1 * supply) and (sample lt 0.9 * supply))
  end
end

* expected: presets, then the zero at 5 or 6 steps (t0 - 5 and t0 - 6 on the rising crossing,
* mirrored to t0 + 5 and t0 + 6 on the falling one, gated trims 2 steps either side), code 242
let failures = (abs(code_reset - 256) gt 0.5) + (abs(code_preset - 240) gt 0.5)
let failures = failures + (abs(band_preset - 3) gt 0.5) + (abs(delay_preset - 3) gt 0.5)
let failures = failures + (run_preset lt 0.9 * supply)
let failures = failures + (abs(code_rising - 242) gt 0.5) + (locked_rising lt 0.9 * supply)
let failures = failures + (trim_rising_high gt 29.5) + (trim_rising_high lt 27.5)
let failures = failures + (trim_rising_low lt 23.5) + (trim_rising_low gt 25.5)
let failures = failures + (gated_share lt 0.1) + (gated_share gt 0.15)
let failures = failures + (abs(code_falling - 242) gt 0.5) + (locked_falling lt 0.9 * supply)
let failures = failures + (trim_falling_high gt 40.5) + (trim_falling_high lt 38.5)
let failures = failures + (trim_falling_low lt 34.5) + (trim_falling_low gt 36.5)
let failures = failures + (abs(delay_end - 3) gt 0.5) + (unknown gt 0)

echo "code_reset = $&code_reset"
echo "code_preset = $&code_preset"
echo "band_preset = $&band_preset"
echo "delay_preset = $&delay_preset"
echo "run_preset = $&run_preset"
echo "code_rising = $&code_rising"
echo "locked_rising = $&locked_rising"
echo "trim_rising_high = $&trim_rising_high"
echo "trim_rising_low = $&trim_rising_low"
echo "gated_share = $&gated_share"
echo "code_falling = $&code_falling"
echo "locked_falling = $&locked_falling"
echo "trim_falling_high = $&trim_falling_high"
echo "trim_falling_low = $&trim_falling_low"
echo "delay_end = $&delay_end"
echo "unknown_outputs = $&unknown"
echo "smoke_failures = $&failures"
echo run_done
.endc
.end
