# Fixed cases of the loop bench. At a case's corner the bench runs the case as it stands: the
# ring search runs as at every corner, the case's band, code, t0 and coarse delay are the preset,
# and the bench's own steps and stop must be the case's, or the bench fails before any run.

# The step comparison at ss as the sign-off runs of 06ff64e and 37b35e9 made it, band 1 code 235
# from the ring search nearest 4.8 GHz, t0 32 and coarse delay 3. On delay 3 the sampler's split
# lies past the end of the fine trim, the transistors' zero steps to delay 2 during lock and has
# not settled at the phase step, and the model's frequency-step response misses the 20% of
# model_frequency_step (22.58%).
[[case]]
name = "ss_trim_end"
corner = "ss"
band = 1
code = 235
t0 = 32
delay = 3
phase_step_ns = 45.0
frequency_step_ns = 60.0
stop_ns = 85.0
frequency_step_pct = 0.2
