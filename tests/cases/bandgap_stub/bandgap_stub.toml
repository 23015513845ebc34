# The bandgap's benches on an ideal stand-in with known figures; corners as in signoff/bandgap.limits.toml.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["bandgap"]
layout = ""
schematic = "tests/cases/bandgap_stub/{cell}.spice"

[[bench]]
name = "trimmed"
cell = "bandgap"
command = "python3 -m blocks.bandgap.bench trimmed"

[[bench]]
name = "supply_step"
cell = "bandgap"
command = "python3 -m blocks.bandgap.bench supply_step"

[[bench]]
name = "startup"
cell = "bandgap"
command = "python3 -m blocks.bandgap.bench startup"

[[bench]]
name = "loop"
cell = "bandgap"
command = "python3 -m blocks.bandgap.bench loop"

# The startup bench runs at the ramps that its rows name
[[spec]]
name = "startup_time"
figure = "startup.settle_us"
max = 20
at = {ramp_us = [1, 100]}
unit = "us"

[[spec]]
name = "hbt_voltage_startup"
figure = "startup.hbt_v_peak_v"
max = 1.2
at = {ramp_us = [1, 100]}
unit = "V"
