# Converter analog cells

The converter balances charge on an integrator. A current I_IN = VIN/R flows into the summing node in every clock, and a reference current I_SW = 4 VREF/R is drawn from it in each clock in which the comparator found the integrator's output below its threshold. Over 4096 clocks the count of reference clocks is 1024 VIN/VREF, whatever R, C and the clock period are ("porcell architecture", section Converter, after "A 12-bit first-order sigma-delta ADC", sections 3.2 and 3.3). This note covers the six analog cells of the loop and `sd_analog`, which wires them as the modulator will, on the schematic. The synchronising flip-flop, the counter, the charge-balance model and the layout come with the next issues.

## Circuit

Both voltage-to-current converters are the same circuit. A PMOS-input two-stage amplifier holds the top of an rppd resistor R at its input voltage through an nmos follower, so the follower's drain carries V/R. A PMOS mirror copies that current into the output. Each side of the mirror has a cascode regulated by a PMOS common-source device in weak inversion, XMR1 and XMR2, which holds both mirror drains one equal gate-source drop below VDD. The two mirror devices therefore see the same drain voltage at every current from code 16 to code 1008, and the output's impedance is that of a regulated cascode. `vi_converter` sources I_IN = VIN/R into the summing node. `ref_converter` feeds its copy of I_REF = VREF/R into an nmos mirror of 1:4, regulated the same way by XMRN1 and XMRN2, which sinks I_SW.

The steering pair `ref_switch` sends I_SW either into the summing node or into the dummy node, so the reference mirror never turns off. The integrator's amplifier holds the summing node at V_CM with 2 pF of cap_cmim in feedback, so the input mirror's output, both sides of the steering pair and the dummy node sit at one voltage whatever the integrator's output does ("Design review of the first plan", DR-6). Its first stage is an nmos pair with a PMOS mirror load, and its second stage a PMOS device that sources each reference step's 20 uA into the feedback capacitor against an nmos sink. A Miller capacitor with an rppd resistor in series compensates it. An nmos switch across the feedback capacitor resets the output to V_CM.

The comparator is a PMOS preamplifier with nmos diode loads into a clocked latch. The latch is precharged while the clock is high and decides on the falling edge. Two inverters carry its outputs into a hold latch of two NOR gates, so the decision DEC holds through the next precharge until the flip-flop samples it on the rising edge. DEC is high when the integrator's output lies below the threshold VTH, which requests a reference clock.

`vcm_bias` takes the bandgap's IBIAS into an nmos diode on VBN, and a copy sets the PMOS bias VBP. Every bias device of the cells is a unit of one of these two diodes, so each unit carries IBIAS. A PMOS unit pair drives a replica nmos diode into V_CM, which sits above VTH by the drop on an rppd string and VTH on an nmos diode. The dummy node is held by a follower of ten replica units whose gate is the replica's, so the dummy node sits near V_CM while it carries I_SW. Capacitors hold VBN, VBP, V_CM and the follower's gate against the switching.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| all but `ref_switch` | VDD, VSS | supply | 3.0 to 3.6 V and ground |
| `vcm_bias` | VBN | in and out | the bandgap's IBIAS in, nmos bias out |
| | VBP | out | PMOS bias |
| | VCM | out | V_CM for the integrator |
| | VTH | out | the comparator's threshold |
| | DUMMY | in and out | the dummy node of the steering pair |
| `vi_converter` | VIN | in | input, 0 to VREF |
| | VBN, VBP | in | bias |
| | OUT | out | I_IN into the summing node |
| `ref_converter` | VREF | in | the bandgap's reference |
| | VBN, VBP | in | bias |
| | ISW | out | sinks I_SW |
| `ref_switch` | REF, REFB | in | steering gates, REF high sends I_SW into SUM |
| | ISW, SUM, DUMMY | in and out | the pair's sources and drains |
| `integrator` | VCM, VBN | in | reference and bias |
| | RESET | in | high resets the output to V_CM |
| | SUM | in and out | summing node |
| | OUT | out | integrator output |
| `comparator` | INP, INM | in | DEC is high while INP lies above INM |
| | VBP | in | bias |
| | CLK | in | clock, 20 MHz (50 ns) in every figure of this note; one reference clock moves the integrator's output by about 0.5 V at that clock, and further at a slower one |
| | DEC | out | decision, held from the falling edge to the next falling edge |

`sd_analog` joins them with VTH on INP and the integrator's output on INM. Its ports are VDD, VSS, VIN, VREF, REF, REFB, RESET, CLK, VBN, DEC and OUT.

## Benches

Four command benches of `blocks/converter/bench.py` run on `sd_analog`'s netlist, which holds every cell's subcircuit, and place the cells they need from it. Each holds the bias at an ideal 0.89 uA, the bandgap's IBIAS at tt, at every corner, and VREF at an ideal 1.2 V. The bandgap gives about 0.77 uA at slow_cold and 1.10 uA at fast_hot ("Bandgap reference", section Start-up). Every bias current of the cells, V_CM and VTH move with it, so the figures at those two corners are not those of the cells on the bandgap. Each prints its figures as `name = value`.

| bench | what it runs | figures |
|---|---|---|
| `converters` | an operating point and a DC sweep of VIN from code 16 to code 1008 in steps of 8 codes, both converters' outputs held at V_CM by ideal sources; the converter's resistor string alone on the same sweep; the integrator in reset and the comparator decided, each on its own supply | `vi_nonlinearity_lsb`, `resistor_nonlinearity_lsb`, `i_in_fs_ua`, `i_ref_ua`, `i_sw_ua`, `ref_ratio`, each cell's current, `vcm_v`, `threshold_below_vcm_v` |
| `step` | 16 clocks after a reset of two, at codes 16, 256, 512, 768 and 1008, the steering pair driven by the bench in the clocks that an ideal loop would choose, the first forced at clock 2 so that code 16 has a step; a 0 V source between the summing node and the steering pair | each code's mean step charge, `charge_inl_lsb`, `charge_spread_pct`, `excursion_mv` |
| `comparator` | the comparator with INP at 1.1 V and INM stepped while the clock is high, overdrives of 1, -1, 1, -1, 10 and -10 mV after a preset of -10 mV | `decision_ns`, `decision_10mv_ns`, `time_constant_ns` |
| `clocks` | 64 clocks of `sd_analog` at code 1008 after a reset of two, with the bench's flip-flop (D = DEC AND NOT Q, on the rising edge, from XSPICE digital models); then a DC sweep of the integrator amplifier's input about V_CM | `seconds_per_clock`, `out_min_v`, `out_max_v`, `swing_low_v`, `swing_high_v`, `window_margin_mv`, `cells_current_ua`, `reference_clocks` |

A step's charge is the current through that 0 V source from 5 ns before the step to the end of the clock after it. The count goes as the code over the step charge, so `charge_inl_lsb` is the end-point nonlinearity, over the five codes, of the code times the mean charge over each code's charge. It is what a step charge that moves with the code would add to the transfer's INL. The decision time runs from the falling clock edge to the decision within 10% of its rail, and a decision of the wrong sense or one that settles after the next rising edge fails the run. The swing is the output range over which the amplifier's gain from its input stays at 40 dB or more.

## Sizes

The sizes are in `blocks/converter/sizing/sizes.toml`, and `blocks/converter/sizing/parameters.toml`, which the study writes, overrides the five that it varies. Widths and lengths are in um. A bias unit is an nmos of 1 / 4 on VBN or a PMOS of 2 / 4 on VBP, so each carries IBIAS, 0.89 uA at tt; the integrator's tail and sink are units of the nmos length with widths of their own.

| cell | device | size |
|---|---|---|
| both converters | resistor R | 24 rppd units, 1 wide and 38.65 long, 10 kOhm each at typical |
| | amplifier | tail 2 PMOS bias units; pair PMOS 8 / 2; load nmos 14.5 / 2; second stage 2 nmos units of the load against 2 PMOS bias units; Miller capacitor 8 cap_cmim units of 5 square, 0.31 pF |
| | follower | nmos 20 / 1 |
| | PMOS mirror | 6 / 12 each side; cascodes 8 / 1; regulators 10 / 1 on one nmos bias unit each |
| `ref_converter` | nmos mirror, 1:4 | one unit of 2 / 2 against four; cascodes 4 / 1 in the same count; regulators 20 / 1 on one PMOS bias unit each |
| `ref_switch` | steering pair | nmos 4 / 0.45 each |
| `integrator` | first stage | tail 4 units of 1.7 / 4; pair nmos 10 / 1; load PMOS 4 / 2 |
| | output stage | PMOS 18.5 / 1; sink 28 units of 0.7 / 4, about 17 uA |
| | compensation | 4 cap_cmim units of 5 square in series with one rppd unit |
| | feedback capacitor | 10 cap_cmim units of 11.5 square, 2.00 pF at typical |
| | reset switch | nmos 2 / 0.45 |
| `comparator` | preamplifier | tail 4 PMOS bias units; pair PMOS 8 / 1; diode loads nmos 2 / 2 |
| | latch | nmos and PMOS 2 / 0.45, tail two of them; precharge PMOS 1 / 0.45 |
| | inverters and NOR gates | PMOS 2 / 0.45, nmos 1 / 0.45 |
| `vcm_bias` | bias diodes | nmos 1 / 4, PMOS 2 / 4, each with 4 cap_cmim units of 5 square |
| | V_CM and VTH | 2 PMOS bias units into a replica nmos 2 / 1, 22 rppd units and an nmos diode 1 / 6; 4 cap_cmim units on V_CM and on the replica's gate |
| | dummy node | follower of 10 replica units, one nmos bias unit as its sink |

## Sizing

`python -m porcell.sizing blocks/converter/sizing/study.py --trials 36 --workers 6 --seed 1 --engine optuna --out blocks/converter/sizing` varied the integrator's sink and tail widths, its output device's width, the converter amplifier's load width and the PMOS regulators' width over six decks: at each corner a DC deck with the converters' transfer into V_CM and the current of every cell but the comparator, and a transient of the step bench's circuit at codes 16 and 1008 side by side. The objective was the largest of the three corners' currents. The limits were the converter's nonlinearity at 0.2 LSB, the summing node's excursion at 250 mV, a step's mean charge changing by at most 0.02% from code 16 to code 1008, and I_SW within 17 to 23 uA, which refuses an operating point with a branch off.

Trial 33 won: sink 0.7, tail 1.7, output device 18.5, load 14.5 and regulators 10 um wide. It met every limit but the charge's change at fast_hot, -0.033%; no trial of the 36 met that one (the study's report, "Best trials"). Its largest current was 65.5 uA at fast_hot, without the comparator and with I_SW drawn from an ideal source.

Two limits came from earlier runs of the study that were not kept. With the sink's range starting at 0.4 um, a run chose 0.45 um with a tail of 0.6 um. The step bench then read 331 mV of excursion at fast_hot, and the `clocks` bench's loop stopped there with a timestep too small. Another run's best trial read 30 uA at tt where its neighbours read about 53 uA, an operating point of its own that the DC deck's supply current alone rewarded. The ranges now start at a sink of 0.6 um and a tail of 0.8 um, and I_SW is a limit.

## Hand calculations against simulation

`python -m blocks.converter.hand` computes each kind of figure by hand from the kit's rppd and cap_cmim cards and from operating points, and prints it beside the benches' figure at tt. Its report, "Converter hand figures", has the run below.

| figure | hand | simulated | ratio |
|---|---|---|---|
| I_IN at code 512, VIN/R from the rppd card | 2.500 uA | 2.500 uA | 1.000 |
| reference step charge, 4 VREF/R times 50 ns | 1.000 pC | 0.9988 pC | 1.001 |
| integrator output step, charge over C_f from the cap_cmim card | 0.4995 V | 0.4989 V | 1.001 |
| latch time constant, C / gm of the PMOS pair at the metastable point | 0.212 ns | 0.267 ns | 0.79 |
| summing node's peak, from the output stage's gm and gate capacitance | 209 mV | 182 mV | 1.15 |
| summing node's offset while the output ramps, gm1 / Cc | 24.1 mV | 29.8 mV | 0.81 |

The latch's nmos sources sit on the input devices' drains, which act as current sources at the metastable point, so the nmos add almost nothing to the regeneration; with them the time constant from C / gm comes out four times too fast. The summing node's peak comes from the first nanoseconds of a step: the feedback and Miller capacitors carry the step to the output and to the output device's gate, and both fall until that device carries I_SW. The first stage slews at four times the ramp that a step asks of the output, so slewing does not set the peak. The tests in `tests/test_converter_hand.py` hold each comparison to its tolerance.

## Figures

`signoff run signoff/converter.toml` ended SIGNOFF OPEN with the figures below, every row with IBIAS held at 0.89 uA, in a run on 8 cores of the tree of commit cfe60d3, and with the same figures in the CI runs at cfe60d3 and 8dd89f7. Every row ran on the schematic, since no cell has a layout. The mismatch row ran 30 samples at tt.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `vi_nonlinearity` | at most 0.25 LSB | 0.027 | 0.009 | 0.152 |
| `threshold_offset` | 0.3 to 0.5 V | 0.403 | 0.435 | 0.371 |
| `ref_ratio` | 3.98 to 4.02 | 4.0000 | 4.0000 | 4.0000 |
| `summing_node_charge` | at most 0.05 LSB | 0.010 | 0.004 | 0.156, missed |
| `summing_node_step` | at most 300 mV | 182 | 173 | 226 |
| `comparator_decision` | at most 25 ns | 4.66 | 5.00 | 5.20 |
| `cells_current` | at most 85 uA | 86.7, missed | 81.3 | 93.2, missed |
| `integrator_window` | at least 0 mV | 646 | 741 | 484 |
| `ref_ratio_mismatch`, stretch | sigma over mean at most 0.5% | 2.7%, missed | | |

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_REF, uA | 5.000 | 4.567 | 5.469 |
| I_SW, uA | 20.00 | 18.27 | 21.88 |
| V_CM, V | 1.495 | 1.583 | 1.402 |
| step charge at code 512, pC | 0.9988 | 0.9116 | 1.0939 |
| resistor string's own nonlinearity, LSB | 0.0005 | 0.0005 | 0.0005 |
| comparator decision at 10 mV, ns | 4.05 | 4.33 | 4.50 |
| latch time constant, ns | 0.267 | 0.291 | 0.300 |
| integrator output, lowest and highest over 64 clocks, V | 0.715, 1.546 | 0.810, 1.579 | 0.563, 1.586 |
| amplifier swing at 40 dB, V | 0.068 to 3.189 | 0.070 to 2.891 | 0.079 to 3.475 |
| reference clocks in 64 at code 1008 | 15 | 15 | 15 |

The rppd card's own terms bend the resistor's current by 0.0005 LSB over the range, so the converter's nonlinearity is its amplifier's and its mirror's. The integrator's extremes at every corner lie inside its swing at slow_cold, 0.070 to 2.891 V, by 0.49 V or more. Over 30 mismatch samples at tt, the converter's nonlinearity reads 0.039 to 0.674 LSB, median 0.28, against 0.027 without mismatch; no row holds it under mismatch yet, and the locked `inl_mismatch` row allows 2 LSB for the whole converter.

## Current

| cell | tt, uA |
|---|---|
| `vi_converter` at mid-scale | 10.5 |
| `ref_converter` | 17.3 |
| `integrator`, in reset | 24.1 |
| `comparator`, decided | 3.7 |
| `vcm_bias` | 3.7 |

These are the `converters` bench's operating point in the same runs. I_SW, 20 uA, comes from VDD besides, through the integrator's output device or the dummy node's follower. Over 64 clocks at code 1008 the cells draw 86.7 uA at tt and 93.2 uA at fast_hot, against the plan's 85 uA of targets. As a second calculation at tt, the table's 59.3 uA, I_SW and the input converter's 5 uA more at code 1008 than at mid-scale make 84.3 uA, 3% under the transient's average, which also carries the comparator's switching. The integrator holds most of the excess. Its class-A output device must source each reference step's 20 uA into the feedback capacitor, so its gate swings far while its sink stands at about 17 uA, against the plan's 12 uA for the whole integrator. With a sink of 0.45 um, 11 uA, the loop stopped at fast_hot (Sizing, above); a class-AB output stage that sources the step without a standing current would meet the target. The specification's limit, 200 uA for the whole converter at every corner, leaves room: the bandgap's sizing study gave it 14 to 19 uA over the corners.

## Step charge at fast_hot

At tt and slow_cold a reference step's charge moves by under 0.004% from code 16 to code 1008. At fast_hot it falls by 0.045% from code 16 to code 1008, which gives 0.156 LSB against the row's 0.05. In the `step` bench's waveforms at fast_hot the difference between codes 16 and 1008 builds up while the step is in and at its turn-off, not after the window; doubling the window to four clocks moved the figure by about 10%. Halving the time step to 0.125 ns moved it by 2%, but tightening reltol to 1e-4, abstol to 1e-13 and chgtol to 1e-16 brought it from 0.107 to 0.066 LSB on one sizing, so part of the figure is numerical. I_SW at DC does not move with VIN (to 1 part in 10^9 over the sweep), and the summing node sits 14 mV further from V_CM at code 1008 than at code 16 before a step at fast_hot, against 8 mV at tt. These runs were made on earlier sizings with the `step` bench at fast_hot; none of the following brought the figure under 0.05 LSB at fast_hot, and the cause is not found.

| attempt | charge nonlinearity at fast_hot |
|---|---|
| steering pair 1 or 2 um wide in place of 4 | 0.108, 0.138 |
| reference mirror of 4 / 4, 6 / 6, 8 / 8 or 12 / 12 in place of 2 / 2 | 0.150, 0.146, 0.155, 0.10 to 0.14 |
| 8 or 24 capacitor units on the reference mirror's drain | 0.149, 0.276 |
| integrator: Miller capacitor 6 units, resistor 2 units, sink 0.8 um, in turn and together | 0.061 to 0.211 |

## Reference mirror

The reference mirror's ratio spread under mismatch, 2.7% sigma over mean at tt, moves the converter's gain and misses its stretch row. Mirror devices of 12 / 12 narrowed it to 0.37% in a run on an earlier sizing, but made a step's charge move with the code at fast_hot: 0.10 to 0.14 LSB against 0.014 with 2 / 2 on the same sizing. The large gate node of the mirror is kicked at each step and recovers over about 200 ns, so a step's charge can depend on the steps before it. The mirror stays at 2 / 2, since the charge bends the transfer and the ratio only scales it.

## Cost per clock

The `clocks` bench runs 66 clocks, two of them in reset, of `sd_analog`: 144 sg13_hv devices, 71 rppd and 46 cap_cmim, with the bench's flip-flop in XSPICE, one thread, steps of at most 0.5 ns. ngspice's analysis time gave 0.74 s a clock at tt and 0.73 s at the other corners in the CI run of the commit that added the cells, on 2 cores. The sign-off run above on 8 cores gave 0.84 s at tt, and an earlier run of the same sizes 1.08 s while other runs shared the machine. That is 2.8 to 4.1 ms a device a clock, against the plan's 6.6 ms. The CI time plan compares it with the plan's figures for `sd_core`.

## Open

- The rows `summing_node_charge` at fast_hot and `cells_current` at tt and fast_hot, above.
- The stretch row `ref_ratio_mismatch`, and the converter's nonlinearity under mismatch, above.
- The synchronising flip-flop, the counter, `sd_modulator`, `sd_core` and `sd_adc`, the charge-balance model and the binding rows' benches come with the next issues, and so do the layout and its rows after extraction.
- `vcm_bias` takes one of the bandgap's two IBIAS outputs; the other is not used yet.
