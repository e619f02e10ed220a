==========================
tsense_bias bias generator
==========================

``tsense_bias`` sets the unit current of the sensor. A loop amplifier forces the ΔVBE of one npn13G2 against eight across two rppd segments, so the unit current is ΔVBE/R, 1.006 µA at 30 °C at the typical corner. The loop drives the gates of cascoded hv pmos sources, and the sensing core, the integrator amplifier and the comparator copy that current from the two gate voltages. Every device is a thick-oxide sg13_hv device, an npn13G2, an rppd segment or a MIM capacitor. The cell is a schematic (``design/tsense_bias.spice``) and has no layout yet.

1 Ports
=======

The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 1.5 V to 3.3 V, and ground
   * - VBP
     - gate of the unit source, 8 µm by 2 µm hv pmos
   * - VBPC
     - gate of its cascode, 8 µm by 1 µm hv pmos
   * - QA
     - test pin on the node of the single npn13G2, left open in the block

A unit current source is the pair XPA and XPAC of the schematic, drawn again with its gates on VBP and VBPC.

2 Circuit
=========

2.1 PTAT core
-------------

Branch A feeds one npn13G2 (QA), branch B eight in parallel (QB) through two segments of 54 µm by 0.5 µm, 55.2 kΩ at 30 °C. Both branches are raised by eight further segments of the same string, so that the inputs of the amplifier, TA and TB, sit 0.17 V to 0.30 V above VBE. An nmos input pair then keeps its tail out of triode at 125 °C, where VBE falls to 0.53 V, and the cascoded sources above still have room at 1.5 V and -40 °C, where VBE is 0.76 V.

The amplifier is an nmos pair with a pmos mirror load, and its output is VBP itself. TB drives the diode side, so a current above ΔVBE/R raises VBP and turns the sources down. A 0.94 pF MIM capacitor from VBP to VDD sets the dominant pole. The load is half as dense as the unit sources. With a load of equal density, a state in which both inputs are driven into triode and VBP follows the diode node holds the loop at about 100 µA, and the operating point found it at 3.3 V.

2.2 Tail and start-up
---------------------

The tail current comes from a string of four 20 µm long hv pmos with their gates on VSS, not from the loop. Its current grows from 43 nA at 1.5 V (slow, -40 °C) to about 0.5 µA at 3.3 V. With a tail taken from VBP, the amplifier starved whenever the loop current fell, and a loop that had been pushed above its current by a start-up device fell back to well under a nanoampere and had not recovered 250 µs later. Three start-up circuits were tried on that version, a latch held by leakage, a CMOS latch set by power-on capacitors and a release sensed on VBP, and each let the loop go before the amplifier was running.

The start-up is a third input, XMX, with its gate on the tail reference VBN. When TA and TB are both below VBN, as at zero current, XMX takes the tail and pulls VBP down, and the loop starts. At the running point TA is at least 0.22 V above VBN in the cases read (typical, slow and fast corners at -40 °C), and XMX carries at most 9 pA (typical corner, -40 °C, 3.3 V, read from the device on the schematic). The start-up therefore draws nothing of its own, has no state to release, and acts again whenever the loop current collapses.

2.3 Cascode gate
----------------

A pmos leg on VBP feeds an nmos diode, whose mirror pulls a 1 µm by 8 µm diode-connected pmos down to give VBPC. The pmos is eight times as dense as a unit source, so VBPC lies below VBP by enough to keep the unit source in saturation. The supply margin of section 4 includes this stack.

2.4 Devices
-----------

The device sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - size
     - function
   * - XPA, XPB
     - sg13_hv_pmos
     - 8 µm / 2 µm
     - branch sources
   * - XPAC, XPBC
     - sg13_hv_pmos
     - 8 µm / 1 µm
     - branch cascodes
   * - XQA, XQB1 to XQB8
     - npn13G2
     - le 0.9 µm, we 0.07 µm
     - 1:8 core
   * - XRA1 to XRA8, XRB1 to XRB8, XR1, XR2
     - rppd
     - 0.5 µm / 54 µm
     - raise segments and loop resistor
   * - XM1, XM2
     - sg13_hv_nmos
     - 20 µm / 2 µm
     - input pair
   * - XML1, XML2
     - sg13_hv_pmos
     - 8 µm / 4 µm
     - mirror load
   * - XMT, XMN
     - sg13_hv_nmos
     - 4 µm / 4 µm
     - tail and its diode
   * - XMX
     - sg13_hv_nmos
     - 4 µm / 4 µm
     - start-up input
   * - XPF1 to XPF4
     - sg13_hv_pmos
     - 0.3 µm / 20 µm
     - tail reference from the supply
   * - XPN, XMNC, XPC, XMC
     - sg13_hv_pmos, sg13_hv_nmos
     - 2 / 2, 4 / 4, 1 / 8, 4 / 4 µm
     - cascode gate
   * - XCC
     - cap_cmim
     - 25 µm by 25 µm
     - loop compensation, VBP to VDD

3 Hand calculation
==================

At 30 °C the simulated ΔVBE is 55.641 mV. The kit's rppd card gives one 0.5 µm by 54 µm segment 260 Ω per square over a width grown by 12 nm, with coefficients of 170 ppm/K and 0.4 ppm/K² on the body and -950 ppm/K on the two heads of 70 Ω each, taken from 27 °C. The two segments are then 55.15 kΩ, and ΔVBE/R is 1.0089 µA against 1.0058 µA simulated, 0.3% apart. The same card puts a single 50 µm segment within 0.02% of ngspice at -40, 30 and 125 °C.

From -40 °C to 125 °C, (kT/q)·ln 8 grows by 398.15/233.15 = 1.708 and the two segments by 2.93%, so the current should grow by 1.659. The simulation gives 1.700, 2.5% more, because the ΔVBE of the npn13G2 pair exceeds (kT/q)·ln 8 by more at 125 °C than at -40 °C.

Both comparisons run in ``make test`` (``altis/tests/tsense_bias.rs``), within 3% and 5%, on the bench's own circuit at the typical corner.

4 Figures
=========

The ``bias`` bench (``benches/bias.sp``) runs the cell with two unit sources as loads, IX into a four-instance unit and IY into 32 instances, and a replica of each source referred to ground. Its figures are listed in the following table, each at the worst point of its row, from the schematic in ``signoff run signoff/tsense.toml`` on the tree of commit eff287f.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst
     - where
   * - ``bias_supply_change``
     - change of the unit current from 1.5 V to 3.3 V, magnitude
     - at most 3.7%
     - 0.570%
     - slow, -40 °C
   * - ``bias_margin``
     - least headroom of any current source
     - at least 50 mV
     - 105 mV
     - slow, -40 °C, 1.5 V
   * - ``bias_startup``
     - start-up time after the supply ramp
     - at most 200 µs
     - 62.8 µs
     - slow, 125 °C, 10 µs ramp
   * - ``bias_settling``
     - settling within 1% after the loop step
     - at most 50 µs
     - 7.06 µs
     - slow, 125 °C
   * - ``bias_overshoot``
     - overshoot after the loop step
     - at most 25%
     - 2.24%
     - fast, -40 °C
   * - ``bias_current``
     - current from VDD
     - at most 6 µA
     - 4.30 µA
     - fast, 125 °C, 3.3 V

At the worst margin point (slow, -40 °C, 1.5 V) the bench prints a supply margin of 280 mV, 105 mV for the amplifier tail and 123 mV for the sink of the cascode gate. Every 1 ms ramp reads 0 µs, because IX is within 1% of its final value before the ramp ends.

The supply margin is how far VDD can fall below 1.5 V before IX or IY moves by 1%. The margin of a source referred to ground is its drain voltage less the drain voltage at which its replica, with the gate voltage probed on its net, has lost 1% of its current. The amplifier tail and the sink of the cascode gate are measured this way. The start-up time runs from the end of a supply ramp from 0 V (10 µs and 1 ms) until IX stays within 1% of the current of the operating point. The step is 10% of the unit current into QA, which raises the unit current by 4.4%, and overshoot is given in percent of that change.

5 Limits and open points
========================

- The operating point at -40 °C converges only through ngspice's transient fallback. The bench then checks that IX is within 10% of ΔVBE/R and stops with an error otherwise, so a run cannot pass from a state at zero current.
- An operating point started from the state at zero current (VBP and AD at VDD, TA, TB and QA at 0 V, as a nodeset) converged to the running state at slow -40 °C and 125 °C at 1.5 V and at fast -40 °C and 125 °C at 3.3 V. At tt, 30 °C and 3.3 V it did not converge at all, on a NaN of the npn13G2 self-heating, so that point shows no state at zero current either way. The start-up transients of every corner reach the running state.
- The bench loads have self-heating switched off. With it, the kit's npn13G2 card stops the operating point at 125 °C on a NaN of its temperature limiting.
- The tail current of the loop amplifier depends on the supply, 43 nA to 0.5 µA. The unit current changes by 0.57% at most from 1.5 V to 3.3 V, against 0.03% in an earlier version of the schematic whose tail came from the loop.
- The rows run without mismatch. The input pair of 40 µm² a device has a 3-sigma offset near 4.7 mV by the Pelgrom value of the hv nmos (7 mV·µm), which moves the unit current by about 8.5%.
- The cell has no layout, so every row stands in ``signoff/pending`` for its layout.
