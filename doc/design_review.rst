=============
Design review
=============

Every finding of a review of the plan or of a change to it is kept here as a row, with the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose cover is not built yet names that cover, and a sign-off row among them stands in ``signoff/pending`` until it is built.

1 Second review of the plan
===========================

These cases were found by reading the plan and the specification. None of the parts they concern is built yet, so each was checked by arithmetic or by the shortest behavioural simulation that shows it. Every case holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - No row sees amplifier offset or switch mismatch in the loop. An input pair with 3 mV of offset, of which double sampling leaves 20% (0.6 mV), moves the reading by about 1.1 °C at 125 °C after trim, while the modulator bench, which runs without mismatch, reads near zero.
     - serious
     - The modulator bench runs at +3 and -3 sigma amplifier offset with 3-sigma switch mismatch, and the supply bench with switch mismatch (design rules, section 4, as amended by C8 to C10).
     - Rows ``modulator_offset``, ``cds_residue`` and ``supply_switches``, not built yet.
   * - P2
     - The locked inaccuracy rows hold the static figure alone to ±1.5 °C. A static 3-sigma error of 1.3 °C and a modulator error of 0.3 °C both pass, and with the quantization of the reading the real error reaches 1.8 °C.
     - serious
     - Own rows hold the static figure to ±1.0 °C at tt with mismatch and at the slow and fast corners (design rules, section 3, as amended by C5 to C7).
     - Rows ``inaccuracy_static`` and ``inaccuracy_static_corners``, not built yet.
   * - P3
     - RST_N released close to the first CLK edge lets stage 0 of the bit-0 pointer load while stage 1 is still held, so the pointer is left empty (or, with the opposite skew, doubled) for the whole conversion.
     - serious
     - The release of RST_N is retimed by two flip-flops on CLK in ``tsense_logic``, and the pointers are reset from that signal (design rules, section 1, as amended by C1 to C4).
     - Rows ``reset_release``, ``reset_slack`` and ``pointer_faults``, not built yet.
   * - P4
     - Successive conversions without a reset leave a residue at both ends of the count, so its error is LSB/√6 rms (0.066 °C), not LSB/√12 (0.047 °C). With 0.085 °C of thermal noise the bench would print 0.097 °C and pass, while the real figure is 0.108 °C. The study ``doc/studies/count_residue.py`` gives 0.411 LSB rms without reset against the hand value 1/√6 = 0.408 LSB.
     - serious
     - The resolution bench computes the quantization variance at the row's own input level (design rules, section 2, as amended by C12).
     - Locked row ``resolution``, not built yet.

2 Review of the amended rules
=============================

The fixes of section 1 change the architecture, so they were reviewed before any design by one reviewer who had only the specification, the plan and the change. The reviewer worked the cases at the worst corner with a behavioural model in Python and ngspice runs of hv inverters, and reasoned the logic and offset timing, because no circuit exists yet. It confirmed three points: a 30.5 µs period leaves the synchroniser no metastability risk (0.65 ns per FO4 at ss, 1.5 V, 125 °C), ss at 1.5 V and 125 °C and ff at 3.3 V and -40 °C bound the logic timing, and a fully broken double sampling moves the reading by about 4.8 °C, far outside ±0.3 °C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The retimed release leaves at a fixed time after CLK. If the pointers run on the falling edge of phase 1, about 2 ns after CLK at ss, 1.5 V, 125 °C, and the reset tree ends 2 to 4 ns after CLK, the far end of the tree leaves reset on that edge while the preset flop does not. The pointer becomes 000000011 or 000000000. A doubled pointer makes the ratio 2:7 and reads about 90 °C low at 30 °C. No step of an RST_N sweep moves this margin.
     - serious
     - The pointers' clock is stated, and the retimed reset is released on the CLK edge opposite their active edge, which gives 15.26 µs of margin. The logic bench prints the least recovery and removal slack, at least 10 ns.
     - Row ``reset_slack``, not built yet.
   * - C2
     - A release that falls between the model's threshold (at the edge) and the circuit's (the edge less the setup time) takes effect one cycle apart in the two, so a correct circuit fails ``reset_release``. No figure counts pointers that do not hold one bit.
     - minor
     - The model trace released at either adjacent edge is accepted, and a figure counts the cycles in which a pointer does not hold exactly one bit.
     - Rows ``reset_release`` and ``pointer_faults``, not built yet.
   * - C3
     - The synchroniser does nothing at power-up without RST_N, or for a runt RST_N pulse, and without resets between conversions a pointer left with 0 or 2 bits corrupts every later conversion.
     - minor
     - Stage 0 is loaded from the NOR of stages 0 to 7. All 512 states reach one bit within 8 advances with a period of 9, within about 24 cycles. RST_N is held low for at least two CLK periods.
     - Row ``pointer_faults`` from power-up states, not built yet.
   * - C4
     - The integrator still leaves reset on the raw RST_N, 1 or 2 cycles before the logic, and those cycles integrate with the bit held at 0. The bit-exact ``conversion`` row then depends on the release phase.
     - minor
     - The integrator reset is driven from the retimed signal through a new input of ``tsense_core``.
     - Row ``conversion``, not built yet.
   * - C5
     - An error of the 30 °C trim reading returns at 125 °C scaled by -1.73. The modulator bench ran only at -40 and 125 °C, so with -0.30 °C at 125 °C and +0.30 °C at 30 °C the trimmed dynamic error is -0.82 °C, and the total reaches 2.0 °C while every row passes.
     - serious
     - The modulator bench runs 30 °C itself and trims with its own reading there before comparing with the accuracy method.
     - Row ``modulator_error``, not built yet.
   * - C6
     - The 0.2 °C quantization line leaves out the noise of the single reading (0.092 °C rms at 125 °C) and of the trim reading (0.030 °C rms, scaled by 1.73). Together they are 0.32 °C at 3 sigma, and the plan adds a zero-mean noise as a bias.
     - minor
     - The reading noise is taken as 0.32 °C at 3 sigma and added root-sum-square to the static spread, with the signed biases added linearly: 1.35 °C in all.
     - Design rules, section 3. Checked against the ±1.5 °C limit by the locked ``inaccuracy`` row and the own static rows, not built yet.
   * - C7
     - The proposed stretch row added signed constants to a signed static error, so a static range of -0.60 to 0.00 °C passed within ±0.5 °C while the locked stretch row fails, and a perfect static figure failed.
     - minor
     - The row was dropped. The locked ``inaccuracy_stretch`` row already holds the stretch goal.
     - No row. The locked stretch row stands.
   * - C8
     - With double sampling absent and 1.7 mV of offset, the reading is off equally at 1.5 V and 3.3 V, so the supply row with offset reads 0 °C/V and passes. It would also cost 55 core-minutes.
     - serious
     - The supply row with mismatch carries switch mismatch alone and runs at 125 °C only.
     - Row ``supply_switches``, not built yet.
   * - C9
     - Each ±3-sigma run also carries the common dynamic error, so a residue limit of ±0.3 °C admits a double sampling that leaves 0.10 mV (94% cancellation), six times the 0.05 °C budget line.
     - serious
     - The bench prints half the difference of the two readings, which cancels the common error, with a limit of 0.05 °C. The offset is a threshold shift of one input transistor.
     - Row ``cds_residue``, not built yet.
   * - C10
     - Switch mismatch from one random draw can land at 0.2 sigma, so an injection error of 0.45 °C at 3 sigma shows as 0.03 °C.
     - minor
     - Switch mismatch is set deterministically at 3 sigma with the sign that adds to the offset.
     - Rows ``modulator_offset`` and ``supply_switches``, not built yet.
   * - C11
     - The plan's CI estimate is 112 core-minutes. The change as first written adds about 90 more, about 100 minutes on two cores against 60.
     - serious
     - The ±3-sigma modulator runs replace the nominal ones, the supply row with mismatch runs at one temperature (about 9 core-minutes), the release sweep uses three points, and one accuracy run serves the locked and own static rows.
     - CI budget, measured as each bench is written. Not measured yet.
   * - C12
     - LSB/√6 is an average over input levels. At a fixed level the count error reaches LSB/2 rms (f = 0.5), and the local slope at 125 °C is 809 K, so the worst case is 0.091 °C rms, not 0.083 °C. It still passes 0.1 °C.
     - minor
     - The resolution bench computes the variance at the row's own fractional count f, with thermal noise included.
     - Locked row ``resolution``, not built yet.

3 First review of the plan
==========================

The plan was reviewed before any design work by reviewers who were given only the requirements and the plan. Each hunted one kind of failure across the whole design: ordinary operation (O), limits, errors and mode changes (L), and the budgets (B). The rows keep the names and severities of the design review of the architecture, section 1, where two findings that describe one fault are merged into one row (O3 with L5, B5 with L3). The figures of the failing cases are the review's, worked from the plan and the kit. The findings and their covers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - The kit fixes contacts at 0.16 µm with at least 0.18 µm between them (Cnt.a, Cnt.b), so every DRC-clean ring has a gap between each pair of contacts. A ring rule that allows no gap on any layer fails the clean array in ``altis check``, and the deleted-ring fault proves nothing because the clean copy fails as well.
     - serious
     - Closure and width are required of Activ under pSD and of Metal1. Along the centre line of each side, from the corner where it crosses the next side's centre line, no stretch longer than Cnt.b + 5 nm may be left without a contact. The ring generator places a contact on each such corner and spreads the remainder of a side over its gaps in 5 nm steps (architecture, section 2.5).
     - The ring check of ``altis check`` on the clean ``hbt_array_3x3``, which ``make test`` runs on every built array. The geometry cases ``activ_gap_5nm``, ``metal1_gap_5nm``, ``ring_5nm_narrow``, ``contact_missing_side`` and ``contact_missing_corner`` in ``tests/cases/geometry/``, run by the test ``geometry_cases``. The fault ``guard_ring_deleted`` in ``signoff/primitives.toml``.
   * - O2
     - The nine DEM units need nine terminals, and the only way to describe them was nine matching groups of one. On a 7 µm pitch eight of those groups lie 7 µm or more from the centre against a tolerance of 5 nm, so the sensing core fails the centroid check however it is placed.
     - serious
     - A matching group is kept apart from the terminals, so the core is one group of nine units with nine terminals. Unit positions and the array centre are both taken from the emitter windows, because the outline of the kit cell is 0.45 µm asymmetric (architecture, sections 2.3 and 2.5).
     - The case ``dem_nine_terminals``, the clean nine-terminal array, which passes. The cases ``centroid_10nm_off``, which fails, and ``centroid_5nm_off``, which sits at the limit and passes. The cases ``groups_1_8`` and ``groups_8_1``, which pass, and ``groups_1_8_single_off`` and ``groups_8_1_single_off``, in which the group of one is 90 nm off and fails. The case ``terminals_swapped_in_record``, in which the units check finds N3 and N4 wired to each other's units. The fault ``unit_off_centroid``, in which one active unit is swapped with the dummy beside it in the same row, moving the group centroid by 644 nm in x.
   * - O3, L5
     - One count of a 4608-cycle conversion is 0.167 °C at 30 °C. Against the plain count, a perfect estimator at µ = 0.4250 is off by 0.067 °C and fails a tolerance of 0.05 °C, while at µ = 0.4251 it passes.
     - serious
     - The reference is the residue-corrected count µ = (ones + (V_int[0] - V_int[N])/(ā + b̄))/N (architecture, section 5.2).
     - A reducer test of the residue-corrected count on a synthetic ideal modulator at µ = 0.4250 and 0.4252, within 0.005 °C (pending item ``brief:readout:bitstream``). The comparison of the ``accuracy`` method with a 4608-cycle conversion at tt and at the slow corner. Both not built yet.
   * - O4
     - A unit current that rises by 1% from 1.5 V to 3.3 V gives -0.041 °C/V. Signoff fails this figure under a lone maximum, because it meets the limit only by being negative.
     - minor
     - A figure under a lone maximum is printed as a magnitude, and the signed value is printed under another name (architecture, section 5.2).
     - The ``supply`` bench at tt under the locked row ``supply_sensitivity``, not built yet.
   * - O5
     - A clean checkout holds no GDS, LEF or generated subcircuit, so DRC, LVS and extraction fail on missing files.
     - minor
     - ``.ci/run`` runs ``make views`` before both sign-off runs (architecture, section 5.5).
     - Every CI run from a clean clone.
   * - B1
     - The plan assumed 0.3 s per simulated cycle. In the review's runs on one thread, 18 chains of ten hv inverters (360 transistors) took 1.7 s a cycle and a 172-transistor switched-capacitor stand-in 1.15 s. At those rates the closed-loop accuracy Monte Carlo alone needs 300 to 430 core-minutes, against 60 minutes on 2 cores.
     - serious
     - The sensor is split into ``tsense_core`` and ``tsense_logic``. The Monte Carlo accuracy row uses 36 operating points a run on the core (0.42 s each in the review's runs), the closed-loop transient runs only at the corners on the core with a digital model of the controller, and the whole block gets fewer and shorter transistor-level runs. The geometry faults move to ``signoff/primitives.toml``, so that the wrong-ratio fault can use every core. The cost of each bench is measured and kept in the CI budget (architecture, sections 3.3, 5.2, 5.3 and 5.5).
     - The CI budget, section 1, measured per bench for the primitives and the tsense schematic rows built so far. Timed ``signoff run`` of both configurations against 110 core-minutes from the first modulator issue on. The timed runs of the modulator benches are not built yet.
   * - B2
     - An offset that is not cancelled adds to α·ΔVBE and costs about 1.8 °C per mV at 125 °C after trim. An hv pmos pair of 200 µm² has a 3-sigma offset near 1.7 mV, about 3 °C, and the budget had no line for it.
     - serious
     - The integrator uses correlated double sampling, and the residue has a budget line of 0.05 °C (architecture, sections 3.5 and 4.1).
     - The ``modulator`` bench at every corner under the own rows ``modulator_offset`` and ``cds_residue``, and a long-form Monte Carlo of the same bench for the datasheet. Not built yet.
   * - B3
     - A locked row with samples and no corners runs only at tt, so no accuracy run sees ss with wcs at 1.5 V or ff with bcs at 3.3 V.
     - serious
     - The locked binding row ``inaccuracy_corners`` runs the ``accuracy`` bench at the slow and fast corners at the four temperatures (architecture, section 5.2).
     - The slow and fast entries of ``inaccuracy_corners`` in the sign-off report, not built yet.
   * - B4
     - A counted conversion leaves up to ±1 LSB (±0.16 °C), which repeats at a given temperature, and the trim reading carries its own. Together they come to about 0.23 °C at 3 sigma, which the ``accuracy`` method cannot see.
     - minor
     - The trim reading is the mean of four conversions, and a quantization line of 0.20 °C is in the budget and added in the datasheet (architecture, sections 3.7 and 4.1).
     - A long-form run of full conversions at 30 °C and 125 °C compared with the ``accuracy`` method, for the datasheet. Not built yet.
   * - B5, L3
     - The current and supply budgets were taken at 30 °C. At 125 °C the reading moves 0.365 °C per mV of VBE, so the allowance of 6% current change gives 0.41 °C/V. At the fast corner the PTAT unit current is 1.45 µA, which raises the current total from 22 µA to about 31 µA.
     - serious
     - Supply sensitivity is budgeted at 125 °C, with at most 3.7% change of the unit current and at most 2.6 mV change of the loop amplifier's offset (57 dB). The current budget is restated at the fast corner and 125 °C (architecture, sections 3.4, 4.2 and 4.3).
     - The locked row ``supply_sensitivity`` at 125 °C, whose bench prints the unit current and VBE at both supplies, and the locked row ``supply_current`` at the fast corner, 125 °C and 3.3 V. Not built yet.
   * - L1
     - At 1.5 V, -40 °C and ss, a pmos input pair at VBE = 0.756 V has 17 mV of tail room, and at 125 °C (VBE = 0.536 V) an nmos pair has 63 mV. The locked corners never combine ss, 1.5 V and -40 °C, so a headroom bench with one point per corner passes.
     - serious
     - The inputs of the loop amplifier are raised by equal resistors, so that an nmos pair keeps 130 mV of tail room. Headroom has two worst points, and the own row ``headroom`` runs at both temperatures and both supplies at every corner (architecture, sections 3.4, 4.6 and 5.2).
     - For the bias generator, the own row ``bias_margin`` of the ``bias`` bench at 1.5 V, -40 °C and 125 °C at every corner, met on the schematic with 105 mV at its worst point (slow, -40 °C). For ``tsense_core``, the own row ``headroom`` of the ``operating_point`` bench, now at ``vdd = 1.5`` only, not built yet.
   * - L2
     - One step wrong by 1% moves an 18-step estimate by about 0.1 °C. The first steps after reset carry the reset charge, the undefined charge of the common-mode feedback and the settling of the summing nodes, and all three are slowest at ss, 1.5 V and -40 °C.
     - serious
     - The window opens 8 cycles after reset and is capped at 72 cycles. A window that is not complete fails the run, and the common-mode feedback voltage at its start is printed (architecture, section 5.2).
     - The ``modulator`` bench under the own row ``modulator_error``, and the 4608-cycle comparison repeated at the slow corner. Not built yet.
   * - L4
     - A gain trim in kelvin does not remove a VBE error that grows with absolute temperature. After that trim the HBT and resistor alone leave -0.60 °C at the slow corner and +0.37 °C at the fast corner at 125 °C, and the budget sums to 1.67 °C.
     - serious
     - The one-point trim is an offset on r = VBE/ΔVBE = α(1 - µ)/µ, and the batch calibration is fitted to a Monte Carlo mean. The review's model then leaves 0.03 °C at the corners and 0.55 °C at 3 sigma, and puts the 1:7 fault 8.6 °C off (architecture, sections 3.7, 4.1 and 5.3).
     - Reducer tests of the trim against hand values of the ratio offset, the locked row ``inaccuracy_corners``, and the wrong-emitter-ratio fault (pending item ``brief:fault:wrong_emitter_ratio``). Not built yet.

4 Review of the sensor-front-end change
=======================================

The sensor-front-end change splits build steps 5 and 6 into block issues, with five sub-cells of ``tsense_core`` under their own rows, headroom measured on nets, the trim of the readout moved into step 5b and a calibration batch that does not use the samples of CI. Because it changes the architecture, it was reviewed before design by one reviewer who was given only the requirements, the plan and the change, and the findings, worked with a behavioural model and short ngspice runs, are listed in the following table with the names and severities of the design review of the architecture, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Suppose the unit current is 10% higher at 3.3 V than at 1.5 V. ΔVBE does not change, and r = VBE/ΔVBE shifts by ln 1.1/ln 8 = 0.046 at every temperature, which a trim removes entirely. Trimmed at each supply, the row reads 0.000 °C/V. With one trim shared by both supplies the same part gives -0.22, -0.38 and -0.64 °C/V at -40, 30 and 125 °C, so it fails the 0.5 °C/V limit at 125 °C while the row passes.
     - serious
     - Every supply figure is computed with one trim, taken at 30 °C and 3.3 V. The locked row uses the static method at three temperatures, the closed loop is kept for ``supply_switches`` at 125 °C, and a mirror that depends on the supply is planted with the supply bench (architecture, section 5.2).
     - The locked row ``supply_sensitivity`` and the own row ``supply_switches`` exist, and their benches ``supply`` and ``supply_switches`` are not built yet. The planted 10% mirror step in ``make test``, which must fail 0.5 °C/V, is not built yet.
   * - R2
     - At ss and 125 °C, an hv nmos pair with an nmos mirror tail and an input common mode of 0.50 V leaves its tail node at 27 mV, deep in triode (0.18 µA of a 1 µA tail). Its current still holds within 1% until VDD falls to about 1.35 V, and the loop sets the output current by ΔVBE/R in any case. A margin taken on the supply therefore passes the failing case of L1.
     - serious
     - Stacks referred to ground are measured against a replica in the bench, driven with the probed gate voltage (architecture, section 4.6). The claim that the supply margin is no looser was withdrawn for those stacks.
     - Row ``bias_margin``, whose bench measures the amplifier tail and the cascode-gate sink against replicas, met on the schematic. The own row ``headroom`` exists, and its ``operating_point`` bench is not built yet.
   * - R3
     - The threshold shift is fixed inside the kit's MOS subcircuits, so the ±3-sigma offset needs an ``alter`` by device name, and extraction renumbers the devices. On the extracted netlist the run either fails on a good circuit or runs with no offset. In the second case ``cds_residue`` reads 0 and a circuit without double sampling passes.
     - serious
     - A test pin on ``tsense_amp`` into one output net of the first stage takes a current from the bench, at a scale measured open loop. A run fails if the injected offset is below 90% of 3 sigma or if its two readings are identical bit for bit (architecture, section 5.2).
     - The own rows ``modulator_offset`` and ``cds_residue`` exist, and their ``modulator`` bench is not built yet. The broken double sampling in ``make test`` is not built yet.
   * - R4
     - The ±3-sigma modulator runs, each with its own trim at 30 °C, come to 6 points × 2 offsets × 2 transients × 80 cycles. That is 32 core-minutes where 8 were planned, and with the supply rows and a whole-row fault for double sampling the total reaches 144 to 208 core-minutes.
     - serious
     - One run per corner holds the trim reading and both temperatures of the row, the locked supply row is static, and the double-sampling check is a test at one point. The window lengths are set from the measured cost of a ``tsense_core`` cycle. The estimate is 124 core-minutes, still above 110, and the levers that remain are named (architecture, section 5.5).
     - The CI budget, measured as each bench is written. Not measured yet.
   * - R5
     - A 100 mV supply step in 1 µs is far faster than a loop at 1 µA. An hv pmos source at 0.2 µA with 1 pF from its gate to VSS deviates by +125% and is still 8.6% high after 50 µs, whatever its phase margin. With the capacitance to VDD it moves by 0.12%, so a loop with 20° of phase margin passes.
     - serious
     - A current step of 10% is driven into a loop net through a test pin. The overshoot must be at most 25% of the step, and the current must settle within 1% in 50 µs.
     - Rows ``bias_settling`` and ``bias_overshoot``, met on the schematic. The step enters at QA, the node of the single npn13G2, because a step into the other branch holds a stable state at zero current while it lasts.
   * - R6
     - A loop that never starts has a final value near zero and lies within 1% of it from the first instant, so its start-up time reads 0 µs.
     - minor
     - Start-up is measured against the current of the started operating point, which must be within 10% of ΔVBE/R, and a run that stays below half of that current fails.
     - Row ``bias_startup``, met on the schematic. The bench stops with an error if its operating point is more than 10% off ΔVBE/R or if the loop ends below half of that current.
   * - R7
     - ``headroom`` also ran at 3.3 V, where a margin defined below 1.5 V passes for free. ``bias_current`` was specified at 3.3 V but ran the slow corner at 1.5 V.
     - minor
     - ``headroom`` runs at ``vdd = 1.5`` and ``bias_current`` at ``vdd = 3.3``.
     - The ``at`` settings of the rows: ``headroom`` now runs at ``vdd = 1.5``, and ``bias_current`` at ``vdd = 3.3``, met on the schematic.

5 Review of the four-instance units and the capacitor rotation
==============================================================

A simulation of the sensing core with the kit's mismatch, which the review cites as held out, showed that DEM leaves an error of second order in the spread of a unit (0.47 °C at 125 °C with one npn13G2 instance a unit, 0.15 °C with four) and that the spread of the MIM ratio costs 0.34 °C without rotation. The resulting change to four-instance units and a rotating VBE capacitor was reviewed before design by one reviewer who was given only the requirements, the plan, the change and the study, and the findings are listed in the following table with the names and severities of the design review of the architecture, section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - Under rotation the static α is ⟨Csum - C_j0⟩/⟨C_j1⟩, which is exactly 9 for any capacitances. A bench that takes α from a fixed split of 9 + 1 fails a circuit that rotates correctly (about 0.42 °C, where the bench has 0.35 °C of budget). A bench that takes 9 passes a frozen pointer, which brings back about 0.33 °C.
     - serious
     - The static method uses α = 9 and states why. The rotation is shown in the closed loop with one unit of each side enlarged by 5%, which must stay within 0.05 °C of the plain run over whole periods of ten cycles, and with a frozen bit-1 capacitor pointer, which must read more than 1 °C off. A model test checks for random bitstreams that every unit serves once in each ten cycles of each kind (architecture, section 3.5).
     - The rotation test in ``make test`` and the test of the Verilog model of the controller, not built yet.
   * - S2
     - The core is one matching group, and the mean of its 36 instances is the centre for any assignment of instances to units. Swapping one instance of unit 0 at (2,2) with one of unit 1 at (2,3) moves the centroids of both units by 1.45 µm and passes. So does a generator that mirrors pairs about an axis instead of the centre, which leaves units up to 15.5 µm off.
     - serious
     - The instances that one terminal reaches must also have their centroid within 5 nm of the centre (architecture, section 2.5). ``hbt_array_9x4`` is a test cell of its own, with a fault that swaps one instance between two units, and unit cases cover the swap and the axis mirror.
     - The per-unit centroid of ``altis check`` on ``hbt_array_9x4``, the fault ``instance_swapped`` (caught in the sign-off run of the clean-clone CI run at commit d7b36b3, units 0 and 1 at ±1450 nm), and the cases ``instance_swapped_between_units`` (grid positions (3,3) and (4,3) of the full grid, ±1450 nm) and ``pairs_mirrored_about_axis`` in ``make test``. With the generator's order of pairs the axis mirror leaves units 3 and 5 worst, 9.3 µm off. The 15.5 µm of the failing case belongs to a dealing that puts both pairs of a unit in one outer row.
   * - S3
     - As a 9:1 ratio list the nine units share one bottom plate and cannot rotate. As ten groups of one, nine of them lie 7 µm or more from the centre, so a correct array fails the centroid check, as in finding O2.
     - serious
     - ``CapArray`` keeps matching groups apart from terminals, as ``HbtArray`` does. Each side of the sensor's arrays is one group of ten with ten bottom-plate terminals and one top plate (architecture, sections 2.3 and 3.3).
     - The ``cap_array`` test cell through ``altis check`` and sign-off, which ended in SIGNOFF PASS at commit 7ba3a63 with one group of ten units a side, a bottom-plate pin a unit and one top-plate pin a side (section 8 of this table and the CapArray datasheet).
   * - S4
     - The work item for the sensing core still asked for the 3 by 3 array and a fixed 9:1 split and expected 0.55 °C. A core at 0.47 °C would have met that expectation against a budget line of 0.20 °C.
     - serious
     - The item was withdrawn before work began and filed again with ``hbt_array_9x4``, the rotating arrays, α = 9 and an expected figure near 0.15 °C (0.11 °C over the 12 samples of CI).
     - The accuracy rows on the schematic. The locked rows ``inaccuracy`` and ``inaccuracy_corners`` and the own rows ``inaccuracy_static`` and ``inaccuracy_static_corners`` exist, and their ``accuracy`` bench is not built yet.
   * - S5
     - With the bit-1 capacitor ring empty, nothing is integrated in bit-1 cycles and BS sticks at 1. With the bit-0 ring empty, α becomes 10 and the reading is about 11 °C low at 125 °C after trim. The logic bench holds ``tsense_logic`` to the Verilog model, so a controller without rotation passes every row.
     - serious
     - Both rings are in the Verilog model, among the inputs of the core and under RST_N. Each corrects itself as the DEM pointers do, and reset from an empty ring and from a ring with two bits set is tested (architecture, sections 3.2, 3.3 and 3.6).
     - The own rows ``logic``, ``reset_release``, ``reset_slack`` and ``pointer_faults`` exist, and their ``logic`` and ``logic_reset`` benches are not built yet. The test of the Verilog model is not built yet.
   * - S6
     - The corner line stayed at 0.05 °C while the study gives 0.09 °C at the hbt corners at 125 °C. The logic area and the CI estimate left out the added pointers, switches and devices.
     - minor
     - The corner line is 0.10 °C (design target 0.90 °C), the logic area 10,000 µm² (area target 48,500 µm²) and the CI estimate 146 core-minutes, past the target of 110, with the levers named (architecture, sections 4.1, 4.5 and 5.5).
     - The CI budget, measured as each bench is written. Not measured yet.

The reviewer also worked through the following and found them sound: the collector-substrate leakage (85 pA an instance at 125 °C, which the calibration absorbs), the settling of the larger unit nodes (under 1 µs against 15 µs), exact charge under rotation with bottom-plate sampling, and the coprime periods of the DEM and capacitor pointers (every pairing within 90 cycles).

6 Probe of the geometry checks of the MOS arrays
================================================

A probe of ``altis check`` on the four MOS test cells at commit e1fad0f drew 134 edited layouts of 34 kinds and found 14 wrong verdicts from three causes, two of which the npn13G2 arrays share through the ring code. Two more causes came from layouts drawn with the kit's own PCells in KLayout and checked with records written from the datasheets. The findings are listed in the following table. Each case named as cover was run with the ``altis`` of e1fad0f and gave the wrong verdict of the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G1
     - The ring check looked for contacts on the centre line of each side only. A ring grown outward by 200 nm with its contacts in place failed (``pair_lv``: "bottom side: 21280 nm without a contact"), as did a 1000 nm ring with a second row 340 nm outside the first. On ``pair_lv`` a ring grown by 155 nm passed and one grown by 160 nm failed.
     - serious
     - Every tied contact wholly inside a side's band counts, in any number of rows and at any depth, projected onto the side. The gap limit of Cnt.b + 5 nm is unchanged.
     - Cases ``ring_grown_200nm``, ``pair_lv_ring_grown_200nm``, ``pair_lv_ring_grown_160nm``, ``mirror_hv_ring_grown_200nm``, ``ring_two_rows`` and ``pair_lv_ring_two_rows`` (pass), ``ring_two_rows_outer_contact_missing`` (pass, the inner row covers), ``ring_two_rows_both_missing`` (525 nm) and ``pair_lv_ring_two_rows_both_missing`` (530 nm).
   * - G2
     - An NWell box over the top side of the substrate ring of ``mirror_lv`` or ``pair_lv`` left every line passing, although p+ Activ inside an n-well ties the well and not the substrate.
     - serious
     - The area of a substrate ring's Activ under pSD that lies in NWell is reported for each side it lies in. The n-well ring is not judged this way.
     - Cases ``nwell_over_top_side`` (18.900 µm²), ``pair_lv_nwell_over_top_side`` (12.966 µm²), ``mirror_lv_nwell_over_top_side`` (16.890 µm²) and ``pair_lv_nwell_5nm_over_top_side`` (0.108 µm²) fail, ``pair_lv_nwell_beside_top_side`` passes, and the n-well rings of ``mirror_hv`` and ``pair_hv`` pass as built.
   * - G3
     - A ring drawn the kit's way, four ``ptap1`` strips with the side strips between the top and bottom ones and contacts every 340 nm along each strip, is DRC-clean and failed at its four corners ("left side: 510 nm without a contact").
     - serious
     - A side's run spans the hole between the corner squares. A corner square that holds a whole contact is tied by the crossing side's row and the run starts at its edge, and an empty corner is measured from the crossing side's centre line, so a missing corner contact still fails. The limit of Cnt.b + 5 nm holds up to the corner square. A kit strip whose centred row starts 190 to 235 nm from its end fails, which the kit's tap cells draw for about three strip lengths in ten, and the case for it is a listed miss.
     - Cases ``ring_kit_strips``, ``pair_lv_ring_kit_strips``, ``mirror_hv_ring_kit_strips`` and ``ring_kit_strips_lead_185nm`` (pass), ``ring_kit_strips_lead_190nm`` and ``ring_kit_strips_last_lead_190nm`` (190 nm next to a corner square), ``ring_kit_strips_contact_missing`` (520 nm), ``ring_kit_strips_corner_contact_missing`` (415 nm) and the earlier ``contact_missing_corner`` (260 nm), which fail, and the listed miss ``ring_kit_strips_lead_240nm``.
   * - G4
     - A 1:8 npn13G2 array with the eight outer units on one pin was refused by the record reader ("terminal B belongs to more than one unit"), so the bias generator's pair could not be checked.
     - serious
     - Units of one group may share a terminal, and a terminal of two groups is refused. The units check holds that each instance reaches its recorded terminal and that no other does, and the centroid check holds units that share a terminal together.
     - Cases ``groups_1_8_on_one_pin``, ``groups_8_1_on_one_pin`` and ``nine_units_of_four_1_8_on_one_pin`` (pass), ``groups_1_8_on_one_pin_rewired`` (units) and ``nine_units_of_four_1_8_swapped`` (centroid, -181.2 nm), and the record test ``units_of_one_group_share_a_terminal``.
   * - G5
     - Every cell rewritten with its Metal2 tracks as GDS paths of the same outline failed with "a path on layer 10/0 is not read", so no layout drawn in KLayout or Magic could be checked.
     - serious
     - Manhattan paths with flush or square ends are read as their outlines. Any other path is refused with the cell, the layer and the cause.
     - Cases ``pair_lv_metal2_paths`` and ``metal2_paths_square_ends`` (pass) and ``pair_lv_metal2_paths_round`` (input, round ends), and the reader tests ``manhattan_paths_read_as_their_outline`` and ``other_paths_are_refused_with_their_cause``.

The kit-strip rings of the cases follow the contact placement of the kit's tap cells and leave 80 to 145 nm between a corner square and the first contact of a side strip in the six test cells, so none of them reproduces the 510 nm of the probe's ring exactly. They fail the ``altis`` of e1fad0f with 335 to 365 nm at the corners. Read as 300 nm to the corner square and 210 nm beyond it, the probe's ring still fails, with 210 nm next to a corner square.

A second probe, of the repaired check at commit 89c55ea, drew 32 more edited layouts and found 11 wrong verdicts from three causes, listed below as G6 to G8. The repair of G3 had first allowed 240 nm next to a tied corner square, which G6 showed to pass real holes, so the limit there was brought back to Cnt.b + 5 nm. Every probe case is kept among the geometry cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G6
     - With 240 nm allowed next to a tied corner square, the loss of the kit strip contact across the corner square's edge passed on ``mirror_lv`` and ``pair_hv`` (215 and 235 nm), leaving 520 nm of the row empty. A contact beside the corner moved 140 or 180 nm along the side passed with a 320 or 360 nm hole.
     - serious
     - The limit next to a tied corner square is Cnt.b + 5 nm, as along the rest of the side. A hole that reaches back into a tied corner square is still not seen. The moved contacts of those cases lie 5 and 40 nm from their neighbours, which DRC catches.
     - Cases ``mirror_lv_ring_kit_strips_second_contact_missing``, ``pair_hv_ring_kit_strips_second_contact_missing``, ``mirror_lv_ring_kit_strips_top_right_contact_missing`` and ``ring_kit_strips_second_contact_missing`` (fail). Listed misses ``contact_next_to_corner_shifted_180nm``, ``mirror_hv_contact_next_to_corner_shifted_180nm`` and ``ring_kit_strips_second_contact_shifted_140nm``.
   * - G7
     - A contact across the inner edge of a side, on a tab of the ring's Activ and Metal1, was not counted (525 nm). Contacts on an inward step of a side, deeper than the rest of the side, were not counted (10140 nm). One contact at the far corner of a 1 µm corner square tied it, with the rows' nearest contacts 700 nm away.
     - minor
     - A contact counts for a side when its centre lies in the side's band. The band stays as deep as the side along its whole length, so that contacts of straps and ties inside the ring cannot fill a side's holes. A corner square is tied by any whole contact in it.
     - Case ``contact_on_inner_tab`` (pass). Listed misses ``inward_bump_with_contacts`` and ``far_corner_contact_wide_ring``.
   * - G8
     - A bent path whose flush end leg is shorter than half its width was read with the whole corner square, while KLayout cuts the corner at the leg's end line. A pin island 200 nm from the drawn path was read as joined to it, so a floating ring passed as tied.
     - serious
     - A bent path with a leg shorter than its width is refused as an input fault. The outlines of the paths that are read are held to KLayout's by an XOR over 400 paths drawn from a fixed seed.
     - Test ``path_outline`` (187 outlines equal to KLayout's, 213 paths refused for a short leg), case ``ring_floating_short_leg_to_vss`` (input fails). Listed miss ``path_short_flush_leg``, a sound layout that is refused.

7 Code read of the MOS generator
================================

A read of the MOS code at commit e1fad0f, with the descriptions driven at other parameters than the four test cells use, found five descriptions that the library accepted and then drew wrong or refused without cause. The findings are listed in the following table. Each unit test named as cover fails on the generator of e1fad0f. The repair of K4 redrew the rings of ``mirror_hv``, ``mirror_lv`` and ``pair_lv``, so the figures of their geometry cases in section 6 are those of the tighter rings (MosMirror and MosPair datasheet, section 2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - An lv pmos mirror of w 2000, l 1000 and cascode l 850 left gaps of 150 nm between the pSD boxes of neighbouring cascode islands (pSD.b 310 nm), and hv mirrors with cascodes 100 and 400 nm shorter broke pSD.b and TGO.e. Every island sits on the pitch of the widest row and draws its own boxes, so the gap is 2·(l − l_cascode) − 150 nm.
     - serious
     - Each row gets one pSD and one ThickGateOx box over its islands' boxes.
     - Unit test ``row_implants_keep_their_spaces`` (the three sizes of the read and ``mirror_hv``), and the test cell ``mirror_lv_short_cascode`` through DRC, LVS and its rows in sign-off.
   * - K2
     - An lv nmos mirror of w 1310 with three strip tracks and a pair of w 1290 passed ``altis check`` and failed M2.b, because the lowest strip track lay 185 nm from the gate track, whose inner edge is 185 nm outside the Activ.
     - serious
     - The strip tracks keep Mn.b from the gate track and are moved away from it where centring would break that, and the fit test counts it, so a finger must be 25 nm wider than its tracks. Three tracks take at least 1320 nm.
     - Unit test ``strip_tracks_keep_mn_b_from_the_gate_track`` (every width from 1290 to 1500 nm of two mirrors and a pair), and the test cell ``pair_lv_narrow`` at 1320 nm through sign-off.
   * - K3
     - A gate of l 1005 or w 2005 nm had its centre on a half nanometre, the record truncated it and ``altis check`` failed the generator's own layout, or the build stopped in the GDS writer with no cause named.
     - serious
     - w, l and cascode_l of an odd number of 5 nm steps are refused before drawing, with a message that names the parameter.
     - Unit test ``odd_step_sizes_are_refused_by_name``.
   * - K4
     - The guard ring refused 25 of the 272 lv nmos mirror widths from 1290 to 4000 nm (w 1600: "a 5140 nm side leaves 120 nm that 12 contacts cannot take"), because it grew width and height by one common step.
     - serious
     - The width and the height are grown apart. The w 1600 mirror then builds, passes ``altis check`` and is clean in the kit's KLayout DRC. The three test cells whose rings had been grown further than needed were redrawn.
     - Unit tests ``ring_fits_every_mirror_width`` (only the three widths under the track fit of K2 are refused) and ``width_and_height_fit_apart``, and the redrawn cells through sign-off.
   * - K5
     - A single lv nmos of w 155 nm (and 165 and 215 to 295 nm) placed its contact 65 nm from the pad edge (Cnt.c 70 nm), because the contact followed the channel's floored offset. The kit's PCell draws no contact at these widths.
     - minor
     - The contact of a narrow finger sits Cnt.c inside its pad, and the datasheet says where the native device departs from the kit.
     - Unit test ``narrow_contacts_keep_cnt_c_in_their_pads`` (every width from 150 to 295 nm at one to three fingers).

A probe of the repaired generator at commit a08b1a0 built 70,676 descriptions of mirrors and pairs with ``altis check`` and a spacing check of its own, and ran the kit's KLayout DRC on 394 array cells and 2,232 bare devices. It confirmed K1 to K5 at every size it tried and found the faults below, all older than the repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K6
     - A cascoded mirror with outputs, gate, cascode gate or rail named X0 or X1, its internal nets, was drawn with that port merged into the internal net, and ``x0`` passed ``altis check`` while its SPICE view shorted each cascode.
     - serious
     - A port of a cascoded mirror named like an internal net, in any case, is refused, and so is any net that differs from a port only in case.
     - Unit test ``clashing_names_are_refused``.
   * - K7
     - A port given twice (gate D0, outputs D0 and D0, gate and cascode gate both G, tail DA) was refused as "port D0 reaches no track". Odd island counts of a row, a ratio of 0, short lengths and bad ring widths were refused without the cell's name or with figures that the description does not hold.
     - minor
     - Each is refused before drawing with the cell's name and the cause.
     - Unit test ``clashing_names_are_refused``.
   * - K8
     - A pmos array whose Activ lies more than 20 µm from the ring breaks LU.a (hv pmos mirror of w 18.9 µm, l 2 µm, cascode l 1 µm, ratios 1:1:2), because the ring is the only tie.
     - serious
     - None yet. Inner ties or a refusal by distance belong with the first array that needs such sizes. The MosMirror and MosPair datasheet, section 7, gives the limit, and sign-off's DRC catches LU.a in every signed-off cell.
     - Sign-off DRC of each cell. No test of the generator.

8 Review of the capacitor array
===============================

``CapArray`` and its test cell ``cap_array`` were reviewed at commit f97a620, with HEAD at 6e344ec built and extracted as well, against plan sections 2.3 to 2.7, 3.3, 3.5, 4.1 and 4.5, finding S3 and the work item. The review extracted the cell with Magic, ran the Monte Carlo of all twenty units on sign-off's 30 seeds at both commits (sample sigmas 0.061% to 0.094% against the hand value of 0.082%), ran the kit's DRC decks, built 96 other descriptions of the generator through ``altis check``, and added probe wires and probe layouts of its own. It found the cell free of any net that all units of a side share and that swings between phases. The findings are listed in the following table. The figures of the fixes are from the sign-off run at commit 7ba3a63, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - After b149f1a moved the upper row's tracks, the committed LEF still put BP5 to BP9 at y = 35.33 to 37.79 µm where the built one had 43.73 to 46.19 µm, and the extraction and logs in ``build/`` were older than the layout. The pending item, the CI budget and the datasheet were not done.
     - serious
     - The views were rebuilt and committed with each change, sign-off was run again on the final layout, and the datasheet, the CI budget and the pending list were brought up to date.
     - ``[[rebuilt]]`` in sign-off, and ``.ci/run`` on a clean clone.
   * - M2
     - The cell took 11,966 µm² (181.8 by 65.82 µm) for 5 pF against 12,000 µm² for all 9 pF in plan section 4.5. The 28 dummies were full units.
     - serious
     - The dummies are MIM strips 3 µm deep across the ring at the unit gaps, which gives 7,471.9 µm². That is still 12% over a 5/9 share of the line (6,667 µm²). The integration capacitors are to share the ring and frame in ``tsense_caps``. The area row is tightened from 13,163 to 8,219 µm², 10% above the drawn area.
     - Row ``cap_array_area``, and the capacitor line when ``tsense_caps`` is laid out.
   * - M3
     - The ratio rows held unit 0 alone. At f97a620 the top-plate wire ran 2.27 µm from unit 5's track for 19.65 µm and added 0.42 fF to unit 5, whose mean + 3 sigma reached +0.380% (side P) and +0.445% (side N) against ±0.3689%, while the row passed on unit 0. The bench also drove both sides in phase, so the 0.099 fF from BN4 and BN9 to TP entered with the wrong sign.
     - minor
     - The upper row counts its tracks from its top edge (b149f1a). The bench drives each unit against its twin in antiphase, and the row ``cap_array_systematic`` holds the worst of the twenty units without mismatch at every corner to 0.1229%, the room that the ratio row leaves beside the hand 3 sigma. The sampled rows keep unit 0, because every unit has the same mismatch. The worst unit reads 0.088%, 0.080% and 0.098% at tt, slow and fast.
     - Row ``cap_array_systematic`` and the sign-off fault ``top_wire_under_unit``, a stub of the top-plate wire under one unit, which only that row catches.
   * - M4
     - The LEF left TopMetal2 open over the plates. A 2 µm TopMetal2 probe wire over side P coupled 2.38 fF into TP, a 0.2 µm Metal3 wire in a gap between columns 0.126 fF, twelve times and 0.6 times the 0.2 fF bound of plan section 2.7. The datasheet draft said that Metal2 and Metal3 could cross, which the LEF obstructs.
     - minor
     - The cell carries a TopMetal2 keep-out over its plates, which the LEF writes as an obstruction, and the datasheet gives the obstructions as the LEF has them and allows only a quiet supply strap over the plates.
     - The committed LEF through ``[[rebuilt]]``, and the summing-node coupling list of ``tsense_core``, not built yet.
   * - M5
     - TP leaves at x = 0 and TN at x = 181.8 µm, each among ten bottom-plate pins. An amplifier under the middle of the array needs about 124 µm of summing-node wire a side, and two Metal4 lines at Mn.b couple 0.236 fF/µm, so 0.85 µm beside a phase line uses up the 0.2 fF bound.
     - minor
     - None in the primitive. An exit down the axis was drawn at 8ef8dcb, and in its sign-off run the wire added 0.85 fF to the innermost unit alone, which read 0.30% off its side and failed ``cap_array_systematic``. The exit stays at the outer ends, and the route to the amplifier is shielded in ``tsense_caps`` and ``tsense_core``.
     - The summing-node coupling list of the extracted ``tsense_core``, not built yet.
   * - M6
     - The centroid check measured each side against the middle of its own wired units. A one-side probe with its rows at columns 1 to 5 and 2 to 6 read 0.0 nm off while the group was 7,330 nm off the array's centre, and a two-side probe with both upper rows shifted outwards passed as well. The listed miss ``cap_array_edge_unit_15nm_out`` came from the same rule.
     - minor
     - Each side's centre is taken from the dummy ring, x from the outer rows' dummies over the side's columns and y from the outer columns' dummies beside its rows, and falls back on the wired units only in an array without dummies. Plan section 2.5 speaks of the array centre, and with two sides the check reads it as the centre of each side (CapArray datasheet, section 5).
     - Geometry case ``cap_array_upper_row_sheared`` (fails, 50 nm), the former miss ``cap_array_edge_unit_15nm_out`` (now passes), and unit test ``sheared_row_against_the_dummy_ring``.
   * - M7
     - The mirror check compared layers alone. With the pins BN0 and BN4 exchanged in layout and record, every check passed, although unit 0 of side N then mirrored unit 4 of side P, and in cycles that use index 0 the two sides differ by 0.09% of a unit.
     - minor
     - The record lists the twin nets (``twins``), written from the description's terminal order, and the mirror check holds each net of side N to the mirror image of the units on its twin.
     - Geometry case ``cap_array_twins_relabelled`` and unit test ``twin_on_another_unit_fails``.

9 Review of the bias generator change
=====================================

A held-out Monte Carlo of ``tsense_bias`` gave finding W1 of the review of the assembly and build order, which the first row carries. The design that answers it puts both emitters of the npn13G2 pair on a common node raised by four rppd segments, in place of the two raise strings of eight segments, makes the pair four instances a unit (4:32), and doubles both sides of the loop amplifier's input pair and load. That change was reviewed on the schematic after a Monte Carlo that showed it feasible and before it was committed. The review ran the ``bias`` and ``bias_spread`` benches at every corner, the loop gain by two injections at VBP, 100 mismatch samples of the whole bench, 117 start-up cases (supply ramps from 100 ns to 10 ms, a drop from 3.3 V to 1.5 V, a dip to 0.3 V and a release from zero current at three corners, three temperatures and both supplies) and a DC sweep with VBP forced. It found every case started, one zero of the amplifier current in each of 18 sweeps, no feedback path of the common emitter node of its own (300 fF on it moves the phase margin by 0.8°), the temperature ratio of the unit current unchanged (1.704 against 1.700) and the supply margin improved at 1.5 V (298 mV against 280 mV). Its findings are listed in the following table, with the figures of the fixes from ``signoff run signoff/tsense.toml`` at commit a3e54b2 on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - At the typical corner, 30 °C and 3.3 V, 40 samples gave a unit current of 1.016 µA with a sigma of 11.4%. A 1% mismatch of the branch sources moved the current by 4.4% through the eight raise segments, and the 1:8 pair of single instances added 5%. At 3 sigma the supply current rises by a third, and no row held it.
     - serious
     - The row ``bias_spread`` holds sigma over mean to 0.05 over 30 samples on a deck of its own. The emitters of the pair sit on a common node, so a mismatch of the branch sources moves both inputs together, the pair has four instances a unit, and the input pair and load are four times larger. The spread falls from 10.55% to 4.00% on sign-off's seeds (datasheet of the bias generator, section 5).
     - Row ``bias_spread``, met on the schematic at 0.0400 and pending for the layout, the study ``doc/studies/bias_spread.py``, and the test ``injected_current_against_hand``, which holds the loop's sensitivity to a current at QA, TB and VE to hand values within 10%.
   * - N1
     - The larger input pair and load took the phase margin at fast, -40 °C and 3.3 V from 70.0° to 55.6°, and the overshoot of the loop step from 2.24% to 20.0% (23.9% over 100 mismatch samples). With 50 fF of wiring on TB the overshoot reached 28.6% at fast and 26.4% at tt, past the 25% of ``bias_overshoot``.
     - serious
     - The compensation capacitor goes from 25 µm to 35 µm square (1.84 pF). The review gives 67° and 5.0% (8.0% with 50 fF on TB). The worst overshoot is 4.97% at fast and -40 °C, start-up 102.8 µs and settling 12.6 µs, within 200 µs and 50 µs.
     - Row ``bias_overshoot`` on the schematic and, with the layout, on the extracted netlist.
   * - N2
     - ``signoff/pending`` held no row for ``bias_spread``, so a run would end in SIGNOFF FAIL while the cell has no layout.
     - serious
     - The row ``tsense:spec:bias_spread`` is pending as the other bias rows are, met on the schematic.
     - The verdict of ``.ci/run``, SIGNOFF OPEN for tsense.
   * - N3
     - The new sizes need about 6,100 µm² or more against 4,000 µm² in plan section 4.5 (the pair of 36 instances as drawn 2,645 µm², six segments about 720 µm², the capacitor about 1,300 µm², then the MOS devices with 740 µm² of gate). The earlier design needed about 3,400 µm² before its MOS devices.
     - serious
     - None in the schematic, because the spread needs the four-instance units and the larger amplifier. The estimate is in the datasheet, the capacitor can be drawn over the npn13G2 array, which leaves Metal5 and TopMetal1 free, and the budget line stands open for the bias layout, where a change of plan section 4.5 must be reviewed.
     - An area row on the ``tsense_bias`` layout, not built yet.
   * - N4
     - The tail current grows with the supply, so the amplifier's tail room is least at 3.3 V, 57.0 mV at slow and -40 °C (62.3 mV for the earlier design), and 50.4 mV for the least of 30 mismatch samples, where ``bias_margin`` looked only at 1.5 V.
     - minor
     - ``bias_margin`` runs at 1.5 V and 3.3 V. A fifth emitter segment (70.5 mV in the review) left an operating point unconverged at tt, 125 °C and 1.5 V, and a tail of twice the width (65.9 mV) slowed the start-up to 139 µs, so neither was taken.
     - Row ``bias_margin`` at both supplies, 57.0 mV worst.
   * - N5
     - The datasheet still described the raise strings, the 1:8 pair and the earlier sizes, W1 was not in this table, the CI budget had no cost for the new deck, and the hand comparison of the work item, the sensitivity to a current into the raise string (4.4), no longer applied.
     - minor
     - The datasheet is rewritten for the new design, W1 is the first row of this section, the CI budget gives the deck's cost, and the test compares the sensitivity to a current at QA, TB and VE with hand values (0.4815, -1.4815 and 0 of the injected current, simulated 0.4755, -1.4824 and 0.0000).
     - The test ``injected_current_against_hand`` in ``make test``.

10 Review of the assembly and build order
=========================================

The findings V1 to V6 of the review of the plan's assembly (section 2.7) and build order are listed in the following table. W1 of the same review is the first row of section 9, and X1 belongs to the controller, which is not built yet. The library parts that the layout of ``tsense_bias`` needs are built, and that layout is not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - ``tsense_front`` and ``tsense_comparator`` hold hv logic cells of step 7, which an order that laid them out in steps 5b' and 6a' would have signed off before their logic cells.
     - serious
     - Only ``tsense_bias`` is laid out early, the other sub-cells after the hv logic cells.
     - The build order, and the LVS of ``tsense_front`` and ``tsense_comparator`` against schematics with the hv logic cells, not built yet.
   * - V2
     - 0.5 fF of a shared swinging wire on a summing node makes r 0.2% larger, 0.25 °C at 125 °C after the trim, and the batch calibration does not remove it.
     - minor
     - Such a wire may couple at most 0.2 fF to a summing node, and an own check on the extracted ``tsense_core`` holds it. The capacitor array keeps TopMetal2 off its plates in its LEF (section 8, M4).
     - The summing-node coupling check with a planted net of 0.25 fF, not built yet.
   * - V3
     - Four 20 µm long pmos of the tail reference in one row make about 82 µm of P+ Activ, of which LU.a flags about 60 µm with one n-well tie at its end.
     - minor
     - Every P+ Activ in an n-well lies within 20 µm of an n-well tie.
     - The kit's full DRC deck on the ``tsense_bias`` layout, not built yet.
   * - V4
     - A 3x3 ``HbtArray`` for the bias pair writes 16 shorted npn13G2 dummies that the schematic does not have, so the fast netlist test reports 16 devices against none while LVS passes.
     - minor
     - The netlist comparison drops a device of any kind whose terminals all lie on one net, merges MOS fingers by width and other parallel devices into a count, one rule for every cell. A dummy with a terminal on another net, as those of ``hbt_bias_pair`` with their emitters on VE, stays. The former test that an extra shorted npn13G2 differs now holds the opposite, and an extra npn13G2 with its collector on a net of its own differs.
     - Unit tests ``npn_dummies_drop_and_units_merge`` (a dummy with its emitter raised must fail) and ``extra_device_differs``, and the netlist test of ``tsense_bias``, not built yet.
   * - V5
     - The compensation capacitor's top plate reaches Metal4 only through a pad on Metal5, and a TopMetal2 strap reaches the pins only through pads on TopMetal1 and Metal5, which the metal table reserved for the MIM.
     - minor
     - Directions are preferred, and via pads on Metal5 and TopMetal1 are allowed outside the MIM. The via stack draws such pads, with TM1.a and TV1.d on TopMetal1.
     - The kit's full DRC deck on the ``tsense_bias`` layout, not built yet, and the via stack test below.
   * - V6
     - A 1.9 µm pad under a TopMetal2 strap holds 4 by 4 vias at 0.22 µm, which the full deck refuses under Vn.b1.
     - minor
     - The via stack keeps Vn.b1 along x in arrays of more than 3 by 3, and contact arrays keep Cnt.b1 past 4 by 4.
     - Unit tests ``two_micron_pad_by_hand`` and ``wider_space_only_past_the_array_size``, and ``altis/tests/via_stack_drc.rs``, in which both kit decks find nothing on the stacks and the full deck finds V1.b1 in a 4 by 4 array at the plain space.

