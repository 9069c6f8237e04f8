include = "tests/cases/margins/rows.toml"
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.15, cscale = 1.15, cwire = 0.15e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.85, cscale = 0.85, cwire = 0.15e-15 }

[[spec]]
name = "lock_typical"
figure = "loop.lock_ns"
max = 100
unit = "ns"
corners = ["tt"]
reason = "the first closed loop is held at the typical corner alone"
about = "loop on transistors from preset codes, typical corner (schematic)"
