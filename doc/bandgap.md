# Bandgap reference

The bandgap gives the converter its 1.2 V reference and its bias currents from a 3.3 V supply. It is a Kuijk core on the 4:32 npn13G2 array, with a PTAT trim of five bits, a PMOS-input two-stage amplifier, a PMOS pass device and an rppd divider from VREF to the core. This note covers the schematic in `cells/bandgap/bandgap.sch`. The layout comes in the next step, so every figure below was measured on the schematic.

## Circuit

Four A units and 32 B units of npn13G2, each diode-connected with its emitter on VSS, form the two branches. The A branch hangs from the common node VS through R2A. The B branch hangs from VS through R2B and R1 in series. The amplifier's input pair sits on the tops of the two R2, NA and NB, and holds them equal. Equal voltage across equal R2 gives equal branch currents, so R1 carries the delta VBE of a 1:8 density ratio and sets a PTAT current of about 2 uA in each branch.

The common resistor of the trim lies between the core node VC and VS. It is a fixed part RC0 and five binary segments of 1, 2, 4, 8 and 16 LSB lengths, each shorted by an sg13_hv nmos switch while its bit is low. Both branch currents flow through it, so each code adds a PTAT step to VC. The segments are 4 um wide, so that no short segment sees a high field while the core starts.

The divider RTOP and RBOT runs from VREF to VC and from VC to VSS. RTOP carries the divider current and the core current, so

    VREF = (1 + RTOP/RBOT) VC + RTOP (IA + IB)

The first term is the divider's gain G near 1.15 applied to VC. The second term adds more PTAT voltage, 0.156 V at 27 C. The point of zero temperature coefficient therefore lies at VREF itself, near 1.20 V. The node VC sits at about 0.907 V, below the zero-TC voltage of the core, and VREF/G, the core voltage that an ideal divider would need, is 1.043 V. Every resistor of the core, the trim and the divider is rppd from one array.

The amplifier's first stage is a PMOS pair with an nmos mirror load. Its output D1B carries the loop's dominant pole, a 9.6 pF cap_cmim to VSS. The second stage is an nmos transconductor, cascoded by an nmos whose gate sits on VREF, into the diode-connected PMOS XMCL. The pass device mirrors XMCL at four times its current, so the pass device's gate sits one diode drop below VDD at every frequency and the supply does not reach VREF through the pass device's gate. A 1.35 pF cap_cmim on VREF takes what still couples at high frequencies.

The amplifier's bias is a PTAT current of about 0.73 uA at tt from an rppd resistor XRB in a loop of two PMOS and two nmos devices, so it depends on neither the core nor VDD. A long grounded-gate PMOS starts that loop through XMS2 and is held off by XMS1 once the loop runs. The five trim inverters run from VDDT, which an rppd resistor of 2000 um and a 2.4 pF cap_cmim filter from VDD. They draw no current, so VDDT sits at VDD at DC, but the ripple of VDD no longer reaches the core through the gates of the trim switches.

The start-up senses a copy of the pass current at one eighth, against a threshold current from the same bias. While the copy is below the threshold, an inverter turns on a weak nmos that pulls the pass device's gate down, and a weak PMOS, XMSD, charges the first stage's output, which the core's small error current would charge only slowly. Once started, the sense device and the threshold device still carry about 0.6 uA, and the grounded-gate starter 0.73 uA at tt. Two more copies at one eighth of the pass current are the bias outputs.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VREF | output | reference, about 1.20 V after the trim, no load |
| TRIM0 to TRIM4 | input | trim code with TRIM4 the most significant bit, centre at code 16 |
| IBIAS1, IBIAS2 | output | bias currents, 0.96 uA each into 1.0 V at tt, 27 C and code 16 (`dc` bench of the sign-off run below) |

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
| second stage | sg13_hv nmos 16 / 2, cascode 2 / 1, PMOS diode 20 / 4 |
| compensation capacitor | cap_cmim, 80 square, about 9.6 pF |
| VREF capacitor | cap_cmim, 30 square, about 1.35 pF |
| pass device | sg13_hv pmos, 40 / 4 |
| sense and bias legs | sg13_hv pmos, 5 / 4 |
| bias loop | PMOS 4 / 4 twice, nmos 2 / 4 and 8 / 4, XRB rppd 1 wide and 500 long |
| bias starter | sg13_hv pmos 0.5 / 60, nmos 2 / 1 and 0.5 / 4 |
| trim supply filter | rppd, 1 wide, 2000 long; cap_cmim, 40 square, about 2.4 pF |
| start-up threshold | sg13_hv nmos, 1.5 / 4 |
| start-up pull-down | sg13_hv nmos, 0.5 / 8 |
| start-up charge of D1B | sg13_hv pmos, 0.5 / 12 |

## Hand calculations

`porcell.bandgap_hand` computes the core from the kit's cards: the npn13G2 VBIC card with its corner factors, including the reverse Early term, and the rppd card with its sheet resistance, width offset, head resistance and temperature coefficients. It leaves out the on-resistance of the trim switches. The table below is the output of `python studies/bandgap_hand_check.py`, at tt and 27 C at code 16. `tests/test_bandgap_hand.py` holds the same comparisons to their tolerances.

| figure | hand | simulation |
|---|---|---|
| VBE of the A group | 647.4 mV | 647.4 mV |
| delta VBE | 55.04 mV | 55.05 mV |
| branch current, delta VBE / R1 | 2.03 uA | |
| core node VC | 0.9070 V | 0.9078 V |
| VREF at code 16 | 1.198 V | 1.199 V |
| R2/R1 | 3.721 | |
| divider gain G | 1.149 | |
| trim step at code 16 | 3.69 mV | 3.90 mV |
| VREF per mV of V(NA) - V(NB) | -11.79 | -11.81 |
| VREF shift, res wcs with hbt wcs | +6.32 mV | +6.19 mV |
| VREF shift, res bcs with hbt bcs | -3.90 mV | -3.74 mV |
| VREF shift, res wcs with hbt bcs | -9.93 mV | -10.05 mV |
| VREF shift, res bcs with hbt wcs | +12.37 mV | +12.52 mV |

The hand figures of VC and VREF take the offset V(NA) - V(NB) of the simulated operating point. The trim step comes out 6% higher in simulation, because the on-resistance of each switch, about 55 ohm, adds to the segment that it shorts. The same resistance grows with temperature, which the hand model does not hold, so the hand model's box TC at code 16 is not compared with the simulated one. The table above is the run of the present design; the core's devices did not change with the repair of the supply rejection, and neither did the hand figures.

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

The trim corrects only PTAT errors. An amplifier offset adds a constant share to VREF, and a 27 C trim takes that share out with a PTAT step, which leaves a slope of minus the share over 300 K. By hand that is 32.8 ppm/K per mV of V(NA) - V(NB), and `tests/test_bandgap_hand.py` compares it with the simulated slope at +1 and -1 mV within 25%. With an offset sigma of 0.61 mV the slope has a sigma of 20 ppm/K, so the box TC of a sample is about the magnitude of such a slope plus the bow of 4.9 ppm/K. A normal slope of sigma 20 ppm/K has a mean magnitude of 16 ppm/K and a sigma of 12 ppm/K. The 30 samples of the sign-off run below gave a box TC of 4.5 to 40.1 ppm/K, mean 18.3 and sigma 9.8 ppm/K, so the stretch row `tempco_mismatch` (mean plus three sigma) reads 47.6 ppm/K against 16. Larger input devices reduce it only with their square root, so meeting that row needs chopping of the amplifier.

The corners leave a half step of the trim at most, and the residual PTAT slope after the trim is at most half a step over 300 K, about 5.4 ppm/K.

### Supply rejection

The converter's clock draws current from the same supply, so the bandgap must not carry a supply disturbance onto VREF at any frequency ("Design review of the first plan", DR-10 to DR-12). The first schematic met `psrr_dc` with 70.9 dB, but its rejection fell to 0 dB at 100 kHz and turned into a gain of +15.6 dB at 1.1 MHz at tt, and a 100 mV supply step in 10 ns moved VREF by 638 mV. Its Miller capacitor tied the pass device's gate to the first stage's output, which is referred to VSS, so above the loop's bandwidth the gate did not follow VDD. Those figures come from the present `psrr` and `supply_step` benches run on the schematic of the first design while the repair was chosen.

The repair takes away each path from VDD to VREF in turn.

| path | repair |
|---|---|
| pass device's gate held to the first stage | a diode-connected PMOS that the pass device mirrors holds the gate to VDD, and the dominant pole moves to the first stage's output |
| the second stage's output conductance, which moves the diode's current with VDD | a cascode whose gate sits on VREF |
| the amplifier's bias from a grounded-gate PMOS, whose current rose by about 67% per volt of VDD; the tail current's change reached D1B past the slow pole of the load mirror | a PTAT bias loop that depends on neither VDD nor the core |
| the trim switches' gates at VDD, each coupling into the core through its channel | the trim inverters run from the filtered VDDT |
| what still couples at high frequencies, mostly the gate's capacitance to VSS times the mirror ratio | 1.35 pF on VREF |

Each row above was found on the way, in copies of the netlist at earlier steps of the repair, by putting an ideal element in place of the real one: an ideal current for the bias and a DC source for VDDT. Those copies are not kept. At such a step, the same circuit without the cascode reached 22.4 dB at tt against 27.0 dB with it. On the final circuit, without the capacitor on VREF the least rejection is 22.5 dB at 10 MHz and the supply step 11.4 mV at tt, and without the filter of VDDT the least rejection is 17.7 dB, which the planted fault `trim_supply_filter_removed` keeps.

The own row `psrr_worst` takes the least rejection from 1 Hz to 10 MHz of the `psrr` bench's sweep, at 20 points a decade. The own row `supply_step` steps VDD by 100 mV in 10 ns, up and, 30 us later, down again, and reads VREF's largest distance from its DC value at the new supply after each step. The step runs from the corner's VDD up to VDD + 0.1 V, or from VDD - 0.1 V up to VDD at fast_hot, so that it stays inside the specified 3.0 to 3.6 V. VREF must lie within 1 mV of its DC value before each step and at the end, or the bench fails. The own row `psrr_dc_mismatch` runs the `psrr` bench over the 30 mismatch samples, each at the code its own trim search chose.

![Supply rejection, supply step and power-up of the bandgap at three corners](bandgap_supply.png)

`python studies/bandgap_plots.py` drew the picture from the tables of the sign-off run below. The least rejection lies near 400 kHz, where the loop's gain has fallen below one and the second stage's residual sensitivity remains; above that the capacitor on VREF raises it again. The step response peaks 0.3 us after the edge and recovers through the loop within a few microseconds.

`python studies/bandgap_supply_check.py` measures both figures a second way, on the schematic at the sign-off run's trim codes. A 10 mV sine on VDD at the frequency of least rejection, in a transient, gives the rejection from a least-squares fit over ten periods. The step response is computed from the AC response by the sine integral of its real part, with the 10 ns edge's transform, and compared with the transient of the up step. The study fails a corner where either pair differs by more than 25%.

| corner | least rejection at | AC | sine in a transient | step, transient | step from the AC response |
|---|---|---|---|---|---|
| tt | 398 kHz | 26.91 dB | 26.91 dB | 2.396 mV | 2.391 mV |
| slow_cold | 398 kHz | 30.49 dB | 30.49 dB | 1.816 mV | 1.820 mV |
| fast_hot | 417 kHz | 27.07 dB | 27.07 dB | 2.425 mV | 2.475 mV |

`tests/test_bandgap_bench.py` holds the step integral to the closed-form responses of a low-pass and a high-pass filter, and `tests/test_supply_check.py` holds the sine fit.

### Loop stability

The loop's dominant pole sits on the first stage's output, D1B, with the 9.6 pF capacitor to VSS. The second stage, the diode and the pass device leave only fast poles between D1B and VREF, and the capacitor on VREF with the divider's resistance puts the second pole near 1.3 MHz. The loop's DC gain is 57 to 62 dB, well below the first design's 98 to 105 dB, because the second stage now has the diode's low impedance as its load. DC rejection and the regulation of V(NA) - V(NB) did not suffer, because the diode also takes away most of the supply's path (70.3 dB at tt against 70.9 dB before).

The `loop` bench opens the loop where the cascode XMCC drives the pass device's gate, with Middlebrook's double injection, a voltage in series and a current into the node, and reports the phase margin at the unity crossing and the gain margin where the phase passes -180 degrees. `tests/test_bandgap_bench.py` runs the same bench on a stand-in loop of two ideal stages and compares its figures with the loop gain summed from the stand-in's element values, within 0.2 degrees and 0.1 dB. On the present design the loop crosses unity at 0.13 to 0.16 MHz, with a phase margin of 66.0 to 67.1 degrees and a gain margin of 14.0 to 14.6 dB over the three corners.

The planted fault in `tests/faults/compensation_capacitor_small.patch` draws the compensation capacitor 10 um square, a 64th of its capacitance, and the sign-off run catches it in `loop_phase_margin` at -49.2 to -45.0 degrees.

The first schematic's Miller compensation, its series resistor RZ and its gate capacitor are gone with the repair. The design note of that schematic, in the repository's history, gives its loop figures.

### Start-up

The start-up must release only once the core carries current ("Design review of the first plan", DR-4, and "Cases from a second review of the plan", case 2). The sensed copy is one eighth of the pass current, which also feeds the divider. The table is the release part of `python studies/bandgap_hand_check.py`, from the operating point of the schematic at each corner.

| corner | pass current | sensed copy | threshold | sensed copy of the divider alone at VC = 0.7 V | second stage |
|---|---|---|---|---|---|
| tt | 7.56 uA | 0.945 uA | 0.574 uA | 0.338 uA | 3.77 uA |
| slow_cold | 6.62 uA | 0.827 uA | 0.480 uA | 0.309 uA | 3.30 uA |
| fast_hot | 9.32 uA | 1.17 uA | 0.775 uA | 0.370 uA | 4.65 uA |

The threshold lies above what the divider alone draws at VC = 0.7 V and below the running current at every corner, so the divider cannot release the start-up while the HBTs are off. The threshold now comes from the PTAT bias, so it rises with temperature; at fast_hot it keeps 0.39 uA below the running copy.

During a supply ramp the diode holds the pass device's gate near VDD, so the pass device carries only what the second stage or the start-up asks for. The own row `vref_peak_startup` takes the highest VREF of the `startup` bench over both ramps. The first schematic reached 3.26 V at tt and 3.55 V at fast_hot in the 1 us ramp and 1.74 to 1.83 V in the 100 us ramp; the present one stays at 1.203 to 1.258 V. The highest, at fast_hot in the 100 us ramp, comes at 42 us, as VDD passes about 1.5 V and the loop first takes hold. While the start-up acts, VREF sits near 0.9 V with the start-up's pull-down switching on and off, until XMSD has charged D1B and the amplifier takes over; at slow_cold that lasts until 12 us in the 1 us ramp. A stronger XMSD (0.5 / 8) shortened it to 10.9 us but raised the peak of the 100 us ramp at fast_hot to 1.283 V, so the weaker one stays.

The `startup` bench takes its final value from the trimmed DC VREF of the same corner, which must lie within 1.15 to 1.25 V, and fails when the transient does not end within 0.5% of it (case 3 of the second review). The project's own row `startup_time_offset` runs the same bench with +6 mV and -6 mV in series with the amplifier input, after a 27 C trim with the offset in place, with ramps of 1 us and 100 us at the three corners. At 6 mV the trim runs to code 0 or 1 for +6 mV and to code 31 for -6 mV, and VREF stays within 1.15 to 1.25 V.

`python studies/bandgap_startup_offset.py` runs the corner study's start-up cases at code 16, without the trim: ramps of 1 us and 100 us, and a start with the supply up from VREF held at 0.55 V by a switch that opens at 1 us, each at +6 and -6 mV and at the three corners. All 18 cases settled to the upper operating point, within 14.2 us of the end of the ramp or the release, after the repair of the supply rejection with the capacitor on VREF in place (DR-11 asks for this run, because the capacitor's charging current also passes the start-up's sense copy). In the ramps VREF peaked at 1.13 to 1.39 V, each a few percent above its own DC value at code 16, which the offset moves to 1.12 to 1.27 V. In the held cases VREF rose to near the supply, 2.97 to 3.51 V, for a few microseconds after the release: while VREF is held, the amplifier drives D1B to its top and the start-up pulls the gate, and the compensation capacitor then takes microseconds to come down. No row covers a start from a held VREF; it is listed below. The study counts a held case as failed when VREF does not start at 0.55 V: an earlier version held VREF with an initial condition, which ngspice dropped at slow_cold with -6 mV when its operating point failed, and then reported a settle time of zero.

## Results on the schematic

`signoff run signoff/bandgap.toml` on 2026-12-24, on the repaired schematic, gave these figures. Each row stands in the pending list until the layout exists. Both planted faults were caught.

| row | limit | least | greatest | where the worst lies |
|---|---|---|---|---|
| vref | 1.15 to 1.25 V | 1.1983 V | 1.2007 V | fast_hot |
| vref_mismatch | 1.15 to 1.25 V | 1.1982 V | 1.2018 V | tt, 30 samples |
| tempco | at most 16 ppm/K | 4.93 | 6.58 | slow_cold |
| psrr_dc | at least 60 dB | 70.3 | 77.8 | tt |
| psrr_10meg (stretch) | at least 40 dB | 36.2 | 37.1 | fast_hot, missed |
| supply_current | at most 30 uA | 15.1 | 22.0 | fast_hot |
| hbt_voltage | at most 1.2 V | 0.681 | 0.689 | slow_cold |
| startup_time | at most 20 us | 0 | 12.5 | slow_cold, 1 us ramp |
| hbt_voltage_startup | at most 1.2 V | 0.533 | 0.690 | slow_cold, 1 us ramp |
| trim_range | at least 1 code | 14 | 15 | fast_hot |
| trim_range_mismatch | at least 1 code | 9 | 15 | tt, 30 samples |
| tempco_untrimmed (stretch) | at most 16 ppm/K | 4.93 | 18.1 | slow_cold, missed |
| tempco_mismatch (stretch) | at most 16 ppm/K | | 47.6 | tt, mean plus 3 sigma, missed |
| psrr_worst (own row) | at least 20 dB | 26.9 | 30.5 | tt |
| psrr_dc_mismatch (own row) | at least 60 dB | 70.2 | 83.0 | tt, 30 samples |
| supply_step (own row) | at most 10 mV | 1.82 | 2.44 | fast_hot |
| vref_peak_startup (own row) | at most 1.30 V | 1.203 | 1.258 | fast_hot, 100 us ramp |
| startup_time_offset (own row) | at most 20 us | 0 | 14.0 | slow_cold, -6 mV, 1 us ramp |
| loop_phase_margin (own row) | at least 45 degrees | 66.0 | 67.1 | tt |
| loop_gain_margin (own row) | at least 10 dB | 14.0 | 14.6 | tt |

The repair cost 2.0 to 2.9 uA of supply current over the first schematic's 13.9 to 19.1 uA, mostly in the second stage and the bias starter. The untrimmed box TC at slow_cold rose from 16.3 to 18.1 ppm/K; the trim takes it to 6.58 ppm/K.

The crossings of the passive corners against the HBT corners are not corners of the specification. `python studies/bandgap_crossings.py` runs the `trim`, `dc` and `tc` benches at the MOS corner, supply and temperature of each specification corner with res and cap bcs against hbt wcs, and the reverse:

| MOS corner, supply, temperature | crossing | code | margin | VREF | box TC | untrimmed box TC |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | res bcs, hbt wcs | 13 | 13 | 1.2001 V | 5.08 ppm/K | 36.10 ppm/K |
| tt, 3.3 V, 27 C | res wcs, hbt bcs | 19 | 12 | 1.2002 V | 5.26 ppm/K | 30.61 ppm/K |
| slow_cold, 3.0 V, 0 C | res bcs, hbt wcs | 13 | 13 | 1.1997 V | 5.45 ppm/K | 37.47 ppm/K |
| slow_cold, 3.0 V, 0 C | res wcs, hbt bcs | 19 | 12 | 1.1998 V | 5.55 ppm/K | 29.49 ppm/K |
| fast_hot, 3.6 V, 105 C | res bcs, hbt wcs | 13 | 13 | 1.1996 V | 4.82 ppm/K | 35.12 ppm/K |
| fast_hot, 3.6 V, 105 C | res wcs, hbt bcs | 19 | 12 | 1.1997 V | 5.05 ppm/K | 31.41 ppm/K |

The trim brings every crossing from 29 to 38 ppm/K down to at most 5.6 ppm/K, on the repaired schematic.

## Sizing

`porcell.sizing` varied R2 and RTOP with Optuna over the `dc`, `tc` and trim figures at the three corners, on the amplifier before the repair of the supply rejection. The repair left VREF at code 16 at 1.1992 V at tt and the chosen codes at 15 to 17, so the study was not run again. The report of the study, with its best and runner-up trials and the command that made it, is `sizing/bandgap/report.md`.

## Not built yet

- The layout, and with it every row on extracted netlists.
- Curvature correction. The trimmed box TC is 4.93 to 6.58 ppm/K without it. At tt the bow alone, with the best slope taken out of the `tc` sweep, is 0.62 mV, or 4.9 ppm/K, against the 0.2 mV that the plan aims at. The plan's VBE/R current does not help where it is simplest to draw. `python studies/bandgap_curvature_shunt.py` puts an rppd resistor from the top of either diode group to VSS and computes the bow by hand: 0.666 mV without it, which the simulated 0.62 mV matches within 8%, and 0.673 to 0.926 mV with it across the A group or 0.681 to 0.710 mV across the B group, for lengths of 40000 to 12000 um. `tests/test_bandgap_hand.py` holds the hand model with such a shunt to ngspice: at 20000 um the shift of VREF is -17.4 mV across the A group and +13.2 mV across the B group in both, within 2%.
- The RC filter on VREF. With the repair the stretch row `psrr_10meg` reads 36.2 to 37.1 dB and misses its 40 dB by 3 to 4 dB. A larger capacitor on VREF would close it but lowers the loop's second pole: 2.7 pF gave 43.6 dB at 10 MHz at tt with the phase margin down to 54 degrees, in a copy of an earlier step of the repair.
- A start from VREF held low with the supply up. After the release VREF rises to near the supply for a few microseconds, because the compensation capacitor winds up while VREF is held. No row covers it; a clamp of D1B during the start-up would.
- The start-up's pull-down switches on and off while VREF waits near 0.9 V for the amplifier, for up to 12 us at slow_cold.
- The B units run at a VBE of 0.59 V at 27 C, below the range that the HBT card states as fitted.
