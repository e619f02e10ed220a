================================
Temperature sensor design rules
================================

The sensor ``tsense`` is not designed yet. The rules below amend the plan of the architecture where its reviews found a fault, and each is held by an own row of ``signoff/tsense.toml`` that stands in ``signoff/pending`` until its bench exists. The findings behind them are kept in the design review table.

1 Reset and pointers
====================

RST_N is asserted asynchronously. Its release is retimed in ``tsense_logic`` by two flip-flops clocked by CLK, and the DEM pointers, both chopping toggles, the bitstream register and the integrator reset are all driven from the retimed signal. The integrator takes it through a new input of ``tsense_core``, so that the core and the logic leave reset on the same cycle.

The pointers advance on the falling edge of phase 1. The retimed reset is released on the CLK edge opposite that active edge, which leaves half a CLK period (15.26 µs at 32.768 kHz) of recovery and removal margin. The logic bench prints the least recovery and removal slack of every flop on the retimed reset, which must be at least 10 ns.

Each pointer corrects itself: stage 0 is loaded from the NOR of stages 0 to 7, so any power-up state reaches exactly one bit within 8 advances and keeps a period of 9. RST_N must stay low for at least two CLK periods.

The following rows hold these rules.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``reset_release``
     - controller outputs against the model, with RST_N released at three points across a CLK edge, either adjacent edge of the model accepted
     - at most 0
   * - ``reset_slack``
     - least recovery or removal slack on the retimed reset
     - at least 10 ns
   * - ``pointer_faults``
     - cycles, from 24 cycles after a release or a power-up state on, in which a pointer does not hold exactly one bit
     - at most 0

2 Readout noise and resolution
==============================

Successive conversions run without a reset between them, so the plain count carries the integrator residue at both ends of a conversion. Averaged over input levels its error is LSB/√6 rms, not LSB/√12. A synthetic ideal first-order modulator (``doc/studies/count_residue.py``, 400 levels of 16 back-to-back conversions of 4608 cycles) gives 0.411 LSB rms against the hand value 1/√6 = 0.408 LSB, and 0.308 LSB with a reset before each conversion.

LSB/√6 is an average, not a bound. At a fixed input the count error has a variance of LSB²·f(1 - f), with f the fractional part of N·µ, which reaches LSB/2 rms at f = 0.5. The resolution bench therefore computes the total variance at the row's own f, with σ the rms thermal noise of one conversion in the same unit:

    var = σ² + LSB²·[1/6 - Σₖ exp(-2π²k²σ²/LSB²)·cos(2πkf)/(π²k²)]

It uses the local slope at the row's temperature (809 K per unit of µ at 125 °C, an LSB of 0.176 °C). The worst case is then about 0.091 °C rms at 125 °C against the limit of 0.1 °C.

3 Accuracy split
================

The static figure ``accuracy.error_c`` is held to ±1.0 °C at 3 sigma by own rows at tt with mismatch and at the slow and fast corners. The 0.5 °C left to the specification covers the parts that no static bench sees. These parts add as follows:

- the static spread and the reading noise are independent and zero-mean, so they add root-sum-square;
- the signed biases (the dynamic error and the calibration residue) add linearly.

The reading noise is 0.32 °C at 3 sigma at 125 °C. It is made of the single reading (0.092 °C rms) and the four-conversion trim reading (0.030 °C rms), which the trim scales by 1.73 at 125 °C. With the 0.3 °C dynamic bound the sum is √(1.0² + 0.32²) + 0.30 = 1.35 °C. Twelve samples estimate a 3-sigma spread loosely (a design at 1.2 °C passes a 1.0 °C row about one time in four), so the static design target stays below 1.0 °C.

An error of the 30 °C trim reading returns at temperature T scaled by -(T/303 K)², which is -1.73 at 125 °C. The modulator bench therefore runs 30 °C itself and trims with its own reading there before it compares with the accuracy method.

4 Offset and switch mismatch in the loop
========================================

The modulator bench runs with the input offset of the integrator amplifier at +3 sigma and at -3 sigma, injected as a threshold shift of one input transistor, and with the sampling switches mismatched deterministically at 3 sigma with the sign that adds to the offset. It prints three figures:

- ``error_c``, the mean of the two trimmed readings against the accuracy method, within ±0.3 °C;
- ``offset_error_c``, the worse of the two, within ±0.3 °C;
- ``cds_residue_c``, half their difference, which cancels the common dynamic error and leaves what correlated double sampling did not remove, at most 0.05 °C.

The supply row with mismatch carries the switch mismatch alone. An amplifier offset that CDS fails to cancel shifts the reading equally at 1.5 V and at 3.3 V, so it cannot show there. The row runs at 125 °C, where a change of VBE costs most.

5 Bench cost
============

The ±3-sigma modulator runs replace the nominal ones, the release sweep uses three points, and one accuracy run serves the locked and the own static rows. Each bench is timed when it is written and entered in the CI budget.
