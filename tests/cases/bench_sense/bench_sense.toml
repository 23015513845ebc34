# Known faults in place of the test cells, for the sense of the mirrors, pair and HBT benches.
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

[vars]
array_fault = "one_b_missing"

[library]
cells = ["nmos_mirror_id", "pmos_mirror_cc", "nmos_pair_cc", "hbt_array_1x8", "hbt_array_4x32"]
layout = ""
schematic = "tests/cases/bench_sense/{cell}.spice"

# One of three faults, chosen with -D array_fault=NAME
[[cell]]
name = "hbt_array_4x32"
schematic = "tests/cases/bench_sense/hbt_array_4x32_$array_fault.spice"

[[bench]]
name = "mirrors"
deck = "benches/mirrors.sp"
post = "python3 benches/mirrors_post.py"

[[bench]]
name = "pair"
deck = "benches/pair.sp"

[[bench]]
name = "hbt"
deck = "benches/hbt.sp"

[[bench]]
name = "hbt_4x32"
deck = "benches/hbt_4x32.sp"
