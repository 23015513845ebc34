# porcell

porcell is a Python library of matched layout primitives for the IHP SG13G2 process, and the analog blocks built from them. The primitives are interdigitated and common-centroid sg13_hv mirrors and pairs with dummies, guard rings, npn13G2 arrays with a ring of dummy units, and rppd and cap_cmim arrays. The npn13G2 bandgap reference is drawn as a schematic, sized and laid out whole, its core (the HBT array, the ratio resistors and the trim) as a cell of its own. The 3.3 V charge-balancing converter comes after it. Every layout is generated from Python with klayout.db, every schematic is written apart from its layout, and every cell is signed off after extraction.

## Set-up

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, KLayout, xschem, Magic and Netgen on the path, and `signoff`, the sign-off command that judges the project. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, two commands do everything. The first installs the Python packages into `build/venv`, builds every layout and schematic from source, and runs `signoff run` on every configuration in `signoff/`. The second runs the tests and the own layout checks.

    make signoff
    make test

`bash .ci/run` does both, as CI does: it runs `signoff run` on every configuration whole, its rows and faults included, and prints `signoff/pending` last.

## Layout

| folder | contents |
|---|---|
| `porcell/` | the library, what more than one block uses: `tech`, `kit`, `devices`, `patterns`, `primitives`, `passives`, `routing`, `checks`, `trim`, `sizing`, `xschem`, `run_times` |
| `blocks/NAME/` | one folder a block: its circuit table, xschem schematics and symbols and the script that writes them, layout generator, benches, hand calculation, sizing study (`sizing/`) and studies outside CI (`studies/`) |
| `layout/` | one generator a test cell, writing `build/gds/CELL.gds` |
| `cells/primitives/` | schematics of the test cells and the script that writes them |
| `benches/` | ngspice decks of the test cells and their post-processing |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design notes, the design review table and the CI time plan |
| `tests/` | pytest; `tests/cases/` holds inputs we write |

## Test cells

| cell | contents |
|---|---|
| `nmos_mirror_id` | sg13_hv nmos 1:4 mirror, interdigitated, a dummy finger at each end, p+ guard ring |
| `pmos_mirror_cc` | sg13_hv pmos 1:1:2 mirror, common centroid in two rows, dummies, n+ ring in its NWell |
| `nmos_pair_cc` | sg13_hv nmos pair, ABBA/BAAB with dummies, p+ guard ring |
| `hbt_array_1x8` | npn13G2 3 x 3 core, unit A in the centre and eight units B around it, a ring of 16 dummy units, p+ ring |
| `hbt_array_4x32` | npn13G2 6 x 6 core, four units A on the centroid and 32 units B, a ring of 28 dummy units, p+ ring, the array of the bandgap |
| `rppd_array` | rppd units in groups of ratio 1:4:4, interleaved in one row, a dummy unit at each end, p+ ring |
| `cmim_array` | cap_cmim units in groups of ratio 1:2:4, common centroid in a 3 x 3 core, a ring of dummy units |

Each generator marks its device groups on layer 235/0, which the kit ignores, so that `make check-layout` reads the groups from the GDS, each array of a block on its own, and counts the units of `bandgap_core` and of `bandgap` against their schematics. `make check-rules` runs the project's own scripts for the kit's rules LU.b and wide-metal spacing on every built layout. The wide-metal script also flags two wide lines that stand too close together, which the kit's deck misses.

## Bandgap

The bandgap is a Kuijk core on `hbt_array_4x32` with a five-bit PTAT trim, a PMOS-input two-stage amplifier and an rppd divider to VREF, near 1.20 V. Its files are in `blocks/bandgap/`. `make_sch.py` writes `bandgap.sch`, `bandgap_core.sch` and the symbol `bandgap_core.sym` from `circuit.py`, `sizing/sizes.toml` and the study's `sizing/parameters.toml`, and `make netlists` turns them into `build/netlist/bandgap.spice` and `build/netlist/bandgap_core.spice` with the kit's xschemrc. Every ratio resistor is a string of 12.5 um rppd units, so that `layout.py` can draw `bandgap_core` as the 4:32 HBT array, one array of the resistor units and five switch rows, wired with `porcell.routing`. Every other device is drawn in units too, and `top_layout.py` places the core beside the amplifier's matched arrays, the rows of unmatched devices, the capacitor array and the bias resistors, and wires them through one bay of trunks; `make layouts` writes `build/gds/bandgap_core.gds` and `build/gds/bandgap.gds`, and `make floorplans` draws the design note's floorplan from the latter with `floorplan.py`. `signoff/bandgap.toml` signs off both layouts (DRC, LVS and extraction) and runs the benches `trimmed`, `supply_step`, `startup`, `startup_offset` and `loop` (`python3 -m blocks.bandgap.bench NAME`) on the block's extracted netlist at the three corners of the specification, each after a trim search at 27 C. Every row with mismatch samples reads `trimmed` alone, so that a sample costs one run. `python blocks/bandgap/studies/plots.py` draws the design note's picture of supply rejection, supply step and power-up from the last sign-off run; it needs matplotlib, which `pip install -e ".[plot]"` brings. The design, its hand calculations and its figures are in `doc/bandgap.md`.

## Converter

The converter's analog cells are in `blocks/converter/`: the two voltage-to-current converters with their regulated-cascode mirrors, the steering pair, the integrator, the comparator and the bias with V_CM. `make_sch.py` writes a schematic and a symbol of each cell, and of `sd_analog`, which wires them as the modulator will, from `circuit.py`, `sizing/sizes.toml` and the study's `sizing/parameters.toml`; `make netlists` turns them into `build/netlist/CELL.spice`. There is no layout yet. `signoff/converter.toml` runs the benches `converters`, `step`, `comparator` and `clocks` (`python3 -m blocks.converter.bench NAME`) on the schematic at the three corners, and `converters` over 30 mismatch samples. `python -m blocks.converter.hand` compares a hand calculation of each kind of figure with simulation at tt. The design and its figures are in `doc/converter.md`.

## Sizing

`porcell.sizing` runs Optuna or SciPy over spicelib batches of ngspice, one thread a run and one folder a worker, with a fixed seed and a fixed number of trials. A study writes its parameter file and report beside its definition. Sizing is a design step and does not run in CI.

    python -m porcell.sizing blocks/bandgap/sizing/study.py --trials 60 --workers 6 --seed 1 --engine optuna --out blocks/bandgap/sizing
    python -m porcell.sizing blocks/converter/sizing/study.py --trials 36 --workers 6 --seed 1 --engine optuna --out blocks/converter/sizing
