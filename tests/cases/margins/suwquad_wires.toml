include = "tests/cases/margins/rows.toml"
kind = "models"
kit = "asap7"

[[corner]]
name = "ss_wires"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.15, cscale = 1.15, cwire = 0.30e-15 }

[[corner]]
name = "ff_wires"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.85, cscale = 0.85, cwire = 0.30e-15 }
