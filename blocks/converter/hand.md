# Converter hand figures

This table was made by `python -m blocks.converter.hand` at tt (27 C, VDD 3.3 V), with the decks in `build/hand_converter/` and the netlist `build/netlist/sd_analog.spice`, on the sizes of `sizing/sizes.toml` with the study's `sizing/parameters.toml` over them. The hand values use the rppd and cap_cmim cards of the kit at typical corners. The ratio is the hand value over the simulated one.

## Results

| figure | hand | simulated | ratio | deck |
|---|---|---|---|---|
| I_IN at code 512 (VIN 0.6 V) | 2.500 uA | 2.500 uA | 1.000 | `converter/converter.sp`, .op |
| reference step charge | 1.000 pC | 0.9988 pC | 1.001 | step bench, `charge_512_pc` |
| integrator output step Q / C_f | 0.4995 V | 0.4989 V | 1.001 | step bench, `step_512.txt` |
| latch tau, C / (gm_n + gm_p) | 0.0702 ns | 0.2667 ns | 0.263 | `latch/latch.sp` .op, comparator bench |
| latch tau, C / gm_p | 0.2115 ns | 0.2667 ns | 0.793 | `latch/latch.sp` .op, comparator bench |
| summing node peak, output stage | 209.2 mV | 182.2 mV | 1.148 | `integrator/integrator.sp` .op, step bench `excursion_mv` |
| summing node tracking, gm1 / Cc | 24.1 mV | 29.8 mV | 0.809 | `integrator/integrator.sp` .op, step bench `step_512.txt` |
| first stage slew rate over the ramp I_SW / C_f | 3.98 | | | `integrator/integrator.sp` .op |

## Notes

The resistor is 24 rppd units of 10000 ohm each at typical, 240 kOhm in all, so I_SW is 20.0 uA. C_f is 2.002 pF.

The textbook latch constant with both halves of each inverter is four times too fast. At the metastable point the nmos sources sit on the drains of the input devices, which run saturated as current sources, so the nmos add almost nothing to the regeneration. The pmos alone come within 0.79 of the bench.

The summing node's peak is set by the output stage. At the reference's 1 ns edge C_f and the Miller capacitor pass the step to OUT and to the gate of the output device, and both nodes fall until that device carries I_SW. The unity-gain frequency gm1 / Cc sets only the smaller offset held while the output ramps, and the first stage slews at four times that ramp, so slewing does not set the peak. With an earlier sizing, whose first stage slewed at 1.4 times the ramp, the tracking offset read 91 mV against 51 mV from gm1 / Cc.
