# Known faults in place of the passive arrays, for the sense and scale of the passives bench.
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

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 105

[library]
cells = ["rppd_array", "cmim_array"]
layout = ""
schematic = "tests/cases/passives_sense/{cell}.spice"

[[bench]]
name = "passives"
deck = "benches/passives.sp"
post = "python3 benches/passives_post.py"
