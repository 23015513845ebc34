Design review findings
======================

This page is the project's own table of the findings of the design review of
the first plan ("Design review of the first plan", DR-1 to DR-9, and its
second round, DR-10 to DR-15, DR-16 of the block layouts, and DR-18, DR-21 and DR-22 of its third
round), of the cases of the second review of the plan
("Cases from a second review of the plan") and of a review of the bandgap's
schematic and the primitives (RV-1 to RV-9). For each finding it gives the failing case, the fix that the
plan adopted and the test or run that covers it. For each case it gives the
rule that the design of its part must follow. The plan that these fixes shaped
is "porcell architecture".

State of the repository
-----------------------

The repository holds the primitives (sg13_hv current mirrors, the
differential pair, guard rings, the npn13G2 arrays and the rppd and cap_cmim
arrays, with their test cells), the bandgap's schematic, its layout, its
sizing study and its benches, and the converter's analog cells on the
schematic with their sizing study and benches. The converter's flip-flop,
counter, layout and the charge-balance model ``porcell.adc`` are not built
yet. The bandgap's figures quoted below come
from ``signoff run signoff/bandgap.toml`` on the schematic, before the
layout, and from the studies that the bandgap design note names; its
figures after extraction are in that note.

Findings of the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - At tt the npn13G2 model card puts the zero-TC point of the core near
       1.05 V, below the 1.15 V minimum of VREF. The planned ratio R2/R1 of
       10 reached 1.23 V only at about 515 ppm/K.
     - serious
     - The core runs at its zero-TC point, and an rppd divider of gain near
       1.15 in the amplifier's feedback sets VREF near 1.20 V.
     - The ``dc`` and ``tc`` benches at tt, slow_cold and fast_hot give VREF
       within 1.15 to 1.25 V and a box TC of at most 16 ppm/K in one design.
       The design note's calculated V_CORE agrees with simulation within 2%.
       The ``hbt_ratio_1to1`` fault follows.
     - Partly. On the schematic, VREF lies within 1.1983 to 1.2007 V and
       the box TC within 4.93 to 6.58 ppm/K at the three corners. The core
       node sits at 0.907 V with a divider gain of 1.149, and the hand
       calculation of VC agrees with simulation within 0.1%. The rows wait
       for the layout, and the ``hbt_ratio_1to1`` fault for the layout.
   * - DR-2
     - The HBT and rppd corners shift VBE by a pure PTAT slope, which tilts
       VREF to 17 to 25 ppm/K at slow_cold and to 31 ppm/K where res bcs
       meets hbt wcs. No fixed resistor ratio holds every corner, and
       curvature correction cannot remove a slope.
     - serious
     - A 5-bit PTAT trim of about +/-4% switches taps of R2 from the same
       rppd array. Every bench trims at 27 C before it measures. The rows
       ``trim_range`` and ``trim_range_mismatch`` hold the trim margin, and
       the amplifier is sized for the offset that the trim cannot correct.
     - After the trim search, ``tc`` and the converter's drift hold 16 ppm/K
       and 2 LSB at slow_cold, fast_hot and the two crossings of passives
       against HBTs.
     - Partly. After the trim the box TC is 4.93 to 6.58 ppm/K at the three
       corners and 4.82 to 5.55 ppm/K at the six crossings of passives
       against HBTs, all on the schematic (``blocks/bandgap/studies/crossings.py``).
       The trim LSB was widened after a 300-sample run left one sample at
       the end of the range. The converter's drift waits for the converter.
   * - DR-3
     - The kit's mismatch card varies IS by 10% in each npn13G2 instance.
       With one A unit against eight B units, sigma(VREF) is about 31 mV
       against a 50 mV margin, so 30 samples would almost surely hold one
       outside the window.
     - serious
     - The bandgap uses 4 A units against 32 B units in a 6 x 6 core, with A
       on the centroid and a ring of 28 dummies, from the generator of
       ``hbt_array_1x8``. The amplifier's input devices are near 40 um2 each.
     - ``vref_mismatch`` and ``trim_range_mismatch`` with 30 samples. A
       300-sample study outside CI agrees with the calculated sigma(VREF)
       within 20%.
     - Partly. The 4:32 array ``hbt_array_4x32`` passes drc and lvs in the
       primitives sign-off, and its delta VBE against two single devices is
       the row ``hbt_delta_vbe_4x32`` there (RV-4). On the schematic, 30
       samples give VREF of 1.1982 to 1.2018 V and a trim margin of at least
       9 codes. A 300-sample trim
       run gave sigma(VREF) at code 16 of 15.04 mV against 15.57 mV by hand,
       and a least margin of 4 codes. The rows wait for the layout.
   * - DR-4
     - At slow_cold a start-up released at VREF = 0.5 V leaves about 0.17 nA
       in each branch. The amplifier then sees 0.23 mV, and an offset of
       0.3 mV holds the loop with no current. An amplifier biased from the
       PTAT legs would have no bias at all.
     - serious
     - The start-up releases on a mirrored leg of the core current of about
       0.4 uA. The amplifier's bias does not depend on the core until then.
     - ``startup`` at every corner with ramps of 1 us and 100 us. The corner
       study adds +6 mV and -6 mV in series with the amplifier input and a
       start from VREF = 0.55 V with the supply up. Each case settles within
       20 us.
     - Partly. The start-up releases on one eighth of the pass current
       against a threshold from a bias that does not depend on the core.
       The ``startup`` rows settle within 12.5 us on the schematic. The
       project's own row ``startup_time_offset`` adds +6 and -6 mV at the
       amplifier input after the trim and settles within 14.0 us at every
       corner. All 18 start-up cases of the corner study at code 16, with
       ramps and with VREF held at 0.55 V until a release, settle within
       14.2 us, after the repair of DR-10 and DR-11. The rows wait for the
       layout.
   * - DR-5
     - With the comparator latch and the synchronising flip-flop on the same
       clock edge, the reference acts one clock late and each threshold
       crossing gives two reference steps. Of the 993 specified codes 43 go
       missing and the integrator leaves its window.
     - serious
     - The latch is strobed on the falling edge and the flip-flop drives the
       steering pair from the next rising edge. ``porcell.adc`` steps the
       loop clock by clock with the latency measured in the 64-clock
       transients. The row ``single_pulses`` holds the longest run of
       reference clocks at 10% of full scale to one.
     - The transients report latency and integrator extremes at every
       corner. A deliberate test-bug patch that adds one clock of latency to
       the model fails the DNL check. The corner study converts 20.5 mV and
       21.7 mV at transistor level.
     - Open. The comparator decides on the falling edge, within 4.7 to 5.2
       ns at 1 mV of overdrive on the schematic (own row
       ``comparator_decision``), and the ``clocks`` bench runs the cells in a
       loop with a flip-flop of the bench on the rising edge. The product's
       flip-flop, the charge-balance model ``porcell.adc`` and the
       ``linearity`` bench come next, and the corner study after them. R2-1
       below adds to it.
   * - DR-6
     - The steering node carries 10 to 25 fF. In a passive integrator it
       follows the integrator at each reference step, so the charge of a step
       depends on the code and the transfer bows by 0.5 to 2.5 LSB of INL. A
       model fed with one step charge shows none of it.
     - serious
     - An active integrator holds the summing node at V_CM, so the mirror
       outputs and both sides of the steering pair stay at one voltage. The
       model takes the step charge at codes 16, 256, 512, 768 and 1008, and
       the bench reports the extracted capacitance of the steering node.
     - The step charges at those five codes agree within 0.02%. In the corner
       study, transistor-level conversions near codes 16, 512 and 1008 match
       the model within one count.
     - Partly. The integrator is active, and the ``step`` bench takes the
       charge of a reference step at the five codes (own row
       ``summing_node_charge``, at most 0.05 LSB). On the schematic the
       charges agree within 0.004% at tt and slow_cold and within 0.045% at
       fast_hot, where the row misses at 0.156 LSB and stands in the pending
       list. The steering node's extracted capacitance waits for the layout,
       and the model and the corner study for the next issues.
   * - DR-7
     - At equal branch currents the npn13G2 card gives a delta VBE 1.9 to
       3.7% above (kT/q) ln 8, from NF and its Early term. A row measured
       against that ideal tests the device model, and no layout could meet
       its 1% limit.
     - serious
     - The ``hbt`` bench compares the array's delta VBE with two single
       npn13G2 devices at the same currents in the same deck, so the figure
       is what the layout adds. The 1% limit stays.
     - ``hbt`` at the three corners. A test compares the single-device pair
       with NF (kT/q) ln 8 computed from the card, within 0.2%.
     - Closed for both arrays. The ``hbt`` and ``hbt_4x32`` benches of the
       primitives sign-off read the extracted ``hbt_array_1x8`` and
       ``hbt_array_4x32`` against the single pair at the three corners. The test of the bench's sense compares the single pair
       with NF (kT/q) ln 8 at 27 C, with the card's reverse Early term added,
       within 0.2%. Without that term the pair sits 0.54% above
       NF (kT/q) ln 8, which is the deviation this finding describes.
   * - DR-8
     - An 800-transistor sg13_hv test switching every clock took 5.3 s a
       clock in ngspice with the kit's PSP models. Three full conversions of
       ``sd_adc``, the planned power runs and the model's transients add up
       to about 14,900 clocks, well over an hour on 2 cores.
     - serious
     - Linearity, supply and drift run on ``sd_core``. The ``power`` bench
       runs 64 clocks of ``sd_adc``, and ``counting`` runs one 4096-clock
       conversion of ``sd_core`` at tt in CI. The counter's logic is tested
       against its Verilog model in short runs. A time plan per step is kept
       from measured runs.
     - The cost per clock of ``sd_core`` and ``sd_adc`` is measured when the
       converter is first simulated. The first whole CI run on 2 cores ends
       within 60 minutes.
     - Partly. The CI time plan (``doc/ci_budget.md``) records the measured
       minutes of the first steps and the cost per clock of the converter's
       analog cells, 0.84 to 1.08 s a clock at tt for 261 devices. The cost
       of ``sd_core`` and ``sd_adc`` waits for their schematics.
   * - DR-9
     - The planned checks at VREF/2 and at 0.6 V both expect 512. A transfer
       mirrored about mid-scale gives the same codes with the same DNL and
       INL, so a swapped sense goes unseen.
     - moderate
     - The model is checked at VREF/8 against 128 and at 3 VREF/4 against
       768, each within one count. The full conversion runs at VREF/4.
     - A deliberate test-bug patch that reverses the model's input axis
       fails the model check test.
     - Open. Covered by the charge-balance model ``porcell.adc`` and its
       tests, listed as ``porcell:study:model_checks``.

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-10
     - Rejection was 70.9 dB only below about 20 Hz, 0 dB at 100 kHz and a
       gain of +15.6 dB at 1.1 MHz at tt. A 100 mV supply step in 10 ns
       moved VREF by 638 mV. The Miller capacitor tied the pass device's
       gate to the first stage, so the gate did not follow VDD.
     - serious
     - The second stage drives a diode-connected PMOS that the pass device
       mirrors, through a cascode whose gate sits on VREF, with the dominant
       pole on the first stage's output. The amplifier's bias no longer
       depends on VDD, the trim inverters run from a filtered supply, and a
       1.35 pF capacitor sits on VREF.
     - Own rows ``psrr_worst`` (at least 20 dB from DC to 10 MHz) and
       ``supply_step`` (at most 10 mV) at three corners. The fault
       ``trim_supply_filter_bypassed`` fails ``psrr_worst``.
       ``blocks/bandgap/studies/supply_check.py`` measures both figures a second
       way.
     - Met on the schematic, 26.9 to 30.5 dB and 1.82 to 2.44 mV. The fault
       is caught at 17.7 dB. After extraction, in the sign-off run of
       2026-12-24 on the layout, ``psrr_worst`` reads 11.4 to
       12.0 dB and ``supply_step`` 16.1 to 17.3 mV, from the wiring's
       coupling capacitance; both stand in the pending list, and the fault
       can catch nothing while the row fails without it.
   * - DR-11
     - During a 1 us supply ramp VREF peaked at 3.26 V at tt and 3.55 V at
       fast_hot and stayed above 1.25 V for 3.4 to 3.9 us. The start-up
       never acted, and ``startup_time`` counts from the end of the ramp.
     - serious
     - The same repair. The diode holds the pass device's gate near VDD
       during the ramp, so the pass device stays off until the second stage
       or the start-up turns it on. A weak PMOS driven by the start-up's
       sense node charges the first stage's output while the start-up acts.
     - Own row ``vref_peak_startup`` (at most 1.30 V over both ramps) at
       three corners, and the offset start-up study run again with the
       capacitor on VREF in place.
     - Met on the schematic, 1.203 to 1.258 V. The offset study's 18 cases
       settle within 14.2 us. After a release from VREF held at 0.55 V,
       VREF rises to the supply for a few microseconds, which no row
       covers; the design note lists it. After extraction, in the same
       run, the 1 us ramps reach 1.43 to 1.62 V, and the row stands in the pending list.
   * - DR-12
     - The trim switches' gates sit at VDD, so DC rejection moved with the
       code, from 68.3 dB at code 0 to 85.7 dB at code 31 at tt. The
       ``psrr`` bench ran only at the codes 15 to 17 that the corners pick.
     - moderate
     - Own row ``psrr_dc_mismatch`` over 30 samples, each at its own trimmed
       code.
     - The row, at tt with 30 samples.
     - Met on the schematic, 70.2 to 83.0 dB over 30 samples whose trim
       margins run from 9 to 15 codes. The row waits for the layout.
   * - DR-13
     - At 6.6 ms a device a clock ``sd_core`` costs about a second a clock,
       so a 4096-clock conversion at tt takes over an hour; ``power`` and
       ``linearity`` overran their shares and ``pins`` had none.
     - serious
     - CI converts 512 clocks of ``sd_core``, the corner study all 4096 at
       every corner; ``linearity`` uses 16-clock transients, ``power`` 32
       clocks; the cost per clock is measured with the analog cells, before
       the loop.
     - The ``clocks`` bench: 64 clocks of ``sd_analog`` with the bench's
       flip-flop at tt, one thread, and its cost per clock in
       ``doc/ci_budget.md``; the first whole CI run with the converter.
     - Partly. The cost per clock of the analog cells is measured (the
       converter's design note, "Cost per clock"); ``sd_core`` waits for the
       loop's flip-flop.
   * - DR-14
     - With the AND NOT rule a loop model gives DNL 0 and runs of one at any
       latency, so a latency patch cannot fail and ``pulse_run_max`` is one
       by construction; only the integrator's excursion grows.
     - moderate
     - ``linearity`` prints the suppressed requests and the integrator's
       extremes; the latency patch fails through the extremes against
       transistor level, and a second patch drops the rule as well.
     - Both patches, and the suppressed requests counted at codes 16 to
       1008.
     - Open. The ``clocks`` bench prints the integrator's extremes at
       transistor level with a flip-flop of the bench that keeps the rule;
       the model and the patches come with the loop.
   * - DR-15
     - With the threshold at V_CM, code 16 with bcs passives lifts the
       integrator's output to V_CM + 0.61 V, past the window's top.
     - serious
     - The threshold lies near V_CM - 0.4 V and the window runs about
       V_CM - 0.65 V to V_CM + 0.25 V.
     - The integrator's extremes at codes 16 and 1008 at every corner lie
       inside the amplifier's measured swing.
     - Partly. ``vcm_bias`` sets VTH below V_CM by the drop on an rppd
       string, held by the own row ``threshold_offset``. The ``clocks``
       bench gives the extremes at code 1008 at three corners against the
       amplifier's swing at 40 dB of gain, held by the own row
       ``integrator_window``. Code 16 waits for the ``linearity`` bench.

Unit count of resistor strings
------------------------------

This finding of the "Design review of the first plan" concerns the block
layouts, which place several primitive arrays as subcells of one top cell.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 22 14

   * - id
     - failing case
     - fix
     - covered by
     - status
   * - DR-16
     - The sign-off tool's LVS merges series resistors and compares the
       merged value within 1%. It does not count resistor units, so a
       string of about 300 units can lose one unit unseen.
     - The project's own centroid check counts each group's units against
       the schematic when given ``--schematic``. The layout count of a group
       is its number of marker boxes through the whole hierarchy, with every
       placement of a cell counted. The schematic count is its number of
       ``X<G>_<n>`` instances in the ``.subckt`` named after the top cell,
       with those of every subcircuit that it places, once for each instance,
       compared without regard to case. Any difference fails, and so does a
       group found on one side only. A netlist that is missing or unreadable,
       or that has no such ``.subckt``, fails as well. The dummy group is not
       counted. The check also reports each array cell of a block layout on
       its own, in that cell's coordinates.
     - ``test_unit_count_of_a_long_group`` in ``tests/test_centroid.py``,
       where 80 units against 80 pass and 79 against 80 and 80 against 79
       fail. ``test_group_on_one_side_only_fails``,
       ``test_bad_netlists_fail``, ``test_nothing_to_count_fails``,
       ``test_schematic_read_without_regard_to_case``,
       ``test_layout_groups_differing_only_in_case_fail``,
       ``test_cell_placed_twice_is_checked_once`` and
       ``test_command_line_with_schematic`` cover the rest of the count.
       ``test_arrays_in_subcells_are_checked_apart``,
       ``test_worst_group_across_arrays``,
       ``test_array_cell_may_place_unit_cells`` and
       ``test_nested_arrays_fail`` cover the arrays of a block.
       ``test_a_unit_taken_from_the_longest_string_fails`` in
       ``tests/test_bandgap_layout.py`` takes one of the 94 units of RBOT
       out of the generated ``bandgap_core`` layout, and the count fails.
       ``test_units_of_a_placed_subcircuit_count_once_for_each_instance``
       and ``test_a_subcircuit_that_places_itself_fails`` cover the count
       through subcircuits, and ``test_a_unit_missing_from_the_pass_mirror_fails``
       in ``tests/test_bandgap_block_layout.py`` takes a unit's marker out of
       the generated ``bandgap``.
     - Done for ``bandgap_core`` and ``bandgap``, whose units
       ``make check-layout`` counts against their netlists, the core's
       units inside the block's count. The primitives' test
       cells are not counted, because their netlists name units in the form
       ``xra1``, which the count does not read as units.

Findings of the third round
---------------------------

These findings of the "Design review of the first plan" concern what the
bandgap's sign-off costs, now that its rows run on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-18
     - The bandgap's start-ups did not fit its 40 processor minutes. A
       start-up with an offset took 1408 s at tt against 53 s without it,
       because the source in series with the input pair's gates made each
       time point cost about 25 Newton iterations instead of 4, and the
       transients ran 60 us past the ramp.
     - serious
     - ``startup_offset`` adds the offset to the threshold (``delvto``) of
       each unit of the input device on NA, which changes no net. The
       start-ups end 25 us after the ramp, with steps of at most 20 ns or a
       thousandth of the ramp. ``supply_step`` holds each level for 10 us
       in place of 30 us. The trim search evaluates about seven codes in
       windows about a guess, in place of all 32.
     - ``blocks/bandgap/studies/offset_cost.py`` measures the iterations
       of each way of inserting the offset and compares the start-up's
       figures with the source and with the threshold at +6 and -6 mV.
       ``test_the_threshold_shift_acts_as_the_gate_moved_by_the_offset``
       compares the two ways on a kit pmos. The CI time plan gives each
       bench's processor time a run and its count of runs from the CI run
       that it names.
     - Done, but for two runs. In the CI run of 2026-12-25 on 2 cores,
       recorded in the CI time plan, the bandgap's bench runs summed to
       31.4 processor minutes and every start-up with an offset gave its
       figure, 0 to 10.9 us. Two of those twelve runs, +6 mV with the
       100 us ramp at tt and at slow_cold, cost 1.57 and 1.46 times the
       same start-up without the offset, against at most 1.5; the trim
       takes them to code 0, where the slow ramp costs more Newton
       iterations without any offset too.
   * - DR-21
     - The merged bench's sweep at code 16 feeds only the stretch row
       ``tempco_untrimmed``, read at the corners. In a sample it would cost
       time, and a false operating point in it would void the sample's
       ``vref_mismatch`` and ``trim_range_mismatch``.
     - moderate
     - ``trimmed`` runs the sweep at code 16 only where ``SIGNOFF_SEED``
       is empty, which signoff gives the corners.
     - ``test_a_sample_prints_no_untrimmed_figure_and_a_corner_does`` and
       ``test_trimmed_needs_to_know_a_sample_from_a_corner`` in
       ``tests/test_bandgap_bench.py``.
     - Done. In the same run the 30 samples of ``trimmed`` printed no
       untrimmed figure and the three corners did.
   * - DR-22
     - The locked pending list held ``bandgap:faults:*``, which covered
       ``compensation_capacitor_small``, caught at 7.7 to 8.9 degrees. Had
       the layout lost the catch, signoff would have reported OPEN and CI
       passed.
     - moderate
     - The locked list names only
       ``bandgap:faults:trim_supply_filter_bypassed``, and so does
       ``signoff/pending``.
     - ``signoff lock``, which fails on a pending row for any other
       bandgap fault, and the fault check of every whole sign-off run.
     - Done. In the same run ``signoff lock`` passed, and the fault check
       caught ``compensation_capacitor_small`` at 7.7 to 8.9 degrees.

Findings of the review of the bandgap schematic and the primitives
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - RV-1
     - The design note said that the start-up draws no current once
       started. XMSENSE and XMTH carried 0.48 to 0.62 uA at every corner.
     - minor
     - The note now gives the start-up's standing current. The
       ``supply_current`` row always included it.
     - The design note's start-up section.
     - Closed.
   * - RV-2
     - ``cmim_array`` refused every non-square unit, because the kit's
       PCell draws TopMetal1 around the Vmim grid and so reaches past the
       MIM by different margins on the two axes.
     - moderate
     - The array checks that each axis is centred instead of one margin for
       all four sides. Rectangular units passed the kit's DRC in ten arrays.
     - ``tests/test_generator_inputs.py``, with 10.01 x 10 um and other
       units in both orientations, and the Vmim enclosure of TopMetal1.
     - Closed.
   * - RV-3
     - A NaN or infinite size reached the generators and failed with a bare
       ValueError, or not at all.
     - minor
     - Every generator refuses a size that is not a finite number with the
       library's own error, naming the parameter.
     - ``tests/test_generator_inputs.py``, NaN, +inf and -inf for each
       numeric parameter of each generator.
     - Closed. A very large finite size still ends in an OverflowError.
   * - RV-4
     - No bench measured ``hbt_array_4x32``, the bandgap's own array.
     - moderate
     - The bench ``hbt_4x32`` compares its delta VBE with two single
       npn13G2 devices at the bandgap's unit currents, with an own row at
       the 1% limit.
     - Row ``hbt_delta_vbe_4x32`` of the primitives sign-off, and stand-ins
       with a B unit missing, the groups swapped and an emitter resistance
       just past the limit.
     - Closed. The extracted netlist carries no wire resistance for the
       array, so the figure is near zero and checks unit count and wiring.
   * - RV-5
     - The tests of the post-scripts started them with a bare ``python3``
       and read only the exit code, so an import crash passed.
     - minor
     - They start with the test's own interpreter and read the message.
     - ``tests/test_benches.py`` and ``tests/test_passives.py``.
     - Closed.
   * - RV-6
     - ``hbt_peak_v`` took the larger of V(NA) and V(NQ), but its stand-in
       always had NA above NQ, so reading NA alone went unseen.
     - minor
     - A case with each node the larger.
     - ``tests/test_bandgap_bench.py``.
     - Closed.
   * - RV-7
     - ``porcell.figures.read`` kept an earlier value when a later line
       named a wanted figure without a value.
     - moderate
     - Such a line fails the read.
     - ``tests/test_figures.py``.
     - Closed.
   * - RV-8
     - The fault ``guard_ring_deleted_lvs`` is caught by LVS only because
       the ring carries the cell's VSS label, which the entry did not say.
     - minor
     - The entry says so.
     - ``signoff/primitives.toml``.
     - Closed.
   * - RV-9
     - The header of the Miller capacitor fault said that no phase margin
       was left, while fast_hot kept 4.2 degrees.
     - minor
     - The repair of DR-10 removed the Miller capacitor. The fault
       ``compensation_capacitor_small`` takes its place, and its header
       gives what the sign-off run found, a negative phase margin at all
       three corners.
     - Fault ``compensation_capacitor_small``, caught by
       ``loop_phase_margin`` at -49.2 to -45.0 degrees.
     - Closed.

Cases of the second review
--------------------------

The four cases below were found by reading the plan. Each states the rule
that the design of its part must follow. The two bandgap cases were run on
the bandgap's schematic. The two converter cases stay open until the
shortest run that would show them has been made on the converter; R2-1 under
the locked row ``single_pulses`` of the pending list, R2-4 in this table.

.. list-table::
   :header-rows: 1
   :widths: 7 14 31 32 16

   * - id
     - part
     - case
     - design rule
     - status
   * - R2-1
     - converter loop timing
     - Near full scale the strobe sees only part of the previous reference
       step, so two adjacent reference clocks can fire. A slightly higher
       VIN can remove the second one, and the count then falls as VIN rises.
       The ``single_pulses`` row at 10% of full scale and the conversion at
       25% would not show it.
     - Reference clocks are never adjacent. The synchronising flip-flop
       takes the comparator output gated by the inverse of its own output,
       which full scale allows because it needs one clock in four. The
       longest run of reference clocks is also checked at code 1008.
     - Not built yet. The flip-flop of the ``clocks`` bench keeps the rule,
       and the product's flip-flop comes with the loop. Listed under the
       locked row ``single_pulses`` in the pending list.
   * - R2-2
     - bandgap start-up and output divider
     - The release leg mirrors the pass device, which feeds the output
       divider as well as the core. The divider alone can carry the leg past
       its release current while the HBTs conduct almost nothing, and an
       adverse offset of 1 mV then holds VREF near 0.4 V. The start-up rows
       run without mismatch, so they would pass.
     - The release current lies above what the divider alone draws at
       V_CORE = 0.7 V and below the lowest running current of the pass
       device. The start-up cases with an offset in series with the
       amplifier input run on the schematic, before layout.
     - Already handled by the design. The threshold lies between the
       divider's share at VC = 0.7 V and the running current at every corner
       (0.31 to 0.37 uA, 0.52 to 0.60 uA and 0.83 to 1.17 uA on the sensed
       copy). The offset cases run on the schematic as the row
       ``startup_time_offset`` and settle within 4.48 us.
   * - R2-3
     - bandgap ``startup`` bench, row ``startup_time``
     - A bench that takes the final value from the end of the transient
       passes a bandgap that sticks at 0.4 V, because the output settles at
       once and the HBT voltages stay low. The ``dc`` bench can still
       converge on the correct point near 1.2 V.
     - The final value is the trimmed DC VREF of the same corner, which must
       lie within 1.15 to 1.25 V. The run fails when the transient does not
       end within 0.5% of it.
     - Fixed in the ``startup`` bench, which takes its final value from the
       trimmed DC VREF, checks it within 1.15 to 1.25 V and fails when the
       transient ends outside 0.5% of it. A test makes a stand-in bandgap
       stick at half its output in the transient, and the bench fails.
   * - R2-4
     - ``sd_adc`` pins and ``sd_counter``
     - No bench reads D or DONE from the joined converter. A counter that
       also counts a short pulse after each reference clock gives 512 at
       VREF/4, yet ``conversion`` runs ``sd_core``, ``power`` reads only the
       supply current and LVS matches the same gate in the schematic. A
       swapped polarity or a count that does not stop at DONE would pass in
       the same way.
     - The ``power`` run also compares D with the reference clocks seen in
       its waveform. A short ``sd_adc`` run with the clock counter preset
       near its end checks that DONE rises and that D then holds.
     - Not built yet. It comes with ``sd_adc``. The pending list no longer
       holds it: with the converter's configuration in place, signoff takes a
       row of its name only for a check of that configuration, and the locked
       list has no key of the project's own for a bench not yet named, so
       this table holds it.
