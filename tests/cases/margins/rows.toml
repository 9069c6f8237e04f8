[[spec]]
name = "coverage_high"
figure = "ring.f_high_ghz"
min = 4.8
unit = "GHz"
about = "highest frequency reached, fastest band at code 511 (schematic)"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_min_pct"
min = 30
unit = "%"
about = "least overlap of adjacent bands, as a share of the lower band's span (schematic)"

[[spec]]
name = "lock_range"
figure = "blocks.lock_range_mhz"
min = 40
unit = "MHz"
about = "full lock range at 3.2 and 4.8 GHz, the lesser (schematic)"

[[spec]]
name = "lock"
figure = "loop.lock_ns"
max = 100
unit = "ns"
about = "loop on transistors from preset codes, time to stay within 5 degrees (schematic)"

[[spec]]
name = "standby_exit"
figure = "loop.exit_cycles"
max = 64
unit = "cycles"
about = "forwarded cycles from standby exit until the output phase settles (schematic)"

[[spec]]
name = "standby_exit_fast"
figure = "loop.exit_cycles"
max = 32
unit = "cycles"
stretch = true
about = "relock within 32 forwarded cycles (schematic)"

[[spec]]
name = "model_phase_step"
figure = "loop.phase_step_error_pct"
max = 20
unit = "%"
about = "model against transistors, response to an injection phase step"

[[spec]]
name = "quadrature"
figure = "trim.quad_error_deg"
max = 3
unit = "deg"
about = "quadrature error after trim, worst over mismatch seeds (schematic)"

[[spec]]
name = "code_hold"
figure = "blocks.code_changes"
max = 0
unit = "changes"
about = "tuning code changes in the 10 us after lock (model)"
