logic smoke: register writes, then late, early and in-zone decisions through d_cosim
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

* writes of 4 cycles each: preset code 240, band 3, start with tracking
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
vdata3 reg_wdata3 0 0
vdata4 reg_wdata4 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)
vdata5 reg_wdata5 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)
vdata6 reg_wdata6 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)
vdata7 reg_wdata7 0 pwl(0 0 10.167n 0 10.207n {vdd} 20.167n {vdd} 20.207n 0)

* decisions: late to 550 ns, early to 1050 ns, then alternating at the falling edges of ckl
vlate bb_late 0 pwl(0 {vdd} 550.167n {vdd} 550.207n 0)
valternate bb_source bb_late pulse(0 {vdd} 1050.167n 40p 40p {period-40p} {2*period})
rbb bb_source bb 50
cbb bb 0 {cwire}

vcnt0 cnt0 0 0
vcnt1 cnt1 0 0
vcnt2 cnt2 0 0
vdet det 0 0
vstandby standby 0 0

xlogic ckl cnt0 cnt1 cnt2 bb det rst_n standby reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6
+ dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7
+ dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4
+ pick_edge offset0 offset1 offset2 offset3 offset4 offset5 short_inputs
+ gate prst_n det_sel0 det_sel1 chop
+ skew0 skew1 skew2 skew3 skew4
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4
+ duty_q0 duty_q1 duty_q2 duty_q3 duty_q4
+ locked cal_fail clock_lost vdd vss logic

.options method=trap
.control
tran 2p 1383n 0 2p

let supply = v(vdd)[0]
let code = 32 * (v(dac_u0) + v(dac_u1) + v(dac_u2) + v(dac_u3) + v(dac_u4) + v(dac_u5)
+ + v(dac_u6) + v(dac_u7) + v(dac_u8) + v(dac_u9) + v(dac_u10) + v(dac_u11) + v(dac_u12)
+ + v(dac_u13) + v(dac_u14)) / supply
+ + (v(dac_b0) + 2 * v(dac_b1) + 4 * v(dac_b2) + 8 * v(dac_b3) + 16 * v(dac_b4)) / supply
let band = (v(band_t0) + v(band_t1) + v(band_t2) + v(band_t3) + v(band_t4) + v(band_t5)
+ + v(band_t6)) / supply
let trim = (v(offset0) + 2 * v(offset1) + 4 * v(offset2) + 8 * v(offset3) + 16 * v(offset4)
+ + 32 * v(offset5)) / supply

* a failed measure keeps its old value, so each one starts from an impossible value
let code_reset = -1
meas tran code_reset find code at=4n
let code_preset = -1
meas tran code_preset find code at=60n
let band_preset = -1
meas tran band_preset find band at=60n
let run_preset = -1
meas tran run_preset find v(run) at=60n
let code_late = -1
meas tran code_late find code at=550n
let code_early = -1
meas tran code_early find code at=1050n
let code_end = -1
meas tran code_end find code at=1380n
let locked_early = -1
meas tran locked_early find v(locked) at=1050n
let locked_end = -1
meas tran locked_end find v(locked) at=1380n
let trim_high = -1
meas tran trim_high max trim from=1300n to=1380n
let trim_low = -1
meas tran trim_low min trim from=1300n to=1380n

* outputs between 10% and 90% of vdd at five times
let unknown = 0
foreach when 4n 60n 550n 1050n 1380n
  foreach node run band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 dac_u0 dac_u1 dac_u2 dac_u3 dac_u4 dac_u5 dac_u6 dac_u7 dac_u8 dac_u9 dac_u10 dac_u11 dac_u12 dac_u13 dac_u14 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 pick_edge offset0 offset1 offset2 offset3 offset4 offset5 short_inputs gate prst_n det_sel0 det_sel1 chop skew0 skew1 skew2 skew3 skew4 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 locked cal_fail clock_lost
    let sample = supply / 2
    meas tran sample find v($node) at=$when
    let unknown = unknown + ((sample gt 0.1 * supply) and (sample lt 0.9 * supply))
  end
end

echo "code_reset = $&code_reset"
echo "code_preset = $&code_preset"
echo "band_preset = $&band_preset"
echo "run_preset = $&run_preset"
let steps_up = code_late - code_preset
let steps_down = code_early - code_late
let steps_held = code_end - code_early
echo "steps_up = $&steps_up"
echo "steps_down = $&steps_down"
echo "steps_held = $&steps_held"
echo "locked_early = $&locked_early"
echo "locked_end = $&locked_end"
echo "trim_high = $&trim_high"
echo "trim_low = $&trim_low"
echo "unknown_outputs = $&unknown"
echo run_done
.endc
.end
