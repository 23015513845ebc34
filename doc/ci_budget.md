# CI time plan

CI runs `.ci/run`: it installs the Python packages, builds every layout and netlist from source, runs the tests and the own layout checks, and runs `signoff run` on every configuration whole, rows and faults included. The whole of it must end within 60 minutes on a 2-core machine ("Design review of the first plan", DR-8), so it holds about 110 minutes of processor time. The plan is kept in processor minutes, because signoff packs the runs of a configuration onto the cores that it has, and the bandgap's whole sign-off, its faults included, has 40 of them (DR-18).

## Measured run

The run below is `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at cfe60d3 beside the shared folder, made on 2026-12-25 on a machine where `nproc` gives 8. `taskset` held the run to 2 of those cores. The wall times are the ones that `.ci/run` prints after each step. The whole run took 1345 s of wall time and 2393 s of processor time (user and system, from `/usr/bin/time`), which is 39.9 processor minutes.

| step | plan, processor minutes | measured, wall seconds | what ran |
|---|---|---|---|
| install | 6 (with build and tests) | 32 | Python packages into `build/venv` from PyPI; no apt package was missing |
| build | | 18 | seven test-cell layouts, the layouts of `bandgap_core` and `bandgap`, seven schematics, the bandgap's two netlists and the converter's seven from xschem |
| tests | | 208 | `make check-layout` and `make check-rules` on nine layouts, and the pytest cases |
| `bandgap` sign-off | 40 | 816 | lock, drc, lvs and pex of `bandgap_core` and `bandgap`, every row at three corners and 30 mismatch samples, and both faults; SIGNOFF OPEN |
| `converter` sign-off | 54 | 230 | the analog cells' rows on the schematic at three corners and 30 mismatch samples; SIGNOFF OPEN |
| `primitives` sign-off | 2 | 41 | drc, lvs and pex of seven cells, their benches at three corners and 30 mismatch samples, the two guard-ring faults; SIGNOFF PASS |
| total | 102 | 1345 | |

The bandgap's bench runs summed to 1622 s in this run; the section below gives them from the earlier run at 64c9b3c.

## The bandgap's benches

`python -m porcell.run_times build/signoff/bandgap` in the same run's clone gave each bench run's time, from the moment signoff wrote its command line to the moment the command's output was written. The bench runs sum to 1881 s, 31.4 minutes; drc, lvs and pex took 53 s more, and the faults check 83 s of wall time, its six runs included. Those spans stand for processor time: the bandgap's step could use at most 2 x 952 = 1904 processor seconds, and the whole run's 2236, less at most 361 for the other steps (their wall times, the primitives' on both cores), leave at least 1875 to it.

| bench | runs | processor time a run at tt | all runs | plan |
|---|---|---|---|---|
| `trimmed` | 3 corners and 30 samples | 29 s | 612 s | 15 minutes |
| `startup` | 3 corners and 2 ramps | 38 s (1 us), 56 s (100 us) | 243 s | 18 minutes with the next |
| `startup_offset` | 3 corners, 2 ramps and 2 offsets | 25 and 33 s (1 us), 54 and 88 s (100 us) | 521 s | |
| `supply_step` | 3 corners | 97 s | 276 s | 7 minutes with the next three |
| `loop` | 3 corners | 14 s | 48 s | |
| fault `compensation_capacitor_small`, `loop` | 3 corners | 13 s | 76 s | |
| fault `trim_supply_filter_bypassed`, `trimmed` | 3 corners | 45 s | 106 s | |
| total | 63 | | 1881 s | 40 minutes |

A mismatch sample of `trimmed` took 17 s on average and the corners 21 to 49 s; a corner also sweeps the centre code for the stretch row. Every bench stays under five minutes a run. The bench runs sum to 31.4 processor minutes against the 372 of a whole sign-off run of main at e0c585c on 8 cores, summed from its run folders in a review of that commit, which spent 309 of them in start-ups with an offset.

Three changes gave most of the saving. The four benches that the mismatch rows read became one session a sample with one trim search. The offset went onto the input device's threshold, where a source in series with its gates had made each time point cost about 25 Newton iterations instead of 4 (the bandgap's design note, "Start-up with an offset"). The transients end 25 us after the ramp in place of 60 us, and the supply step holds each level for 10 us in place of 30 us. The trim search also evaluates about seven codes in place of 32, and the temperature sweeps take steps of 5 C in place of 1 C.

A start-up with +6 mV and the 100 us ramp cost 1.57 times the same start-up without the offset at tt and 1.46 times at slow_cold; the other ten ran at 0.63 to 1.33 times. With +6 mV the trim picks code 0. `python blocks/bandgap/studies/offset_cost.py` shows, in its report "Cost of an amplifier offset on the bandgap's extraction", that the 100 us ramp at tt costs 20568 Newton iterations at code 0 with no offset against 11259 at code 14, and that the offset on the threshold adds 8 to 10% at either code. The excess is the code's, which the trim with the offset chooses, and not the way the offset is inserted; it stands as a miss of the plan's 1.5 times.

## The converter's cells

`signoff run signoff/converter.toml` runs the cells' four benches on the schematic, since the converter has no layout yet. In the CI run above, `python -m porcell.run_times build/signoff/converter` in the clone gave these times. The converter's step took 230 s of wall time on 2 cores.

| bench | runs | processor time a run at tt | all runs |
|---|---|---|---|
| `converters` | 3 corners and 30 samples | 4 s | 135 s |
| `step` | 3 corners | 48 s | 137 s |
| `comparator` | 3 corners | 4 s | 12 s |
| `clocks` | 3 corners | 50 s | 151 s |
| total | 42 | | 435 s, 7.3 minutes |

## Cost per clock

The `clocks` bench runs 66 clocks of `sd_analog`, the six analog cells wired as the modulator will wire them: 144 sg13_hv devices, 71 rppd and 46 cap_cmim, with a flip-flop of XSPICE digital models, one thread, steps of at most 0.5 ns. ngspice's analysis time gave 0.74 s a clock at tt in the CI run above, 0.73 s at the other corners, and 0.84 and 1.08 s in two runs of the same netlist on 8 cores while other runs shared the machine. That is 2.8 to 4.1 ms a device a clock, below the 6.6 ms from which the plan's table was made ("porcell architecture", section Sign-off and CI).

The plan's table counts about a second a clock for `sd_core`, the bandgap and the modulator together. The modulator's analog cells alone already cost that, and `sd_core` adds the bandgap and the flip-flop. On the bandgap's extraction a start-up transient costs about 24 ms a time point, so at the 100 or more time points of a clock with steps of at most 0.5 ns the bandgap alone would add about 2.4 s a clock. `sd_core` after extraction would then cost about 3 to 4 s a clock, three to four times the plan's figure. The 512 clocks of `conversion` would take 26 to 34 minutes in one run, the `linearity` transients about four times their 20 processor minutes, and the converter's lines together would pass the 110 processor minutes of the whole CI by themselves. These are estimates from the figures above, not runs of `sd_core`.

The plan is therefore to be reviewed again before the converter's long benches are added, as it asks, and no row or sample count is cut to make room. One route fits the measured costs. The benches that need the bandgap only as a static source can run the modulator on the trimmed bandgap's DC VREF and IBIAS, applied by the bench, and the bandgap's own sign-off already holds their dynamics; the `conversion` row, which names `sd_core`, stays on the transistor-level bandgap and becomes the one long run of CI, with the time steps that its count needs measured first.
