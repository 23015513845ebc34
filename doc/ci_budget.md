# CI time plan

The whole of `.ci/run` must end within 60 minutes on a 2-core machine once every block is in ("Design review of the first plan", DR-8). This page keeps the plan per step beside the measured time of the last recorded run.

## Measured run

The run below is `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at the commit that limited CI to the bandgap's layouts, made on 2026-12-24 on a machine where `nproc` gives 8. `taskset` held the run to 2 of those cores. The times are the ones that `.ci/run` prints after each step.

| step | plan, minutes | measured, seconds | what ran |
|---|---|---|---|
| install | 8 (with build and tests) | 30 | Python packages into `build/venv` from PyPI; no apt package was missing |
| build | | 16 | seven test-cell layouts, the layouts of `bandgap_core` and `bandgap`, seven schematics and the bandgap's two netlists from xschem |
| tests | | 131 | `make check-layout` and `make check-rules` on nine layouts, and 828 pytest cases |
| `primitives` sign-off | 10 | 37 | drc, lvs and pex of seven cells; `mirrors`, `pair`, `hbt`, `hbt_4x32` and `passives` at three corners and 30 mismatch samples; the two guard-ring faults |
| `bandgap` sign-off, `--only lock,drc,lvs,pex` | 8 | 19 | the lock, and drc, lvs and pex of `bandgap_core` and `bandgap` |
| `converter` drc, lvs, pex | 6 | not run | no converter yet |
| `linearity`, `power`, `conversion` | 24 | not run | no converter yet |
| total | 56 | 233 | |

## The bandgap's rows

CI no longer runs the bandgap's rows or its faults. Since the block is laid out, signoff runs the rows on its extraction, and the faults check first runs every row without a fault when the same run has not, one run at a time. A CI run that asked for the faults alone had spent more than 12 minutes on that clean run when it was stopped. The whole sign-off run, `signoff run signoff/bandgap.toml` on all 8 cores on 2026-12-24, took 64 minutes, or 317 minutes of processor time, which 2 cores would need more than two and a half hours for. Its parts, from the times of the run folders:

| part | runs | minutes each |
|---|---|---|
| drc, lvs and pex of both cells | | 0.4 in all |
| `trim`, `dc`, `tc`, `psrr` and `loop` at three corners | 15 | 0.2 to 0.8 |
| `trim`, `dc`, `tc` and `psrr` at 30 mismatch samples | 120 | 0.1 to 1.1, 0.5 on average |
| `supply_step` at three corners | 3 | 4.2 to 4.4 |
| `startup` at three corners and two ramps | 6 | 0.7 to 2.6 |
| `startup_offset` at three corners, two ramps and two offsets | 12 | 22 to 30, one stopped at 30 |
| the two faults | 2 | 0.9 in all |

The start-up with an offset takes three quarters of the processor time. `make signoff` runs the bandgap whole, and the design note's figures after extraction come from that run. The generation of the block from source, `python blocks/bandgap/top_layout.py` with its core, took 11 s on this machine.

## What is not known yet

The converter's transients dominate the plan. The cost per clock of `sd_core` and `sd_adc` is measured when the converter is first simulated, and this table is renewed with each step that adds a configuration. The bandgap's rows return to CI when their runs fit its time, which the start-up runs with an offset decide.
