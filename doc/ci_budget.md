# CI time plan

The whole of `.ci/run` must end within 60 minutes on a 2-core machine once every block is in ("Design review of the first plan", DR-8). This page keeps the plan per step beside the measured time of the last recorded run.

## Measured run

The run below is `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at the commit that added the core's layout to the design note, made on 2026-12-24 on a machine where `nproc` gives 8. `taskset` held the run to 2 of those cores. The times are the ones that `.ci/run` prints after each step.

| step | plan, minutes | measured, seconds | what ran |
|---|---|---|---|
| install | 8 (with build and tests) | 27 | Python packages into `build/venv` from PyPI; no apt package was missing |
| build | | 4 | seven test-cell layouts, the layout of `bandgap_core`, seven schematics and the bandgap's two netlists from xschem |
| tests | | 111 | `make check-layout` and `make check-rules` on eight layouts, and 748 pytest cases |
| `primitives` sign-off | 10 | 46 | drc, lvs and pex of seven cells; `mirrors`, `pair`, `hbt`, `hbt_4x32` and `passives` at three corners and 30 mismatch samples; the two guard-ring faults |
| `bandgap` sign-off | 8 | 648 | drc, lvs and pex of `bandgap_core`; on the bandgap's schematic, `trim`, `dc`, `tc`, `psrr`, `supply_step`, `startup`, `startup_offset` and `loop` at three corners, `trim`, `dc`, `tc` and `psrr` at 30 mismatch samples, and the faults `compensation_capacitor_small` and `trim_supply_filter_removed` |
| `converter` drc, lvs, pex | 6 | not run | no converter yet |
| `linearity`, `power`, `conversion` | 24 | not run | no converter yet |
| total | 56 | 836 | |

The bandgap's sign-off took 361 s on two cores in the run that this table recorded before, when its ratio resistors were single devices. The core now holds 184 rppd units in place of its 11 resistors, and the benches solve their operating points in runs of their own before each transient, with a transient of 100 us as ngspice's last fallback; the run does not separate the shares of the two. Its drc, lvs and pex of the core took 28 s of the 648 s. The bandgap's step now exceeds its plan of 8 minutes by 2.8 minutes, which the total still holds.

## What is not known yet

The primitives took well under their share, and the bandgap's schematic benches took more than theirs. The bandgap's whole layout adds drc, lvs and pex of one more cell and moves its benches to the extracted netlist, whose wiring adds nodes to every run. The converter's transients dominate the plan. The cost per clock of `sd_core` and `sd_adc` is measured when the converter is first simulated, and this table is renewed with each step that adds a configuration.
