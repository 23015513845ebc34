# Resistor units of the bandgap

Made by `python blocks/bandgap/sizing/units.py --workers 6` on the trim, dc and tc benches of the sign-off run,
with the sized lengths of sizes.toml and parameters.toml against each candidate's counts.

## Hand metric

| R1, R2, RTOP, RBOT | R2/R1 against the sized ratio | G against the sized G | PTAT weight, codes |
|---|---|---|---|
| 8, 26, 14, 94 | -12.65% | +1.03e-04 | +1.79 |
| 8, 24, 14, 94 | -19.37% | +1.03e-04 | -2.31 |
| 8, 22, 16, 108 | -26.09% | -5.83e-04 | +0.68 |
| 8, 28, 12, 80 | -5.93% | +1.03e-03 | -1.18 |
| 8, 32, 12, 80 | +7.51% | +1.03e-03 | +7.03 |

## Simulation

| R1, R2, RTOP, RBOT | corner | code | margin | VREF at code 16, V | VREF, V | box TC, ppm/K | box TC without the trim's step, ppm/K | untrimmed box TC, ppm/K | supply, uA |
|---|---|---|---|---|---|---|---|---|---|
| sized lengths | tt | 16 | 15 | 1.1992 | 1.1992 | 4.83 | 5.55 | 4.83 | 17.53 |
| sized lengths | slow_cold | 15 | 15 | 1.2056 | 1.2007 | 6.61 | 4.94 | 18.34 | 15.09 |
| sized lengths | fast_hot | 17 | 14 | 1.1953 | 1.1984 | 5.54 | 5.31 | 12.55 | 21.98 |
| 8, 26, 14, 94 | tt | 14 | 14 | 1.2073 | 1.1989 | 6.25 | 4.86 | 23.03 | 16.60 |
| 8, 26, 14, 94 | slow_cold | 13 | 13 | 1.2137 | 1.2007 | 6.97 | failed | 41.46 | 14.24 |
| 8, 26, 14, 94 | fast_hot | 15 | 15 | 1.2033 | 1.1980 | 6.65 | 4.99 | 12.15 | 21.03 |
| 8, 24, 14, 94 | tt | 18 | 13 | 1.1914 | 1.1991 | 5.44 | 5.16 | 23.54 | 16.60 |
| 8, 24, 14, 94 | slow_cold | failed | | | | | | | |
| 8, 24, 14, 94 | fast_hot | 19 | 12 | 1.1875 | 1.1983 | 5.86 | 5.10 | 35.04 | 21.03 |
| 8, 22, 16, 108 | tt | 15 | 15 | 1.2025 | 1.1979 | 6.94 | 6.30 | 12.01 | 15.84 |
| 8, 22, 16, 108 | slow_cold | 14 | 14 | 1.2089 | 1.1999 | 6.98 | 6.10 | 30.09 | 13.54 |
| 8, 22, 16, 108 | fast_hot | 16 | 15 | 1.1986 | 1.1982 | 4.73 | 6.82 | 4.73 | 20.20 |
| 8, 28, 12, 80 | tt | 17 | 14 | 1.1964 | 1.2002 | 5.52 | 5.81 | 12.66 | 17.63 |
| 8, 28, 12, 80 | slow_cold | failed | | | | | | | |
| 8, 28, 12, 80 | fast_hot | 18 | 13 | 1.1925 | 1.1996 | 5.30 | 5.67 | 23.42 | 22.15 |
| 8, 32, 12, 80 | tt | 9 | 9 | 1.2281 | 1.2002 | 5.45 | 5.76 | 79.42 | 17.63 |
| 8, 32, 12, 80 | slow_cold | failed | | | | | | | |
| 8, 32, 12, 80 | fast_hot | 10 | 10 | 1.2242 | 1.1997 | 5.27 | 5.64 | 68.48 | 22.15 |

4 of 18 runs failed. In each, ngspice ended an operating point on a false
point, which the run caught where it must find the trim search's VREF again.
- 8, 26, 14, 94 at slow_cold, box TC without the trim's step: mixed box TC: a sweep gives 1.174452 V at 27 C where the trim search gave 1.197606 V
- 8, 24, 14, 94 at slow_cold: VREF at the chosen code and 27 C is 1.400718 V here but was 1.202317 V in the trim search; the runs do not simulate the same circuit
- 8, 28, 12, 80 at slow_cold: VREF at the chosen code and 27 C is 0.767147 V here but was 1.198178 V in the trim search; the runs do not simulate the same circuit
- 8, 32, 12, 80 at slow_cold: VREF at the chosen code and 27 C is 2.951179 V here but was 1.198439 V in the trim search; the runs do not simulate the same circuit
