# Bandgap reference

The bandgap gives the converter its 1.2 V reference and its bias currents from a 3.3 V supply. It is a Kuijk core on the 4:32 npn13G2 array, with a PTAT trim of five bits, a PMOS-input two-stage amplifier, a PMOS pass device and an rppd divider from VREF to the core. This note covers the schematic in `cells/bandgap/bandgap.sch`. The layout comes in the next step, so every figure below was measured on the schematic.

## Circuit

Four A units and 32 B units of npn13G2, each diode-connected with its emitter on VSS, form the two branches. The A branch hangs from the common node VS through R2A. The B branch hangs from VS through R2B and R1 in series. The amplifier's input pair sits on the tops of the two R2, NA and NB, and holds them equal. Equal voltage across equal R2 gives equal branch currents, so R1 carries the delta VBE of a 1:8 density ratio and sets a PTAT current of about 2 uA in each branch.

The common resistor of the trim lies between the core node VC and VS. It is a fixed part RC0 and five binary segments of 1, 2, 4, 8 and 16 LSB lengths, each shorted by an sg13_hv nmos switch while its bit is low. Both branch currents flow through it, so each code adds a PTAT step to VC. The segments are 4 um wide, so that no short segment sees a high field while the core starts.

The divider RTOP and RBOT runs from VREF to VC and from VC to VSS. RTOP carries the divider current and the core current, so

    VREF = (1 + RTOP/RBOT) VC + RTOP (IA + IB)

The first term is the divider's gain G near 1.15 applied to VC. The second term adds more PTAT voltage, 0.156 V at 27 C. The point of zero temperature coefficient therefore lies at VREF itself, near 1.20 V. The node VC sits at about 0.907 V, below the zero-TC voltage of the core, and VREF/G, the core voltage that an ideal divider would need, is 1.043 V. Every resistor of the core, the trim and the divider is rppd from one array.

The amplifier's first stage is a PMOS pair with an nmos mirror load. The second stage is an nmos common source with a PMOS current-source load, compensated by a cap_cmim Miller capacitor in series with an rppd resistor RZ. A second cap_cmim holds the pass device's gate to VDD during fast supply ramps. The amplifier's bias comes from a long grounded-gate PMOS into an nmos diode, so it does not depend on the core.

The start-up senses a copy of the pass current at one eighth, against a threshold current from the same bias. While the copy is below the threshold, an inverter turns on a weak nmos that pulls the pass device's gate down. Once started it draws no current. Two more copies at one eighth of the pass current are the bias outputs.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VREF | output | reference, about 1.20 V after the trim, no load |
| TRIM0 to TRIM4 | input | trim code with TRIM4 the most significant bit, centre at code 16 |
| IBIAS1, IBIAS2 | output | bias currents, 1.03 uA each into 1.0 V at tt, 27 C and code 16 (`dc` bench) |

## Sizes

The sizes are in `sizing/bandgap/sizes.toml`, and `sizing/bandgap/parameters.toml` overrides the two that the sizing study varies. Lengths and widths are in um.

| device | size |
|---|---|
| R1 | rppd, 1 wide, 105.38 long |
| R2A, R2B | rppd, 1 wide, 392.82 long (study) |
| RC0 | rppd, 4 wide, 8 long |
| trim LSB | rppd, 4 wide, 12.5 long, segments of 1 to 16 LSB |
| RTOP | rppd, 1 wide, 149.73 long (study) |
| RBOT | rppd, 1 wide, 1007.69 long |
| trim switches | sg13_hv nmos, 40 / 0.45 |
| input pair | sg13_hv pmos, 40 / 8 each |
| first-stage load | sg13_hv nmos, 20 / 20 each |
| tail | two sg13_hv pmos, 4 / 4 each |
| second stage | sg13_hv nmos 8 / 2, PMOS load 16 / 4 |
| Miller capacitor | cap_cmim, 30 square, about 1.35 pF |
| RZ | rppd, 1 wide, 400 long |
| gate capacitor | cap_cmim, 12 square, about 0.22 pF |
| pass device | sg13_hv pmos, 10 / 1 |
| sense and bias legs | sg13_hv pmos, 1.25 / 1 |
| start-up threshold | sg13_hv nmos, 1.5 / 4 |
| start-up pull-down | sg13_hv nmos, 0.5 / 8 |

## Hand calculations

`porcell.bandgap_hand` computes the core from the kit's cards: the npn13G2 VBIC card with its corner factors, including the reverse Early term, and the rppd card with its sheet resistance, width offset, head resistance and temperature coefficients. It leaves out the on-resistance of the trim switches. The table below is the output of `python studies/bandgap_hand_check.py`, at tt and 27 C at code 16. `tests/test_bandgap_hand.py` holds the same comparisons to their tolerances.

| figure | hand | simulation |
|---|---|---|
| VBE of the A group | 647.4 mV | 647.3 mV |
| delta VBE | 55.04 mV | 55.05 mV |
| branch current, delta VBE / R1 | 2.03 uA | |
| core node VC | 0.9069 V | 0.9076 V |
| VREF at code 16 | 1.198 V | 1.199 V |
| R2/R1 | 3.721 | |
| divider gain G | 1.149 | |
| trim step at code 16 | 3.69 mV | 3.90 mV |
| VREF per mV of V(NA) - V(NB) | -11.79 | -11.81 |
| VREF shift, res wcs with hbt wcs | +6.32 mV | +6.24 mV |
| VREF shift, res bcs with hbt bcs | -3.90 mV | -3.81 mV |
| VREF shift, res wcs with hbt bcs | -9.93 mV | -10.00 mV |
| VREF shift, res bcs with hbt wcs | +12.37 mV | +12.46 mV |

The hand figures of VC and VREF take the offset V(NA) - V(NB) that the simulation shows, +0.015 mV. The trim step comes out 6% higher in simulation, because the on-resistance of each switch, about 55 ohm, adds to the segment that it shorts. The same resistance grows with temperature, which the hand model does not hold: at code 16 it gives a box TC of 10.3 ppm/K against 6.4 ppm/K simulated at tt. The hand VREF lies 0.7 mV below the simulated one at 0 C and 1.5 mV below it at 105 C, less than one trim step.

### Trim range

The HBT and rppd corners move VBE by a PTAT slope, and so does the trim ("Design review of the first plan", DR-2). At 27 C the corners move VREF at code 16 by -10.0 to +12.5 mV, the largest at the crossing of res bcs with hbt wcs. Mismatch adds sigma(VREF) of 15.6 mV by hand, mostly from the A group:

| part | sigma(VREF) at code 16 |
|---|---|
| A group, 10% of IS per unit over 4 units | 13.2 mV |
| B group, over 32 units | 4.1 mV |
| amplifier, offset sigma 0.61 mV | 7.2 mV |
| total | 15.6 mV |

The amplifier's offset sigma takes the threshold terms of the kit's sg13_hv mismatch card, 4.5 mV um for the pmos pair and 7 mV um for the nmos load, with the load's gm taken equal to the pair's, which is its upper bound. The card's current-factor terms are left out.

One side of the range must hold the worst crossing and three sigma of mismatch, about 12.5 + 45 = 58 mV, over 15 codes, so about 3.9 mV a code. A first design with an LSB of 9.2 um had a step of 2.91 mV. Its 300-sample run left sample 108 at margin 0, and its sigma(VREF) at code 16 came out 14.98 mV. The LSB is now 12.5 um, with R2 resized by the study so that code 16 stays near the target. The 300-sample run of the present design (`signoff sim signoff/bandgap.toml trim --schematic --samples 300`) gave codes 5 to 27, a least margin of 4 codes at sample 108, and sigma(VREF) at code 16 of 15.04 mV, 3.4% below the hand figure.

### Temperature coefficient after the trim

The trim corrects only PTAT errors. An amplifier offset adds a constant share to VREF, and a 27 C trim takes that share out with a PTAT step, which leaves a slope of minus the share over 300 K. By hand that is 32.8 ppm/K per mV of V(NA) - V(NB), and `tests/test_bandgap_hand.py` compares it with the simulated slope at +1 and -1 mV within 25%. With an offset sigma of 0.61 mV the slope has a sigma of 20 ppm/K, so the box TC of a sample is about the magnitude of such a slope plus the bow of 4.9 ppm/K. A normal slope of sigma 20 ppm/K has a mean magnitude of 16 ppm/K and a sigma of 12 ppm/K. The 30 samples of the sign-off run gave a box TC of 5.9 to 50.0 ppm/K, mean 17.7 and sigma 11.0 ppm/K, so the stretch row `tempco_mismatch` (mean plus three sigma) reads 50.7 ppm/K against 16. Larger input devices reduce it only with their square root, so meeting that row needs chopping of the amplifier.

The corners leave a half step of the trim at most, and the residual PTAT slope after the trim is at most half a step over 300 K, about 5.4 ppm/K.

### Loop stability

The first schematic had the Miller capacitor alone, on a second stage whose load was one tail unit, a quarter of its present size. Its loop, opened where the second stage drives the pass device's gate, had a phase margin of 18.6 degrees and a gain margin of 3.8 dB at tt, and its supply rejection peaked at +23 dB near 1 MHz. Its start-up took up to 15.1 us at slow_cold. RZ in series with the Miller capacitor moves the zero of the second stage's feedforward into the left half-plane, which alone raised the phase margin to 61 to 68 degrees. The second stage's small current then slewed the gate so slowly that after a 1 us ramp at tt VREF sat at the supply rail for 5 us and rang on its way down, and ngspice stopped in that ringing. Four times the second stage's current, now 2.7 to 3.1 uA over the corners in the release table of `python studies/bandgap_hand_check.py`, with its nmos widened to the same current density as the first stage's load, mends that and brought the start-up time down to at most 4.4 us. The supply current rose by 1.9 to 2.5 uA. The figures of the earlier designs in this paragraph and the next come from the same double injection and the same benches run on their edited netlists while the compensation was chosen; those edited netlists are not kept in the repository.

The `loop` bench opens the loop at the gate with Middlebrook's double injection, a voltage in series and a current into the node, and reports the phase margin at the unity crossing and the gain margin where the phase passes -180 degrees. `tests/test_bandgap_bench.py` runs the same bench on a stand-in loop of two ideal stages and compares its figures with the loop gain summed from the stand-in's element values, within 0.2 degrees and 0.1 dB. On the present design the loop crosses unity at 0.49 to 0.57 MHz, with a phase margin of 69.0 to 75.5 degrees and a gain margin of 16.7 to 19.6 dB over the three corners.

The planted fault in `tests/faults/miller_capacitor_small.patch` draws the Miller capacitor 10 um square, a ninth of its capacitance, and the sign-off run catches it in `loop_phase_margin` at -3.5 degrees at tt. The row does not catch a missing RZ on its own: with RZ at 2 um the phase margin is still 45.2 degrees at tt, just above the row's 45.

### Start-up

The start-up must release only once the core carries current ("Design review of the first plan", DR-4, and "Cases from a second review of the plan", case 2). The sensed copy is one eighth of the pass current, which also feeds the divider. The table is the release part of `python studies/bandgap_hand_check.py`, from the operating point of the schematic at each corner.

| corner | pass current | sensed copy | threshold | sensed copy of the divider alone at VC = 0.7 V |
|---|---|---|---|---|
| tt | 7.56 uA | 0.945 uA | 0.596 uA | 0.338 uA |
| slow_cold | 6.62 uA | 0.827 uA | 0.599 uA | 0.309 uA |
| fast_hot | 9.32 uA | 1.16 uA | 0.516 uA | 0.370 uA |

The threshold lies above what the divider alone draws at VC = 0.7 V and below the running current at every corner, so the divider cannot release the start-up while the HBTs are off.

The `startup` bench takes its final value from the trimmed DC VREF of the same corner, which must lie within 1.15 to 1.25 V, and fails when the transient does not end within 0.5% of it (case 3 of the second review). The project's own row `startup_time_offset` runs the same bench with +6 mV and -6 mV in series with the amplifier input, after a 27 C trim with the offset in place, with ramps of 1 us and 100 us at the three corners. At 6 mV the trim runs to code 0 or 1 for +6 mV and to code 31 for -6 mV, and VREF stays within 1.15 to 1.25 V.

`python studies/bandgap_startup_offset.py` runs the corner study's start-up cases at code 16, without the trim: ramps of 1 us and 100 us, and a start with the supply up from VREF held at 0.55 V by a switch that opens at 1 us, each at +6 and -6 mV and at the three corners. All 18 cases settled to the upper operating point, within 0.34 to 6.55 us of the end of the ramp or the release. The study counts a held case as failed when VREF does not start at 0.55 V: an earlier version held VREF with an initial condition, which ngspice dropped at slow_cold with -6 mV when its operating point failed, and then reported a settle time of zero.

## Results on the schematic

`signoff run signoff/bandgap.toml` on 2026-12-24 gave these figures on the schematic. Each row stands in the pending list until the layout exists.

| row | limit | least | greatest | where the worst lies |
|---|---|---|---|---|
| vref | 1.15 to 1.25 V | 1.1978 V | 1.2006 V | fast_hot |
| vref_mismatch | 1.15 to 1.25 V | 1.1984 V | 1.2018 V | tt, 30 samples |
| tempco | at most 16 ppm/K | 5.79 | 7.50 | fast_hot |
| psrr_dc | at least 60 dB | 70.9 | 79.4 | tt |
| psrr_10meg (stretch) | at least 40 dB | -12.1 | -11.1 | tt, missed |
| supply_current | at most 30 uA | 13.9 | 19.1 | fast_hot |
| hbt_voltage | at most 1.2 V | 0.681 | 0.689 | slow_cold |
| startup_time | at most 20 us | 0.38 | 4.36 | slow_cold, 1 us ramp |
| hbt_voltage_startup | at most 1.2 V | 0.557 | 0.731 | slow_cold, 1 us ramp |
| trim_range | at least 1 code | 14 | 15 | fast_hot |
| trim_range_mismatch | at least 1 code | 6 | 15 | tt, 30 samples |
| tempco_untrimmed (stretch) | at most 16 ppm/K | 6.42 | 16.3 | slow_cold, missed |
| tempco_mismatch (stretch) | at most 16 ppm/K | | 50.7 | tt, mean plus 3 sigma, missed |
| startup_time_offset (own row) | at most 20 us | 0.33 | 4.48 | slow_cold, -6 mV, 1 us ramp |
| loop_phase_margin (own row) | at least 45 degrees | 69.0 | 75.5 | fast_hot |
| loop_gain_margin (own row) | at least 10 dB | 16.7 | 19.6 | slow_cold |

The crossings of the passive corners against the HBT corners are not corners of the specification. `python studies/bandgap_crossings.py` runs the `trim`, `dc` and `tc` benches at the MOS corner, supply and temperature of each specification corner with res and cap bcs against hbt wcs, and the reverse:

| MOS corner, supply, temperature | crossing | code | margin | VREF | box TC | untrimmed box TC |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | res bcs, hbt wcs | 13 | 13 | 1.1998 V | 6.00 ppm/K | 33.56 ppm/K |
| tt, 3.3 V, 27 C | res wcs, hbt bcs | 19 | 12 | 1.2000 V | 5.47 ppm/K | 32.57 ppm/K |
| slow_cold, 3.0 V, 0 C | res bcs, hbt wcs | 13 | 13 | 1.1995 V | 5.53 ppm/K | 34.92 ppm/K |
| slow_cold, 3.0 V, 0 C | res wcs, hbt bcs | 19 | 12 | 1.1997 V | 5.10 ppm/K | 31.44 ppm/K |
| fast_hot, 3.6 V, 105 C | res bcs, hbt wcs | 13 | 13 | 1.1990 V | 6.36 ppm/K | 32.55 ppm/K |
| fast_hot, 3.6 V, 105 C | res wcs, hbt bcs | 19 | 12 | 1.1994 V | 5.75 ppm/K | 33.42 ppm/K |

The trim brings every crossing from 31 to 35 ppm/K down to at most 6.4 ppm/K.

## Sizing

`porcell.sizing` varied R2 and RTOP with Optuna over the `dc`, `tc` and trim figures at the three corners, on the present amplifier. The report of the study, with its best and runner-up trials and the command that made it, is `sizing/bandgap/report.md`.

## Not built yet

- The layout, and with it every row on extracted netlists.
- Curvature correction. The trimmed box TC is 5.79 to 7.50 ppm/K without it. At tt the bow alone, with the best slope taken out of the `tc` sweep, is 0.62 mV, or 4.9 ppm/K, against the 0.2 mV that the plan aims at. The plan's VBE/R current does not help where it is simplest to draw. `python studies/bandgap_curvature_shunt.py` puts an rppd resistor from the top of either diode group to VSS and computes the bow by hand: 0.666 mV without it, which the simulated 0.62 mV matches within 8%, and 0.673 to 0.926 mV with it across the A group or 0.681 to 0.710 mV across the B group, for lengths of 40000 to 12000 um. `tests/test_bandgap_hand.py` holds the hand model with such a shunt to ngspice: at 20000 um the shift of VREF is -17.4 mV across the A group and +13.2 mV across the B group in both, within 2%.
- The RC filter on VREF. Above the loop's bandwidth the pass device's gate follows VDD only in part, and VREF follows the supply at 10 MHz with a gain of 3.6 to 4.0, so the stretch row `psrr_10meg` misses by 51 to 52 dB. A passive filter with a pole low enough for 40 dB, near 25 kHz, would add about 34 us to the start-up time.
- The B units run at a VBE of 0.59 V at 27 C, below the range that the HBT card states as fitted.
