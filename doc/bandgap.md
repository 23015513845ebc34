# Bandgap reference

The bandgap gives the converter its 1.2 V reference and its bias currents from a 3.3 V supply. It is a Kuijk core on the 4:32 npn13G2 array, with a PTAT trim of five bits, a PMOS-input two-stage amplifier, a PMOS pass device and an rppd divider from VREF to the core. This note covers the schematic in `blocks/bandgap/bandgap.sch` and its core, the subcircuit `bandgap_core` in `blocks/bandgap/bandgap_core.sch`, which holds the HBT array, the ratio resistors, the trim and its switches. The whole block is laid out, with the core as a cell of its own, and both are signed off for DRC, LVS and extraction. The figures of the section on the schematic were measured on the schematic; the section on the extracted netlist gives the same rows after extraction.

## Circuit

Four A units and 32 B units of npn13G2, each diode-connected with its emitter on VSS, form the two branches. The A branch hangs from the common node VS through R2A. The B branch hangs from VS through R2B and R1 in series. The amplifier's input pair sits on the tops of the two R2, NA and NB, and holds them equal. Equal voltage across equal R2 gives equal branch currents, so R1 carries the delta VBE of a 1:8 density ratio and sets a PTAT current of about 2 uA in each branch.

The common resistor of the trim lies between the core node VC and VS. It is five binary segments of 1, 2, 4, 8 and 16 LSB, each shorted by an sg13_hv nmos switch while its bit is low. Both branch currents flow through it, so each code adds a PTAT step to VC. Every segment is built of rppd units 12.5 um long, so that no short segment sees a high field while the core starts.

The divider RTOP and RBOT runs from VREF to VC and from VC to VSS. RTOP carries the divider current and the core current, so

    VREF = (1 + RTOP/RBOT) VC + RTOP (IA + IB)

The first term is the divider's gain G near 1.15 applied to VC. The second term adds more PTAT voltage, 0.193 V at 27 C by hand. The point of zero temperature coefficient therefore lies at VREF itself, near 1.20 V. The node VC sits at about 0.883 V, below the zero-TC voltage of the core, and VREF/G, the core voltage that an ideal divider would need, is 1.044 V. Every resistor of the core, the trim and the divider is a string of rppd units from one array.

The amplifier's first stage is a PMOS pair with an nmos mirror load. Its output D1B carries the loop's dominant pole, a 9.6 pF cap_cmim to VSS. The second stage is an nmos transconductor, cascoded by an nmos whose gate sits on VREF, into the diode-connected PMOS XMCL. The pass device mirrors XMCL at four times its current, so the pass device's gate sits one diode drop below VDD at every frequency and the supply does not reach VREF through the pass device's gate. A 1.2 pF cap_cmim on VREF takes what still couples at high frequencies.

The amplifier's bias is a PTAT current of about 0.73 uA at tt from an rppd resistor XRB in a loop of two PMOS and two nmos devices, so it depends on neither the core nor VDD. A long grounded-gate PMOS starts that loop through XMS2 and is held off by XMS1 once the loop runs. The five trim inverters run from VDDT, which an rppd resistor of 80 units of 25 um and a 2.4 pF cap_cmim filter from VDD. They draw no current, so VDDT sits at VDD at DC, but the ripple of VDD no longer reaches the core through the gates of the trim switches.

The start-up senses a copy of the pass current at one eighth, against a threshold current from the same bias. While the copy is below the threshold, an inverter turns on a weak nmos that pulls the pass device's gate down, and a weak PMOS, XMSD, charges the first stage's output, which the core's small error current would charge only slowly. Once started, the sense device and the threshold device still carry about 0.6 uA, and the grounded-gate starter 0.73 uA at tt. Two more copies at one eighth of the pass current are the bias outputs.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VREF | output | reference, about 1.20 V after the trim, no load |
| TRIM0 to TRIM4 | input | trim code with TRIM4 the most significant bit, centre at code 16 |
| IBIAS1, IBIAS2 | output | bias currents, 0.89 uA each into 1.0 V at tt, 27 C and code 14 (`trimmed` bench of the sign-off run below) |

## Sizes

The sizes are in `blocks/bandgap/sizing/sizes.toml`, and `blocks/bandgap/sizing/parameters.toml` overrides the two lengths that the sizing study varies. The ratio resistors are drawn as whole rppd units, as the next section describes. Every transistor is drawn in units of two fingers of at least 0.3 um, so the bias starter and its nmos, the start-up's pull-down, its charge of D1B and the trim inverters' nmos rose from 0.5 to 0.6 um wide for the layout. Lengths and widths are in um.

| device | size |
|---|---|
| R1 | 8 rppd units in series |
| R2A, R2B | 26 rppd units in series each |
| trim segments | rppd units, 1 to 16 LSB of a quarter unit each |
| RTOP | 14 rppd units in series |
| RBOT | 94 rppd units in series |
| rppd unit | 1 wide, 12.5 long |
| trim switches | four sg13_hv nmos units each, 10 / 0.45 with two fingers |
| input pair | sg13_hv pmos, 40 / 8 each |
| first-stage load | sg13_hv nmos, 20 / 20 each |
| tail | sg13_hv pmos, 8 / 4, four units |
| second stage | sg13_hv nmos 16 / 2, cascode 2 / 1, PMOS diode 20 / 4 |
| compensation capacitor | cap_cmim, 16 units of 20 square, about 9.6 pF |
| VREF capacitor | cap_cmim, 2 units of 20 square, about 1.2 pF |
| pass device | sg13_hv pmos, 40 / 4 |
| sense and bias legs | sg13_hv pmos, 5 / 4 |
| bias loop | PMOS 4 / 4 twice, nmos 2 / 4 and 8 / 4, XRB 20 rppd units 1 wide and 25 long |
| bias starter | sg13_hv pmos 0.6 / 60, nmos 2 / 1 and 0.6 / 4 |
| trim supply filter | 80 rppd units, 1 wide, 25 long; cap_cmim, 4 units of 20 square, about 2.4 pF |
| start-up threshold | sg13_hv nmos, 1.5 / 4 |
| start-up pull-down | sg13_hv nmos, 0.6 / 8 |
| start-up charge of D1B | sg13_hv pmos, 0.6 / 12 |

## Resistor units

The layout draws every ratio resistor and every trim segment from one array of rppd units, 1 um wide and 12.5 um long. The array has two rows, each turned by 180 degrees against the other, so every count of units is even. Each unit has the two heads that the rppd card's rzspec gives it, 70 ohm at 1 um width, so a string of n units is n times one unit and not one device n times as long.

| resistor | units | sized length it replaces |
|---|---|---|
| R1 | 8 in series | 105.38, 1 wide |
| R2A, R2B | 26 in series each | 392.82, 1 wide |
| RTOP | 14 in series | 149.73, 1 wide |
| RBOT | 94 in series | 1007.69, 1 wide |
| RC0 | none | 8, 4 wide |

The trim segments keep their binary weights with a quarter unit as the LSB, 820 ohm at tt against 828 ohm for the sized LSB of 12.5 um at 4 um width.

| bit | segment | units | LSB |
|---|---|---|---|
| 0 | four units in parallel | 4 | 1 |
| 1 | two units in parallel | 2 | 2 |
| 2 | two strings of two units in parallel | 4 | 4 |
| 3 | two units in series | 2 | 8 |
| 4 | four units in series | 4 | 16 |

The fixed part RC0 of the common resistor was a sixth of a unit and rounds to none, so VC is the top of the trim string.

### Choice of the counts

R1 stays at 8 units, which sets the branch current and, against the fixed LSB, the trim step. Two figures then decide the other counts. The divider's gain G = 1 + RTOP/RBOT multiplies VBE as well as the PTAT voltage, so an error e of G leaves a slope after the trim that the PTAT trim cannot take out, e G (dVBE/dT - VBE/T) / VREF by hand, about 0.4 ppm/K for e = 1e-4. The PTAT weight W = G (R2 + 2 Rc)/R1 + 2 RTOP/R1, with Rc the trim resistance at code 16, only moves the code that the trim chooses. Rounding each length to the nearest even count gives 8, 32, 12 and 80 units, which moves G by 1.0e-3 and W by 7 codes. No even counts hold both G and W with R1 at 8: holding G within about 1e-4 leaves W two codes off in one direction or the other, and R2/R1 falls from 3.72 to 3.25 while RTOP takes up the PTAT weight that RC0 and the longer R2 carried.

`python blocks/bandgap/sizing/units.py --workers 6` ran the `trim`, `dc` and `tc` benches that the sign-off run then had at the three corners for the sized lengths and five sets of counts. Its report is `blocks/bandgap/sizing/units.md`. The box TC without the trim's step mixes the sweeps at the two codes about the target so that VREF sits on 1.200 V at 27 C, which shows what the counts leave once the trim's quantization is taken out. The table gives the hand metric, from `blocks.bandgap.hand`, and that run's figures.

| R1, R2, RTOP, RBOT | G against the sized G | W, codes | code at tt, slow_cold, fast_hot | VREF at code 16 and tt | box TC without the trim's step |
|---|---|---|---|---|---|
| sized lengths | | | 16, 15, 17 | 1.1992 V | 4.94 to 5.55 ppm/K |
| 8, 26, 14, 94 (chosen) | +1.0e-4 | +1.8 | 14, 13, 15 | 1.2073 V | 4.86 and 4.99 ppm/K, slow_cold failed |
| 8, 24, 14, 94 | +1.0e-4 | -2.3 | 18, failed, 19 | 1.1914 V | 5.10 and 5.16 ppm/K |
| 8, 22, 16, 108 | -5.8e-4 | +0.7 | 15, 14, 16 | 1.2025 V | 6.10 to 6.82 ppm/K |
| 8, 28, 12, 80 | +1.0e-3 | -1.2 | 17, failed, 18 | 1.1964 V | 5.67 and 5.81 ppm/K |
| 8, 32, 12, 80 | +1.0e-3 | +7.0 | 9, failed, 10 | 1.2281 V | 5.64 and 5.76 ppm/K |

The chosen counts leave the least box TC once the trim's step is taken out, at or below the sized design's, and cost two codes of the trim's range at every corner. The counts 8, 22, 16 and 108 land one code from the sized design's codes, but their error of G adds 1.1 to 1.8 ppm/K. The sized lengths in this run have the trim switches split into units as in the rounded circuit, so their figures differ slightly from the sign-off run of the sized design. The failed runs are false operating points, which the next section describes; each was caught where a run must find the trim search's VREF again.

The sign-off run below confirms the chosen counts: code 14 at tt, 13 at slow_cold and 15 at fast_hot, and VREF at code 16 of 1.2073 V at tt against 1.1992 V with the sized lengths. `tests/test_bandgap_units.py` holds every count whole and even, R2/R1 within 15%, G within 1.5e-4 and W within two codes of the sized design, and the hand model's VREF at code 16 within one trim step of an operating point of the schematic at tt and 27 C.

### Simulation of the units

The 186 rppd units make ngspice's operating points unreliable. Newton, gmin and source stepping often fail on them or end on false points, with VREF near 0 V, 0.97 V or 1.47 V, which a transient leaves at once, and so did ngspice's last fallback, a transient from the supplies. In the first sign-off run on the units, `supply_step` at slow_cold and four runs of `startup_time_offset` failed on such points. KLU as the solver found more of them but failed the trim search of four mismatch samples and slowed some start-up transients fiftyfold. The benches, the hand check and the studies therefore make that fallback a transient of 100 us from the supplies at full value (the control command `optran 0 1 1 100n 100u 0`), which found the right points where ngspice's own did not, and the `startup` and `supply_step` benches solve their operating points on a DC supply in a run of their own, apart from the transient: where ngspice falls back on a transient to find an operating point, it takes a ramped supply at 0 V. With that, every row of the sign-off run below was measured. False points remain elsewhere: at slow_cold, four runs of the count study above and one crossing below failed, each caught by its own check. With the default tolerance the trim search at slow_cold also wanders by up to 0.2 mV from code to code, against a rerun of its deck with a relative tolerance of 1e-5 that was not kept, without moving the chosen code.

## Hand calculations

`blocks.bandgap.hand` computes the core from the kit's cards: the npn13G2 VBIC card with its corner factors, including the reverse Early term, and the rppd card with its sheet resistance, width offset, head resistance and temperature coefficients. Each unit of a string has the two heads of its own, and each trim segment is its strings of units in parallel. It leaves out the on-resistance of the trim switches. The table below is the output of `python blocks/bandgap/studies/hand_check.py`, at tt and 27 C at code 16. `tests/test_bandgap_hand.py` holds the same comparisons to their tolerances.

| figure | hand | simulation |
|---|---|---|
| VBE of the A group | 648.3 mV | 648.2 mV |
| delta VBE | 55.05 mV | 55.05 mV |
| branch current, delta VBE / R1 | 2.10 uA | |
| core node VC | 0.8823 V | 0.8830 V |
| VREF at code 16 | 1.206 V | 1.207 V |
| R2/R1 | 3.250 | |
| divider gain G | 1.149 | |
| trim step at code 16 | 3.95 mV | 4.17 mV |
| VREF per mV of V(NA) - V(NB) | -12.30 | -12.32 |
| VREF shift, res wcs with hbt wcs | +6.34 mV | +6.20 mV |
| VREF shift, res bcs with hbt bcs | -3.92 mV | -3.76 mV |
| VREF shift, res wcs with hbt bcs | -9.92 mV | -10.04 mV |
| VREF shift, res bcs with hbt wcs | +12.35 mV | +12.51 mV |

The hand figures of VC and VREF take the offset V(NA) - V(NB) of the simulated operating point. The trim step comes out 5% higher in simulation, because the on-resistance of each switch, about 55 ohm, adds to the segment that it shorts. The same resistance grows with temperature, which the hand model does not hold, so the hand model's box TC at code 16 is not compared with the simulated one. The table above is the run on the schematic of resistor units.

### Trim range

The HBT and rppd corners move VBE by a PTAT slope, and so does the trim ("Design review of the first plan", DR-2). At 27 C the corners move VREF at code 16 by -10.0 to +12.5 mV, the largest at the crossing of res bcs with hbt wcs. Mismatch adds sigma(VREF) of 15.9 mV by hand, mostly from the A group:

| part | sigma(VREF) at code 16 |
|---|---|
| A group, 10% of IS per unit over 4 units | 13.4 mV |
| B group, over 32 units | 4.2 mV |
| amplifier, offset sigma 0.61 mV | 7.5 mV |
| total | 15.9 mV |

The amplifier's offset sigma takes the threshold terms of the kit's sg13_hv mismatch card, 4.5 mV um for the pmos pair and 7 mV um for the nmos load, with the load's gm taken equal to the pair's, which is its upper bound. The card's current-factor terms are left out.

One side of the range must hold the worst crossing and three sigma of mismatch, about 12.5 + 45 = 58 mV, over 15 codes, so about 3.9 mV a code. A first design with an LSB of 9.2 um had a step of 2.91 mV. Its 300-sample run left sample 108 at margin 0, and its sigma(VREF) at code 16 came out 14.98 mV. The LSB then became 12.5 um, with R2 resized by the study so that code 16 stayed near the target. The 300-sample run of that sized design (`signoff sim signoff/bandgap.toml trim --schematic --samples 300`) gave codes 5 to 27, a least margin of 4 codes at sample 108, and sigma(VREF) at code 16 of 15.04 mV, 3.4% below the hand figure.

With the resistor units the step is 4.17 mV, but the trim chooses code 14 at tt, two codes below the centre. Their 300-sample run (`signoff sim signoff/bandgap.toml trim --schematic --samples 300 --out build/signoff/bandgap_trim300`) gave codes 4 to 28, a least margin of 3 codes at sample 216, and sigma(VREF) at code 16 of 14.4 mV, 9% below the hand figure.

### Temperature coefficient after the trim

The trim corrects only PTAT errors. An amplifier offset adds a constant share to VREF, and a 27 C trim takes that share out with a PTAT step, which leaves a slope of minus the share over 300 K. By hand that is 34.0 ppm/K per mV of V(NA) - V(NB), and `tests/test_bandgap_hand.py` compares it with the simulated slope at +1 and -1 mV within 25%. With an offset sigma of 0.61 mV the slope has a sigma of 21 ppm/K, so the box TC of a sample is about the magnitude of such a slope plus the bow of 4.7 ppm/K. A normal slope of sigma 21 ppm/K has a mean magnitude of 16.5 ppm/K and a sigma of 12.5 ppm/K. The 30 samples of the sign-off run below gave a box TC of 5.2 to 39.1 ppm/K, mean 16.7 and sigma 10.2 ppm/K, so the stretch row `tempco_mismatch` (mean plus three sigma) reads 47.2 ppm/K against 16. Larger input devices reduce it only with their square root, so meeting that row needs chopping of the amplifier.

The corners leave a half step of the trim at most, and the residual PTAT slope after the trim is at most half a step over 300 K, about 5.8 ppm/K with the simulated step of 4.17 mV.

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

Each row above was found on the way, in copies of the netlist at earlier steps of the repair, by putting an ideal element in place of the real one: an ideal current for the bias and a DC source for VDDT. Those copies are not kept. At such a step, the same circuit without the cascode reached 22.4 dB at tt against 27.0 dB with it. On the circuit before the resistor units, without the capacitor on VREF the least rejection was 22.5 dB at 10 MHz and the supply step 11.4 mV at tt, and without the filter of VDDT the least rejection was 17.7 dB at code 16, which the planted fault `trim_supply_filter_removed` kept. The filter's effect depends on the code, because only a switch that is on, with its gate at VDDT, couples the ripple into the core. With the units the trim chooses code 14 at tt, where two switches are on against four at code 16, and the same fault gives 22.0 dB at tt, 22.8 dB at slow_cold and 24.6 dB at fast_hot in the fault run of the sign-off run below, so `psrr_worst` no longer catches it. A run of the `psrr` bench's sweep at fixed codes on the faulted netlist at tt, outside the benches and not kept, gave 18.3 dB at code 16 and 20.1 dB at codes 17 and 18.

The own row `psrr_worst` takes the least rejection from 1 Hz to 10 MHz of the `trimmed` bench's sweep, at 20 points a decade. The own row `supply_step` steps VDD by 100 mV in 10 ns, up and, 10 us later, down again, and reads VREF's largest distance from its DC value at the new supply after each step. The step runs from the corner's VDD up to VDD + 0.1 V, or from VDD - 0.1 V up to VDD at fast_hot, so that it stays inside the specified 3.0 to 3.6 V. VREF must lie within 1 mV of its DC value before each step and at the end, or the bench fails. The own row `psrr_dc_mismatch` reads the `trimmed` bench over the 30 mismatch samples, each at the code its own trim search chose. In the CI run of 2026-12-25 that the CI time plan records, VREF settled within 1 mV of its new value 2.2 to 2.8 us after each step and within 0.1 mV after 5.4 to 6.8 us, at the three corners, which the 10 us hold leaves room for. The first sign-off runs held each level for 30 us.

![Supply rejection, supply step and power-up of the bandgap at three corners](bandgap_supply.png)

`python blocks/bandgap/studies/plots.py` drew the picture from the tables of the sign-off run below. The least rejection lies at 400 to 450 kHz, where the loop's gain has fallen below one and the second stage's residual sensitivity remains; above that the capacitor on VREF raises it again. The step response holds near its peak of about 2 mV for half a microsecond after the edge and recovers through the loop within a few microseconds.

`python blocks/bandgap/studies/supply_check.py` measures both figures a second way, on the schematic at the sign-off run's trim codes, 14 at tt, 13 at slow_cold and 15 at fast_hot. A 10 mV sine on VDD at the frequency of least rejection, in a transient, gives the rejection from a least-squares fit over ten periods. The step response is computed from the AC response by the sine integral of its real part, with the 10 ns edge's transform, and compared with the transient of the up step. The study fails a corner where either pair differs by more than 25%.

| corner | least rejection at | AC | sine in a transient | step, transient | step from the AC response |
|---|---|---|---|---|---|
| tt | 437 kHz | 29.14 dB | 29.14 dB | 2.052 mV | 2.050 mV |
| slow_cold | 398 kHz | 29.77 dB | 29.77 dB | 1.945 mV | 1.949 mV |
| fast_hot | 457 kHz | 29.66 dB | 29.66 dB | 2.116 mV | 2.120 mV |

`tests/test_bandgap_bench.py` holds the step integral to the closed-form responses of a low-pass and a high-pass filter, and `tests/test_supply_check.py` holds the sine fit.

### Loop stability

The loop's dominant pole sits on the first stage's output, D1B, with the 9.6 pF capacitor to VSS. The second stage, the diode and the pass device leave only fast poles between D1B and VREF, and the capacitor on VREF with the divider's resistance puts the second pole near 1.3 MHz. The loop's DC gain is 56 to 61 dB in the sign-off run below, well below the first design's 98 to 105 dB, because the second stage now has the diode's low impedance as its load. DC rejection and the regulation of V(NA) - V(NB) did not suffer, because the diode also takes away most of the supply's path (70.3 dB at tt against 70.9 dB before, both before the resistor units).

The `loop` bench opens the loop where the cascode XMCC drives the pass device's gate, with Middlebrook's double injection, a voltage in series and a current into the node, and reports the phase margin at the unity crossing and the gain margin where the phase passes -180 degrees. `tests/test_bandgap_bench.py` runs the same bench on a stand-in loop of two ideal stages and compares its figures with the loop gain summed from the stand-in's element values, within 0.2 degrees and 0.1 dB. In the sign-off run below the loop crosses unity at 0.12 to 0.15 MHz, with a phase margin of 67.8 to 68.7 degrees and a gain margin of 14.6 to 15.3 dB over the three corners.

The planted fault in `tests/faults/compensation_capacitor_small.patch` draws the compensation capacitor 10 um square, a 64th of its capacitance, and the sign-off run below catches it in `loop_phase_margin` at -44.8 to -42.7 degrees.

The first schematic's Miller compensation, its series resistor RZ and its gate capacitor are gone with the repair. The design note of that schematic, in the repository's history, gives its loop figures.

### Start-up

The start-up must release only once the core carries current ("Design review of the first plan", DR-4, and "Cases from a second review of the plan", case 2). The sensed copy is one eighth of the pass current, which also feeds the divider. The table is the release part of `python blocks/bandgap/studies/hand_check.py`, from the operating point of the schematic at each corner.

| corner | pass current | sensed copy | threshold | sensed copy of the divider alone at VC = 0.7 V | second stage |
|---|---|---|---|---|---|
| tt | 7.06 uA | 0.882 uA | 0.574 uA | 0.284 uA | 3.52 uA |
| slow_cold | 6.15 uA | 0.769 uA | 0.480 uA | 0.259 uA | 3.07 uA |
| fast_hot | 8.81 uA | 1.10 uA | 0.775 uA | 0.310 uA | 4.39 uA |

The threshold lies above what the divider alone draws at VC = 0.7 V and below the running current at every corner, so the divider cannot release the start-up while the HBTs are off. The threshold now comes from the PTAT bias, so it rises with temperature; at fast_hot it keeps 0.33 uA below the running copy.

During a supply ramp the diode holds the pass device's gate near VDD, so the pass device carries only what the second stage or the start-up asks for. The own row `vref_peak_startup` takes the highest VREF of the `startup` bench over both ramps. The first schematic reached 3.26 V at tt and 3.55 V at fast_hot in the 1 us ramp and 1.74 to 1.83 V in the 100 us ramp; the present one stays at 1.200 to 1.257 V in the sign-off run below. The highest, at fast_hot in the 100 us ramp, comes at 41 us, as VDD passes about 1.5 V and the loop first takes hold. While the start-up acts, VREF sits near 0.9 V with the start-up's pull-down switching on and off, until XMSD has charged D1B and the amplifier takes over; at slow_cold that lasts until about 14 us in the 1 us ramp. On the sized design a stronger XMSD (0.5 / 8) shortened it from 12.5 to 10.9 us but raised the peak of the 100 us ramp at fast_hot to 1.283 V, so the weaker one stays.

The `startup` bench takes its final value from the trimmed DC VREF of the same corner, which must lie within 1.15 to 1.25 V, and fails when the transient does not end within 0.5% of it (case 3 of the second review). The project's own row `startup_time_offset` runs the same bench with an offset of +6 mV and -6 mV at the amplifier input, after a 27 C trim with the offset in place, with ramps of 1 us and 100 us at the three corners. The bench adds the offset to the threshold of the input device on NA, as the next section explains. At 6 mV the trim runs to code 0 for +6 mV and to code 31 for -6 mV, and VREF stays within 1.15 to 1.25 V.

`python blocks/bandgap/studies/startup_offset.py` runs the corner study's start-up cases at code 16, without the trim: ramps of 1 us and 100 us, and a start with the supply up from VREF held at 0.55 V by a switch that opens at 1 us, each at +6 and -6 mV and at the three corners. The DC value of each corner and offset comes from a deck of its own on a DC supply, for the reason that the section on the simulation of the units gives. All 18 cases settled to the upper operating point, within 14.6 us of the end of the ramp or the release, on the schematic of resistor units with the capacitor on VREF in place (DR-11 asks for this run, because the capacitor's charging current also passes the start-up's sense copy). In the ramps VREF peaked at 1.13 to 1.39 V, each a few percent above its own DC value at code 16, which the offset moves to 1.13 to 1.28 V. In the held cases VREF rose to near the supply, 2.96 to 3.52 V, for a few microseconds after the release: while VREF is held, the amplifier drives D1B to its top and the start-up pulls the gate, and the compensation capacitor then takes microseconds to come down. No row covers a start from a held VREF; it is listed below. The study counts a held case as failed when VREF does not start at 0.55 V: an earlier version held VREF with an initial condition, which ngspice dropped at slow_cold with -6 mV when its operating point failed, and then reported a settle time of zero.

### Start-up with an offset

On the extraction, a source in series with the input pair's gates made each start-up with an offset cost 20 to 30 minutes, against about a minute without it ("Design review of the first plan", DR-18). `python blocks/bandgap/studies/offset_cost.py` found where the time goes, on a 15 us start-up at tt and code 14 (its report, "Cost of an amplifier offset on the bandgap's extraction", run on 2026-12-25). With a source of 0 V in series with the gates on NA, each time point took 24.9 Newton iterations and 326 of 1818 points were rejected, against 4.0 iterations and 2 of 766 points as extracted. The same source on NB's gates cost nothing (4.0 iterations, 770 points). On NA it cost nothing either with the Sparse solver in place of KLU (2.5 iterations and 766 points, but 237 s against 20 s, for the slower solver) or with ngspice's absolute current tolerance at 1e-10 A in place of 1e-12 A (2.7 iterations, 766 points). The cost therefore lies in how KLU's solution with the split NA node meets the 1 pA tolerance, not in the circuit, whose VREF at 15 us agreed in all five runs within 10 nV. Why NA and not NB, whose nets differ in the HBT diodes on NA, was not found.

The bench therefore inserts the offset without a net. The kit's sg13_hv_pmos holds one PSP instance, whose `delvto` shifts its threshold; a mismatch sample sets it too. Before each analysis the bench adds the offset to `delvto` of every unit of the input device on NA, found as for the source, by its gate on NA and its drain on D1A. That cost 3.9 iterations a point and 766 points in the same transient. With +6 mV, VREF at code 14 rose by 72.3 mV as a threshold and by 71.3 mV as a source. On one kit pmos, `tests/test_bandgap_bench.py` holds the current's change under 6 mV of threshold to its change under 6 mV on the gate within 2%, at +6 and -6 mV. The start-up bench with the offset either way, at tt with the 1 us ramp, gave the figures below, in the same study; its processor times were measured while other runs shared the machine.

| offset | inserted as | code | settle | VREF peak | processor time |
|---|---|---|---|---|---|
| none | | 14 | 7.730 us | 1.5624 V | 39 s |
| +6 mV | threshold | 0 | 7.586 us | 1.5258 V | 37 s |
| +6 mV | source | 0 | 7.589 us | 1.5252 V | 677 s |
| -6 mV | threshold | 31 | 7.029 us | 1.6039 V | 28 s |
| -6 mV | source | 31 | 7.021 us | 1.6046 V | 711 s |

A wrong sign would swap the codes and move the settle times and peaks the other way; the two ways agree within 0.01 us and 0.7 mV. In the CI run of 2026-12-25 (the CI time plan), ten of the twelve start-ups with an offset cost 0.63 to 1.33 times the same start-up without it. The two with +6 mV and the 100 us ramp cost 1.57 times at tt and 1.46 times at slow_cold, against the 1.5 that the plan allows. The trim takes them to code 0, and the same study shows why: the 100 us ramp at tt costs 20568 Newton iterations at code 0 without an offset against 11259 at code 14, and the offset on the threshold adds 8 to 10% at either code.

## Results on the schematic

`signoff run signoff/bandgap.toml` on 2026-12-24, on the schematic of resistor units before the layout, gave these figures. The section on the extracted netlist gives the same rows after extraction. The planted fault `compensation_capacitor_small` was caught; the fault of the trim's supply filter, then `trim_supply_filter_removed`, was not, as the section on supply rejection explains.

| row | limit | least | greatest | where the worst lies |
|---|---|---|---|---|
| vref | 1.15 to 1.25 V | 1.1980 V | 1.2007 V | fast_hot |
| vref_mismatch | 1.15 to 1.25 V | 1.1982 V | 1.2016 V | tt, 30 samples |
| tempco | at most 16 ppm/K | 6.25 | 6.97 | slow_cold |
| psrr_dc | at least 60 dB | 73.2 | 90.7 | slow_cold |
| psrr_10meg (stretch) | at least 40 dB | 35.9 | 37.0 | fast_hot, missed |
| supply_current | at most 30 uA | 14.2 | 21.0 | fast_hot |
| hbt_voltage | at most 1.2 V | 0.682 | 0.690 | slow_cold |
| startup_time | at most 20 us | 0 | 13.9 | slow_cold, 1 us ramp |
| hbt_voltage_startup | at most 1.2 V | 0.534 | 0.690 | slow_cold, 100 us ramp |
| trim_range | at least 1 code | 13 | 15 | slow_cold |
| trim_range_mismatch | at least 1 code | 6 | 15 | tt, 30 samples |
| tempco_untrimmed (stretch) | at most 16 ppm/K | 12.1 | 41.5 | slow_cold, missed |
| tempco_mismatch (stretch) | at most 16 ppm/K | | 47.2 | tt, mean plus 3 sigma, missed |
| psrr_worst (own row) | at least 20 dB | 29.1 | 29.8 | tt |
| psrr_dc_mismatch (own row) | at least 60 dB | 71.1 | 87.2 | tt, 30 samples |
| supply_step (own row) | at most 10 mV | 1.94 | 2.12 | fast_hot |
| vref_peak_startup (own row) | at most 1.30 V | 1.200 | 1.257 | fast_hot, 100 us ramp |
| startup_time_offset (own row) | at most 20 us | 0 | 14.9 | slow_cold, -6 mV, 1 us ramp |
| loop_phase_margin (own row) | at least 45 degrees | 67.8 | 68.7 | tt |
| loop_gain_margin (own row) | at least 10 dB | 14.6 | 15.3 | slow_cold |

The repair of the supply rejection cost 2.0 to 2.9 uA of supply current over the first schematic's 13.9 to 19.1 uA, mostly in the second stage and the bias starter. The resistor units took 0.85 to 0.95 uA of it back, because RBOT grew from 259 to 308 kohm and the divider draws less. Against the sign-off run of the sized design on the same day, the trimmed box TC rose from 4.93 to 6.58 ppm/K to 6.25 to 6.97 ppm/K, which the trim's step explains: once the step is taken out, the counts leave 4.86 to 4.99 ppm/K. The untrimmed box TC, at code 16, rose from 4.93 to 18.1 ppm/K to 12.1 to 41.5 ppm/K, because code 16 now lies two codes above the trimmed one. The least margin of the trim fell from 14 to 13 codes at the corners and from 9 to 6 codes over the 30 samples.

The crossings of the passive corners against the HBT corners are not corners of the specification. `python blocks/bandgap/studies/crossings.py` ran the `trim`, `dc` and `tc` benches that the sign-off run then had, and now runs `trimmed`, at the MOS corner, supply and temperature of each specification corner with res and cap bcs against hbt wcs, and the reverse:

| MOS corner, supply, temperature | crossing | code | margin | VREF | box TC | untrimmed box TC |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | res bcs, hbt wcs | 11 | 11 | 1.1995 V | 5.07 ppm/K | 59.32 ppm/K |
| tt, 3.3 V, 27 C | res wcs, hbt bcs | 17 | 14 | 1.2010 V | 6.68 ppm/K | 8.71 ppm/K |
| slow_cold, 3.0 V, 0 C | res bcs, hbt wcs | 11 | 11 | 1.1992 V | 4.73 ppm/K | 60.73 ppm/K |
| slow_cold, 3.0 V, 0 C | res wcs, hbt bcs | failed | | | | |
| fast_hot, 3.6 V, 105 C | res bcs, hbt wcs | 11 | 11 | 1.1988 V | 5.42 ppm/K | 58.30 ppm/K |
| fast_hot, 3.6 V, 105 C | res wcs, hbt bcs | 17 | 14 | 1.2007 V | 6.33 ppm/K | 9.31 ppm/K |

The trim brings the five crossings that ran from 8.7 to 60.7 ppm/K down to at most 6.7 ppm/K, on the schematic of resistor units. At slow_cold with res wcs and hbt bcs the `dc` bench ended an operating point at 0 C on a false point, and its check that the run finds the trim search's VREF again at 27 C stopped it (1.436 V against 1.201 V). Before the units, the six crossings ran from 29 to 38 ppm/K untrimmed and at most 5.6 ppm/K trimmed, at codes 13 and 19.

## Layout of the core

`blocks/bandgap/layout.py` draws `bandgap_core` from the primitives, and `make layouts` writes it to `build/gds/bandgap_core.gds`. The cell holds the 4:32 HBT array, one array of every ratio resistor and trim segment, and the five trim switches. The rest of the bandgap is still a schematic.

| part | cell | contents |
|---|---|---|
| HBT array | `hbt_core` | `hbt_array` of 4 units QA on the centre of a 6 x 6 core and 32 units QB, a ring of 28 dummies, p+ ring |
| resistor array | `rppd_core` | `rppd_rows`: 184 rppd units of 1 x 12.5 um in four rows of 49, a dummy at each end of every row, p+ ring |
| trim switches | `switch0` to `switch4` | one sg13_hv nmos row each: four units of two 5 um fingers at 0.45 um, a dummy finger at each end, p+ ring |

The resistor array holds R1, R2A, R2B, RTOP, RBOT and the five trim segments as groups of one pattern. The upper two rows are the lower two turned by 180 degrees about the array's centre, so every group is centred on both axes, and every other row is shifted by half a pitch so that the heads of two rows meet in the channel between them in different columns. A string climbs through the rows, turning in the channel between two rows, so it passes an inner row only with an odd number of units; every link of a string stays in a channel and no wire runs over a resistor body. Each group's two end nets leave on Metal3 through the left side of the ring.

| group | units | lower two rows, outer and inner |
|---|---|---|
| R1 | 8 | 1, 3 |
| R2A, R2B | 26 each | 6, 7 |
| RTOP | 14 | 4, 3 |
| RBOT | 94 | 24, 23 |
| trim bit 0 | four units in parallel | 2, 0 |
| trim bit 1 | two units in parallel | 1, 0 |
| trim bit 2 | two strings of two in parallel | 0, 2 |
| trim bit 3 | two units in series | 0, 1 |
| trim bit 4 | four units in series | 1, 1 |

`porcell.routing` wires the primitives through a bay of ten Metal4 trunks, one a net, between the switches on the left and the arrays on the right. The resistor array reaches the trunks on Metal3, and the HBT array's collector and base buses and the switches' tracks on Metal5, so that no two straps of one metal cross. Every strap is refused if it lands off its pins, comes closer than a space rule to another shape, or covers the groups of a declared matched array unevenly; both arrays are declared. The rings are joined on Metal1. The top cell labels VREF, NA and NB on their trunks, TRIMB0 to TRIMB4 on Metal2 beyond the switches, and VSS on a ring strap.

The sign-off run of the results above (`signoff run signoff/bandgap.toml` on 2026-12-24) and `make check-layout` and `make check-rules` on the same layout gave:

| check | result |
|---|---|
| drc | no violation |
| lvs | 240 devices and 9 ports match |
| pex | 1320 fF and 2528 resistors of wiring, `parasitics = "rc"` |
| area | 21541 um2 |
| centroid | every group of the seven array cells within 0.00 nm of its array's centre |
| unit count | 17 groups, each as many units as the schematic names (DR-16) |
| rings | seven ring cells closed, no device outside them |
| LU.b | every N+ area within 4.475 um of a substrate tie |
| wide metal | no violation |

LVS compares the merged strings within 1%, and one unit of RBOT's 94 is 1.06%, so LVS would just see it; the own count sees any one unit of any group. `tests/test_bandgap_layout.py` takes a unit out of RBOT in a built core and the count fails.

## Layout of the block

`blocks/bandgap/top_layout.py` draws `bandgap` around `bandgap_core`, and `make layouts` writes it to `build/gds/bandgap.gds`. Every device of the schematic outside the core is drawn in units: a transistor of a matched group as units of two fingers around a shared drain, named `X<group>_<n>` in the schematic, every other transistor as one such unit under its plain name, the two long rppd resistors as strings of 25 um units, and the three capacitors as 20 um square cap_cmim units. The schematic draws the same units, so that LVS compares device for device and the unit count of every group is checked against it.

![Floorplan of the bandgap](bandgap_floorplan.png)

The picture is drawn from the GDS by `blocks/bandgap/floorplan.py` (`make floorplans`). The block is 359.3 x 315.5 um, 113351 um2 in its bounding box, of which the core takes 21822 um2.

| part | cell | lower left corner, um | size, um | contents |
|---|---|---|---|---|
| pass mirror | `mirror` | 39.2, 294.8 | 149.5 x 15.4 | sg13_hv pmos XMCL, XMPASS, XMLEG1, XMLEG2 and XMSENSE as 8, 16, 2, 2 and 2 units of two 1.25 / 4 fingers, common centroid in two rows, a dummy finger at each end of a row, n+ ring |
| bias mirror and tail | `bias` | 105.4, 266.0 | 83.3 x 7.7 | sg13_hv pmos XMB3, XMB4 and XMT as 2, 2 and 4 units of two 1 / 4 fingers, interdigitated in one row with dummies, n+ ring |
| input pair | `pair` | 96.2, 240.3 | 92.5 x 21.7 | sg13_hv pmos XMIA and XMIB, 4 units each of two 5 / 8 fingers, ABBA over BAAB with dummies, n+ ring on TAIL |
| first-stage load | `load` | 59.6, 202.7 | 129.1 x 18.2 | sg13_hv nmos XMLA and XMLB, 2 units each of two 5 / 20 fingers, AB over BA with dummies, p+ ring |
| pmos rows | `pmos_rows` | 63.5, 277.7 | 125.2 x 13.1 | the bias starter XMB0, the start-up's XMSD and XMYP, one row each, n+ ring |
| trim pmos | `trim_pmos` | 176.0, 224.8 | 12.8 x 11.4 | the five trim inverters' pmos in one row on VDDT, n+ ring on VDDT |
| nmos rows | `nmos_rows` | 168.2, 145.8 | 20.5 x 52.9 | the trim inverters' nmos in one row, and one row each of XMYN, XMSU, XMCC, XMCS, XMS2, XMS1, XMB2, XMTH and XMB1, p+ ring |
| capacitors | `caps` | 4.4, 5.2 | 184.3 x 136.6 | cap_cmim units of 20 x 20 um, 16 of XCC, 4 of XCF and 2 of XCOUT on a 6 x 4 core, a ring of 24 dummy units and 2 dummies in the core, top plates on VSS |
| bias resistors | `resistors` | 224.3, 17.1 | 59.7 x 122.2 | rppd units of 1 x 25 um, 80 of XRF and 20 of XRB, in four point-symmetric rows with dummies, p+ ring |
| core | `bandgap_core` | 224.3, 143.2 | 130.7 x 167.0 | as the section before |

The capacitors share VSS, so they are one array with its top plates on VSS and each capacitor's bottom plates on its own net. TopVia1 columns in the gaps of the outer rows tie the top plates to the dummies' frame and ring. The array is mirrored, so that its group bars face the bay. The unmatched transistors sit one to a row in two cells of rows, each row with its own finger size and source, inside one ring; they carry no markers, and the ring check takes such a cell as a ring cell when it draws its own gates inside a closed ring of its own.

`porcell.routing` wires the block through one bay of Metal4 trunks, one for every net with two pins or more, between the left column of transistor arrays and capacitors and the right column of the core and the bias resistors. The left column reaches the trunks on Metal5 from the right ends of its Metal2 tracks; the two-row arrays now run every track of the lower channel past their Metal3 straps for this. The right column reaches them on Metal3, so that no strap of one column meets one of the other. The core's port trunks run up past its arrays, where the block takes them. The three matched transistor arrays, the capacitors and the bias resistors are declared to the router, which refuses any strap that covers their groups unevenly. The rings of the nmos arrays, the capacitors, the core and the resistors are joined on Metal1 to the block's substrate ring, and the VSS trunk drops to that ring. The top cell labels the ports inside the block, at the upper ends of their trunks and on the ring:

| port | metal | label from the block's lower left corner, um |
|---|---|---|
| VDD | Metal4, 2 um trunk | 191.6, 300.8 |
| VSS | Metal1, substrate ring | 179.7, 1.0 |
| VREF | Metal4 | 217.4, 310.8 |
| IBIAS1, IBIAS2 | Metal4 | 198.4, 301.7 and 199.4, 302.3 |
| TRIM0 to TRIM4 | Metal4 | 204.4, 232.8 to 208.4, 235.2 |

The VDD and VSS trunks are 2.0 um of Metal4. `python blocks/bandgap/studies/supply_peak.py` measured the block's largest supply current at power-up on the schematic, 0.135 mA at fast_hot, and its settled current, 21.2 uA, and sized a rail from the kit's current densities and sheet resistance: at least 0.53 um of Metal2 to Metal5 for 10 mV of drop over 300 um at the peak, which the current density never decides (`blocks/bandgap/studies/supply_peak.md`). `make check-layout` and `make check-rules` on the block pass: every group of the 13 array cells within 0.00 nm of its array's centre, 34 unit groups each as many units as the schematic names, the core's included, 16 ring cells closed with no device outside them, every N+ area within 9.63 um of a substrate tie, and no wide-metal violation.

## Results on the extracted netlist

`signoff run signoff/bandgap.toml` on 2026-12-25, on the layout above, extracted by Magic with wiring capacitance (`parasitics = "c"`), gave these figures, with the benches of this note. The schematic's column repeats the table of the section on the schematic. The run took 5.6 minutes on 8 cores, 36 minutes of processor time; the CI time plan gives each bench's share.

| row | limit | schematic | extracted, least | extracted, greatest | after extraction |
|---|---|---|---|---|---|
| vref | 1.15 to 1.25 V | 1.1980 to 1.2007 V | 1.1981 V | 1.2008 V | met |
| vref_mismatch | 1.15 to 1.25 V | 1.1982 to 1.2016 V | 1.1980 V | 1.2020 V | met |
| tempco | at most 16 ppm/K | 6.25 to 6.97 | 6.16 | 7.00 | met |
| psrr_dc | at least 60 dB | 73.2 to 90.7 | 73.3 | 91.3 | met |
| psrr_10meg (stretch) | at least 40 dB | 35.9 to 37.0 | 18.2 | 19.1 | missed |
| supply_current | at most 30 uA | 14.2 to 21.0 | 14.4 | 21.2 | met |
| hbt_voltage | at most 1.2 V | 0.682 to 0.690 | 0.682 | 0.690 | met |
| startup_time | at most 20 us | 0 to 13.9 | 0 | 10.0 | met |
| hbt_voltage_startup | at most 1.2 V | 0.534 to 0.690 | 0.536 | 0.701 | met |
| trim_range | at least 1 code | 13 to 15 | 13 | 15 | met |
| trim_range_mismatch | at least 1 code | 6 to 15 | 6 | 15 | met |
| tempco_untrimmed (stretch) | at most 16 ppm/K | 12.1 to 41.5 | 12.2 | 41.5 | missed |
| tempco_mismatch (stretch) | at most 16 ppm/K | 47.2 | | 47.7 | missed |
| psrr_worst (own row) | at least 20 dB | 29.1 to 29.8 | 11.4 | 12.0 | missed |
| psrr_dc_mismatch (own row) | at least 60 dB | 71.1 to 87.2 | 70.9 | 86.2 | met |
| supply_step (own row) | at most 10 mV | 1.94 to 2.12 | 16.1 | 17.3 | missed |
| vref_peak_startup (own row) | at most 1.30 V | 1.200 to 1.257 | 1.219 | 1.624 | missed in the 1 us ramps |
| startup_time_offset (own row) | at most 20 us | 0 to 14.9 | 0 | 10.9 | met |
| loop_phase_margin (own row) | at least 45 degrees | 67.8 to 68.7 | 65.4 | 66.3 | met |
| loop_gain_margin (own row) | at least 10 dB | 14.6 to 15.3 | 13.8 | 14.2 | met |

The DC rows move by a few tenths of a millivolt or less, because the extraction adds no resistance and the units of the schematic are the layout's. Against the run of 2026-12-24 with the earlier benches, every figure agrees within its last printed digit but two box TCs, which the temperature sweep's steps of 5 C in place of 1 C explain: `tempco` at slow_cold reads 7.00 against 7.01 ppm/K, and `tempco_untrimmed` at fast_hot 12.2 against 12.3 ppm/K. The planted fault `compensation_capacitor_small` was caught, with a phase margin of 7.7 to 8.9 degrees. Every start-up with an offset now gives its figure, the longest 10.9 us at slow_cold with -6 mV and the 1 us ramp.

The wiring's coupling capacitance costs the supply rejection 18 dB. The rejection at 1 kHz fell from 80 dB to 61 dB, and it rises with frequency from there, which points at capacitance into a node of the loop rather than at the pass device's gate. In copies of the extraction at tt, outside the benches and not kept, the least rejection was 11.4 dB as extracted, 26.2 dB with every coupling capacitor removed and those to VSS kept, and 33.0 dB with no wiring capacitance at all. Removing the coupling of any one net alone gained at most 3.8 dB: VBP, with 35 fF to VBN, gave 15.2 dB, VBN 14.7 dB, D1B 13.7 dB, GATE 12.9 dB and VDD 12.8 dB. The coupling is spread over many pairs of nets, among them D1B to VDDT (44 fF) and to VDD (30 fF), GATE to VREF (58 fF) and TAIL to NA and NB, so no single shield closes the row. The supply step and the peak of VREF in the fast ramps follow from the same coupling. The next step closes these rows on the extracted netlist.

The rows run on an extraction with capacitance only. With wiring resistance as well (`parasitics = "rc"`), the extraction held 6129 resistors, 4450 of them in the VSS net, against 308 without, and ngspice's default solver took 2 minutes 40 seconds for one operating point where KLU took 7 seconds. With KLU the `trim` bench at tt took 194 s against 24 s without resistance, and a start-up transient ran past 30 minutes. The core, which no bench simulates alone, keeps its resistance in its own extraction. The configuration sets KLU for every run: on the extraction with capacitance only, the default solver took more than 3 minutes for a trim search that KLU finished in 24 s.

## Sizing

`porcell.sizing` varied R2 and RTOP with Optuna over the `dc`, `tc` and trim figures at the three corners, on the amplifier before the repair of the supply rejection. The repair left VREF at code 16 at 1.1992 V at tt and the chosen codes at 15 to 17, so the study was not run again. The report of the study, with its best and runner-up trials and the command that made it, is `blocks/bandgap/sizing/report.md`. The study simulates the sized lengths as single devices, which the resistor units then replaced; it was not run again on the units.

## Not built yet

- The rows that the extraction misses: `psrr_worst`, `supply_step`, `vref_peak_startup` and the stretch row `psrr_10meg`, from the wiring's coupling capacitance.
- Wiring resistance in the block's rows: the extraction with resistance made a start-up transient run past 30 minutes.
- Curvature correction. The trimmed box TC is 6.25 to 6.97 ppm/K without it. At tt the bow alone, with the best slope taken out of the trimmed `tc` sweep of the sign-off run above, is 0.60 mV, or 4.7 ppm/K, against the 0.2 mV that the plan aims at. The plan's VBE/R current does not help where it is simplest to draw. `python blocks/bandgap/studies/curvature_shunt.py` puts an rppd resistor from the top of either diode group to VSS and computes the bow by hand: 0.655 mV without it, which the simulated 0.60 mV matches within 10%, and 0.659 to 0.894 mV with it across the A group or 0.668 to 0.698 mV across the B group, for lengths of 40000 to 12000 um. `tests/test_bandgap_hand.py` holds the hand model with such a shunt to ngspice: at 20000 um the shift of VREF is -17.1 mV across the A group and +13.0 mV across the B group in both, within 2%.
- The RC filter on VREF. The stretch row `psrr_10meg` reads 35.9 to 37.0 dB and misses its 40 dB by 3 to 4 dB. A larger capacitor on VREF would close it but lowers the loop's second pole: 2.7 pF gave 43.6 dB at 10 MHz at tt with the phase margin down to 54 degrees, in a copy of an earlier step of the repair.
- A start from VREF held low with the supply up. After the release VREF rises to near the supply for a few microseconds, because the compensation capacitor winds up while VREF is held. No row covers it; a clamp of D1B during the start-up would.
- The start-up's pull-down switches on and off while VREF waits near 0.9 V for the amplifier, for up to 14 us at slow_cold.
- Reliable operating points on the resistor units. The fallback of the benches measures every row, but the count study and the crossings still end some operating points at slow_cold on false points, and the trim search at slow_cold carries up to 0.2 mV of convergence error at ngspice's default tolerance. Relative tolerances of 1e-4 and 1e-5 avoided the false points in the few cases tried, outside the benches and not kept, at several times the run time; neither is in the benches.
- A planted fault for the filter of VDDT that the sign-off run catches. On the schematic, the fault failed `psrr_worst` at code 16 but not at the codes 13 to 15 that the trim chooses. Now `trim_supply_filter_bypassed` runs the trim inverters' pmos from VDD in the schematic and the layout alike, and after extraction `psrr_worst` misses its limit without the fault, so it can catch nothing.
- The B units run at a VBE of 0.59 V at 27 C, below the range that the HBT card states as fitted.
