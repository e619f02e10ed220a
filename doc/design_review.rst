=============
Design review
=============

Every finding of a review of the plan or of a change to it is kept here as a row, with the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose cover belongs to a part that is not built yet names that part, and its sign-off row stands in ``signoff/pending``.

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
