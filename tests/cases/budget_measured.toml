# known answer for the budget tests, not design figures

[[contribution]]
line = "supply.comparator_delay"
corner = "tt"
value = 0.12
run = "case"

[[contribution]]
line = "supply.comparator_delay"
corner = "ss_cold"
value = -0.15
run = "case"

[[contribution]]
line = "supply.sensor_code"
corner = "tt"
value = 0.30
run = "case"

[[contribution]]
line = "supply.sensor_code"
corner = "ff_hot"
value = 0.21
run = "case"

[[contribution]]
line = "supply.mirror_switches"
corner = "tt"
value = 0.02
run = "case"

[[contribution]]
line = "supply.mirror_switches"
corner = "ff_hot"
value = 0.04
run = "case"

[[contribution]]
line = "supply.row"
corner = "tt"
value = 0.274
run = "case"

[[contribution]]
line = "supply.row"
corner = "ss_cold"
value = 0.168
run = "case"

[[contribution]]
line = "trim.half_coarse_step"
corner = "ss_cold"
value = 0.273
run = "case"

[[contribution]]
line = "trim.half_coarse_step"
corner = "ff_hot"
value = 0.40
run = "case"

[[contribution]]
line = "trim.row"
corner = "tt"
value = -0.067
run = "case"

[[contribution]]
line = "trim.row"
corner = "ff_hot"
value = -0.177
run = "case"

[[contribution]]
line = "temperature.ibias"
corner = "tt"
value = 0.751
run = "case"

[[contribution]]
line = "temperature.ibias"
corner = "ss_cold"
value = 0.829
run = "case"

[[contribution]]
line = "temperature.ibias"
corner = "ff_hot"
value = 0.761
run = "case"

[[contribution]]
line = "temperature.row"
corner = "tt"
value = 0.697
run = "case"
