# Supply current of the bandgap at power-up

Made by `python blocks/bandgap/studies/supply_peak.py` on the schematic netlist build/netlist/bandgap.spice, with its runs under build/studies/bandgap_supply_peak.

## Design

The VDD and VSS rails of the bandgap's layout, the Metal1 substrate ring and the Metal2 to Metal5 straps, must carry the block's settled current and its peak at power-up. This study measures both on the start-up bench's deck at each corner of the sign-off run, at the code of that run's trim search, and sizes the rails from them. The block's current from VDD returns through VSS, less what the bias outputs carry, so the widths serve both rails.

## Supply current

Each run ramps VDD from 0 V to the corner's supply in 1 us or 100 us and runs 60 us on, as `bench_startup` does. The TRIM inputs follow the supply and the bias outputs are held at 1.0 V. The peak is the VDD source's current of largest magnitude, positive where the block draws current, and the largest draw is the largest positive current. The average runs over the whole transient, and the settled current is the operating point on a DC supply.

| corner | ramp | peak, mA | at, us | from the bias sources then, mA | largest draw, mA | at, us | average, uA | settled, uA |
|---|---|---|---|---|---|---|---|---|
| tt | 1 us | 0.0972 | 1.023 | -0.0031 | 0.0972 | 1.023 | 20.51 | 16.81 |
| tt | 100 us | -0.0895 | 0.000 | 0.0895 | 0.0187 | 50.162 | 10.05 | 16.81 |
| slow_cold | 1 us | -0.0775 | 0.000 | 0.0775 | 0.0677 | 1.012 | 17.95 | 14.42 |
| slow_cold | 100 us | -0.0775 | 0.000 | 0.0775 | 0.0209 | 62.995 | 7.96 | 14.42 |
| fast_hot | 1 us | -0.1349 | 0.000 | 0.1349 | 0.1142 | 1.556 | 24.26 | 21.23 |
| fast_hot | 100 us | -0.1349 | 0.000 | 0.1349 | 0.0214 | 99.988 | 12.48 | 21.23 |

The block draws its largest current just after the 1 us ramp and within the 100 us ramp, while the start-up acts. A negative peak at 0 us is the bench's own. While VDD is still at 0 V, the sources that hold the bias outputs at 1.0 V drive current through the bias legs XMLEG1 and XMLEG2 into VDD, as the column of the bias sources' current shows. Bias loads that only sink current would not drive it, but the rails below are sized on the larger figure all the same.

| corner | code | largest draw of the 1 us ramp at a 20 ns step, mA | at a 2 ns step, mA |
|---|---|---|---|
| tt | 14 | 0.0972 | 0.0987 |
| slow_cold | 13 | 0.0677 | 0.0705 |
| fast_hot | 15 | 0.1142 | 0.1194 |

The table above keeps the start-up bench's maximum step of 20 ns. This one reruns the 1 us ramp at 2 ns to show how much of the draw the coarser step misses.

## Hand check of the peak

At the largest draw of the tt run with the 1 us ramp, the PMOS XMYP of the start-up's inverter carries 59.8 uA, near the inverter's largest crowbar current in the table below. The sense node X sits at the inverter's threshold, both devices conduct, and their crowbar current makes most of the peak. The start-up's pull-down works against the diode XMCL and holds the pass device's gate at 2.35 V, so the pass device's saturation current with its gate at ground is no bound on the peak.

The hand figure is the inverter's largest crowbar current, with its two devices alone on the kit's tt model at 3.3 V and 27 C and the input swept over the supply, plus the settled supply current at tt. It leaves out the pull-down's current and the charging of the block's capacitances. The study fails where the hand figure and the simulated draw differ by more than 30%.

| figure | value |
|---|---|
| the inverter's largest crowbar current, alone | 61.8 uA |
| settled supply current | 16.8 uA |
| hand peak, their sum | 78.6 uA |
| simulated largest draw, tt, 1 us ramp | 97.2 uA |
| XMYP's current at that moment | 59.8 uA |
| the pass device's gate at that moment | 2.35 V |
| hand over simulated | 0.81 |

## Rail widths

The current-density limits are those of the kit's SG13G2 Process Specification, Rev. 1.2, section 2.15, Maximum Current Densities. They hold for 11 years of operation at 105 C (Attachment A, A.v). Narrow lines of Metal1 to Metal5 have a limit of their own for the whole line. A contact carries 0.3 mA and a via of Via1 to Via4 0.4 mA, so one of each already carries the peak. The kit gives no limit for short pulses, so the peak is also held to the DC limit, which is the stricter reading.

The sheet resistances are the largest of the same document's section 2.13, Resistances, Line Width Deltas, Temperature Coefficients, raised by their temperature coefficients from 300 K (Attachment A, A.af) to the hottest corner, 105 C. The minimum widths are the rules M1.a, Mn.a and TM1.a of the kit's SG13G2 Layout Rules, Rev. 0.4, sections 5.16, 5.17 and 5.22.

The rails carry the largest settled current of the corners, 21.2 uA, and the largest peak magnitude of the first table, 0.1349 mA. The IR drop is that of the whole peak along 300 um of one rail, held to 10 mV.

| metal | DC limit, mA/um | narrow lines | sheet resistance, mOhm/sq at 300 K and 105 C | width for DC, um | for the peak against the DC limit, um | for 10 mV over 300 um, um | least width, um | decided by |
|---|---|---|---|---|---|---|---|---|
| Metal1 | 1 | 0.36 mA up to 0.36 um | 135, 171 | 0.16 | 0.16 | 0.69 | 0.69 | peak IR drop |
| Metal2 | 2 | 0.6 mA up to 0.3 um | 103, 131 | 0.20 | 0.20 | 0.53 | 0.53 | peak IR drop |
| Metal3 | 2 | 0.6 mA up to 0.3 um | 103, 131 | 0.20 | 0.20 | 0.53 | 0.53 | peak IR drop |
| Metal4 | 2 | 0.6 mA up to 0.3 um | 103, 131 | 0.20 | 0.20 | 0.53 | 0.53 | peak IR drop |
| Metal5 | 2 | 0.6 mA up to 0.3 um | 103, 131 | 0.20 | 0.20 | 0.53 | 0.53 | peak IR drop |
| TopMetal1 | 15 | none | 21, 27 | 1.64 | 1.64 | 0.11 | 1.64 | minimum width |

0 failures.
