# Known faults in place of the test cells, for the sense of the mirrors and pair benches.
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
cells = ["nmos_mirror_id", "pmos_mirror_cc", "nmos_pair_cc", "hbt_array_1x8"]
layout = ""
schematic = "tests/cases/bench_sense/{cell}.spice"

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
