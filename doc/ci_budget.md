# CI time plan

The whole of `.ci/run` must end within 60 minutes on a 2-core machine once every block is in ("Design review of the first plan", DR-8). This page keeps the plan per step beside the measured time of the last recorded run.

## Measured run

The run below is `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at the commit that added the bandgap's supply check study, made on 2026-12-24 on a machine where `nproc` gives 8. `taskset` held the run to 2 of those cores. The times are the ones that `.ci/run` prints after each step.

| step | plan, minutes | measured, seconds | what ran |
|---|---|---|---|
| install | 8 (with build and tests) | 31 | Python packages into `build/venv` from PyPI; no apt package was missing |
| build | | 3 | seven layouts, seven schematics and the bandgap's netlist from xschem |
| tests | | 79 | `make check-layout` and `make check-rules` on seven layouts, and 525 pytest cases |
| `primitives` sign-off | 10 | 36 | drc, lvs and pex of seven cells; `mirrors`, `pair`, `hbt`, `hbt_4x32` and `passives` at three corners and 30 mismatch samples; the two guard-ring faults |
| `bandgap` sign-off | 8 | 361 | the bandgap's schematic only: `trim`, `dc`, `tc`, `psrr`, `supply_step`, `startup`, `startup_offset` and `loop` at three corners, `trim`, `dc`, `tc` and `psrr` at 30 mismatch samples, and the faults `compensation_capacitor_small` and `trim_supply_filter_removed` |
| `converter` drc, lvs, pex | 6 | not run | no converter yet |
| `linearity`, `power`, `conversion` | 24 | not run | no converter yet |
| total | 56 | 510 | |

The bandgap's sign-off took 133 s in the run before the repair of its supply rejection. This step now also runs the `supply_step` transients, the `psrr` bench over 30 samples and a second fault, on a circuit with more devices; the run does not separate their shares of the difference.

## What is not known yet

The primitives and the bandgap's schematic took well under their shares. The bandgap's layout will add drc, lvs and pex of one cell and move its benches to the extracted netlist. The converter's transients dominate the plan. The cost per clock of `sd_core` and `sd_adc` is measured when the converter is first simulated, and this table is renewed with each step that adds a configuration.
