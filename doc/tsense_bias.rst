==========================
tsense_bias bias generator
==========================

``tsense_bias`` sets the unit current of the sensor. A loop amplifier forces the ΔVBE of one unit of four npn13G2 against eight such units across two rppd segments, so the unit current is ΔVBE/R, 1.007 µA at 30 °C at the typical corner. The loop drives the gates of cascoded hv pmos sources, and the sensing core, the integrator amplifier and the comparator copy that current from the two gate voltages. Every device is a thick-oxide sg13_hv device, an npn13G2, an rppd segment or a MIM capacitor. The cell is a schematic (``design/tsense_bias.spice``) and has no layout yet.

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
     - test pin on the node of the single unit, which is also an input of the loop amplifier, left open in the block

A unit current source is the pair XPA and XPAC of the schematic, drawn again with its gates on VBP and VBPC.

2 Circuit
=========

2.1 PTAT core
-------------

Branch A feeds one unit of four npn13G2 (QA), branch B eight such units (QB) through two segments of 54 µm by 0.5 µm, 55.2 kΩ at 30 °C. The 36 instances are one ``HbtArray`` with its dummies (the test cell ``hbt_bias_pair``). Both sides have their emitters on one node, VE, which four further segments of the same size tie to VSS, while every substrate terminal stays on VSS. VE carries the sum of both branch currents and sits 0.17 V to 0.30 V above VSS, so the amplifier's inputs, QA and TB at the top of the loop resistor, sit that far above VBE. An nmos input pair then keeps its tail out of triode at 125 °C, where VBE falls to 0.53 V, and the cascoded sources above still have room at 1.5 V and -40 °C, where VBE is 0.76 V.

A mismatch of the two branch sources moves VE, and with it both inputs, together. In the earlier design each input was raised by eight segments of its own branch, so the same mismatch reached the inputs as a difference of about four times ΔVBE's sensitivity (section 5). A current injected into VE leaves the unit current where it is (section 3).

The amplifier is an nmos pair with a pmos mirror load, and its output is VBP itself. TB drives the diode side, so a current above ΔVBE/R raises VBP and turns the sources down. A 1.84 pF MIM capacitor from VBP to VDD sets the dominant pole. The load is half as dense as the unit sources. With a load of equal density, a state in which both inputs are driven into triode and VBP follows the diode node holds the loop at about 100 µA, and the operating point found it at 3.3 V.

2.2 Tail and start-up
---------------------

The tail current comes from a string of four 20 µm long hv pmos with their gates on VSS, not from the loop. Its current grows from 43 nA at 1.5 V (slow, -40 °C) to about 0.5 µA at 3.3 V. With a tail taken from VBP, the amplifier starved whenever the loop current fell, and a loop that had been pushed above its current by a start-up device fell back to well under a nanoampere and had not recovered 250 µs later. Three start-up circuits were tried on that version, a latch held by leakage, a CMOS latch set by power-on capacitors and a release sensed on VBP, and each let the loop go before the amplifier was running.

The start-up is a third input, XMX, with its gate on the tail reference VBN. When QA and TB are both below VBN, as at zero current, XMX takes the tail and pulls VBP down, and the loop starts. At the running point QA is at least 151 mV above VBN (slow corner, -40 °C, 3.3 V, design review, section 9), and XMX carries about 3e-4 of the tail current there by hand. The start-up therefore draws nothing of its own, has no state to release, and acts again whenever the loop current collapses.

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
   * - XQA1 to XQA4, XQB1 to XQB32
     - npn13G2
     - le 0.9 µm, we 0.07 µm
     - 4:32 core, emitters on VE
   * - XR1, XR2
     - rppd
     - 0.5 µm / 54 µm
     - loop resistor
   * - XRE1 to XRE4
     - rppd
     - 0.5 µm / 54 µm
     - emitter segments, VE to VSS
   * - XM1, XM2
     - sg13_hv_nmos
     - 40 µm / 4 µm
     - input pair
   * - XML1, XML2
     - sg13_hv_pmos
     - 16 µm / 8 µm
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
     - 35 µm by 35 µm
     - loop compensation, VBP to VDD

3 Hand calculation
==================

At 30 °C the simulated ΔVBE is 55.623 mV. The kit's rppd card gives one 0.5 µm by 54 µm segment 260 Ω per square over a width grown by 12 nm, with coefficients of 170 ppm/K and 0.4 ppm/K² on the body and -950 ppm/K on the two heads of 70 Ω each, taken from 27 °C. The two segments are then 55.15 kΩ, and ΔVBE/R is 1.0086 µA against 1.0073 µA simulated, 0.13% apart. The same card puts a single 50 µm segment within 0.02% of ngspice at -40, 30 and 125 °C.

From -40 °C to 125 °C, (kT/q)·ln 8 grows by 398.15/233.15 = 1.708 and the two segments by 2.93%, so the current should grow by 1.659. The simulation gives 1.704, 2.7% more, because the ΔVBE of the npn13G2 pair exceeds (kT/q)·ln 8 by more at 125 °C than at -40 °C.

A current ΔI injected into QA raises the VBE of the single unit alone, so the loop moves the unit current I by n·Vt·ΔI/(I·R), with n·Vt = ΔVBE/ln 8, which is 0.4815 of ΔI at 30 °C. A current injected into TB runs through the loop resistor and the eight units and moves the unit current by -(1 + 0.4815) of it. A current injected into VE raises both emitters alike and moves nothing. The simulation of 1% of the unit current at each node gives 0.4755, -1.4824 and 0.0000. A mismatch of the branch source of side A acts as the first, one of side B as the second, and the unit copy follows the gate, so a source mismatch σ_s reaches the unit current as σ_s·√(1.4815² + 0.4815²) = 1.557·σ_s.

All of these comparisons run in ``make test`` (``altis/tests/tsense_bias.rs``) on the bench's own circuit at the typical corner, the first within 3%, the temperature ratio within 5% and the injections within 10% (within 0.01 for VE).

4 Figures
=========

The ``bias`` bench (``benches/bias.sp``) runs the cell with two unit sources as loads, IX into a four-instance unit and IY into 32 instances, and a replica of each source referred to ground. The ``bias_spread`` bench (``benches/bias_spread.sp``) runs the same cell and loads at one operating point a mismatch sample. Their figures are listed in the following table, each at the worst point of its row, from the schematic in ``signoff run signoff/tsense.toml`` on the tree of commit a3e54b2, which ended in SIGNOFF OPEN with every bias row met on the schematic and pending for the layout.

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
     - 0.252%
     - slow, 125 °C
   * - ``bias_margin``
     - least headroom of any current source
     - at least 50 mV
     - 57.0 mV
     - slow, -40 °C, 3.3 V
   * - ``bias_startup``
     - start-up time after the supply ramp
     - at most 200 µs
     - 102.8 µs
     - slow, 125 °C, 10 µs ramp
   * - ``bias_settling``
     - settling of the unit current to within 1% of its final value after the loop step
     - at most 50 µs
     - 12.6 µs
     - slow, 125 °C
   * - ``bias_overshoot``
     - overshoot after the loop step
     - at most 25%
     - 4.97%
     - fast, -40 °C
   * - ``bias_spread``
     - sigma over mean of the unit current, 30 mismatch samples
     - at most 0.05
     - 0.0400
     - tt, 30 °C, 3.3 V
   * - ``bias_current``
     - current from VDD
     - at most 6 µA
     - 4.31 µA
     - fast, 125 °C, 3.3 V

The worst margin is that of the amplifier tail at 3.3 V, whose current grows with the supply. At slow, -40 °C and 1.5 V the bench prints a supply margin of 298 mV, 101.8 mV for the amplifier tail and 123.5 mV for the sink of the cascode gate, and at 3.3 V 57.0 mV for the tail. Every 1 ms ramp reads 0 µs, because IX is within 1% of its final value before the ramp ends.

The supply margin is how far VDD can fall below the supply of the point before IX or IY moves by 1%. The margin of a source referred to ground is its drain voltage less the drain voltage at which its replica, with the gate voltage probed on its net, has lost 1% of its current. The amplifier tail and the sink of the cascode gate are measured this way. The start-up time runs from the end of a supply ramp from 0 V (10 µs and 1 ms) until IX stays within 1% of the current of the operating point. The step is 10% of the unit current into QA, which raises the unit current by 4.4%, and overshoot is given in percent of that change.

5 Spread under mismatch
=======================

Every current of the sensor copies the unit current, so its spread under mismatch moves the supply current and the currents of the amplifier and the comparator, although the trim removes it from the reading. At the typical corner, 30 °C and 3.3 V, the earlier design spread by 10.55% (1 sigma) over sign-off's seeds 1 to 30, where the datasheet had claimed about 8.5% at 3 sigma. The study ``doc/studies/bias_spread.py`` runs the ``bias_spread`` deck on the schematic with the kit's mismatch on one group of devices at a time and gives the share of each. Its run on the schematic of commit e0f5a17 and on that of commit a3e54b2 gives the following shares. The hand values are those of the new sizes.

.. list-table::
   :header-rows: 1

   * - group
     - earlier design
     - new design
     - hand value, new design
   * - branch sources XPA, XPB and cascodes
     - 10.75%
     - 2.30%
     - 2.12%
   * - npn13G2 pair
     - 4.95%
     - 2.27%
     - 2.49%
   * - loop amplifier, pair and load
     - 2.88%
     - 1.44%
     - 1.73%
   * - rppd segments
     - 0.97%
     - 0.19%
     - none
   * - unit copy XPX, XPXC
     - 1.21%
     - 1.20%
     - 1.36%
   * - tail, start-up and cascode gate
     - 0.01%
     - 0.00%
     - none
   * - every device
     - 10.55%
     - 4.00%
     - 3.94% in quadrature

The hand values take each 8 µm by 2 µm hv pmos source at 1.363% of its current (gm/Id of 12.08/V and 4.5 mV·µm, as for ``mirror_hv``), which section 3 carries into the unit current by 1.557. The pair is (kT/q)·√(0.1²/4 + 0.1²/32) = 1.385 mV against 55.62 mV of ΔVBE. The amplifier is a pair of 40 µm by 4 µm hv nmos at 7 mV·µm (0.78 mV) and a load of 16 µm by 8 µm hv pmos at 4.5 mV·µm (0.56 mV), both taken in weak inversion at the same gm/Id, so 0.96 mV against 55.62 mV. The rppd card draws its mismatch inside the compiled model, so the string has no hand value.

The changes were made one at a time, each step measured by the study on the schematic as it stood, between commits e0f5a17 and a3e54b2, which does not hold the steps one by one. Their effect on the spread of every device together is given in the following table.

.. list-table::
   :header-rows: 1

   * - change
     - sigma over mean
   * - earlier design, raise strings of eight segments on each branch, 1:8 pair of single instances
     - 10.55%
   * - both emitters on VE over four segments, raise strings removed
     - 6.15%
   * - pair of four instances a unit, 4:32
     - 5.06%
   * - input pair from 20 µm / 2 µm to 40 µm / 4 µm
     - 4.15%
   * - mirror load from 8 µm / 4 µm to 16 µm / 8 µm
     - 4.00%

The larger pair and load cost phase margin. With the compensation capacitor of 25 µm square the overshoot reached 20.0% at fast and -40 °C, and 28.6% with 50 fF of wiring on TB, so the capacitor was made 35 µm square (design review, section 9). Two further steps were tried and left out. A fifth emitter segment raises the tail room at 3.3 V but its operating point failed to converge at tt, 125 °C and 1.5 V. Tail and its diode of 8 µm by 4 µm raise the tail room at slow, -40 °C and 3.3 V from 57.0 mV to 65.9 mV but slow the start-up at slow and -40 °C from 102 µs to 139 µs.

The estimated area of the new sizes is about 6,100 µm² or more against the 4,000 µm² of plan section 4.5. The signed-off ``hbt_bias_pair`` takes 2,645 µm², the six segments about 720 µm² and the 35 µm capacitor about 1,300 µm² with its Metal5 margin, which leaves nothing of the line for the MOS devices and their 740 µm² of gate. The design review puts the cell at 5,500 µm² or more with the 25 µm capacitor, to which the larger capacitor adds about 600 µm². The earlier design needed about 3,400 µm² before its MOS devices. The capacitor uses Metal5 and TopMetal1 only and can be placed over the npn13G2 array, which uses Metal1 to Metal4, and the overrun goes to the bias layout as an open point of the area budget.

6 Limits and open points
========================

- The operating point at -40 °C converges only through ngspice's transient fallback. The bench then checks that IX is within 10% of ΔVBE/R and stops with an error otherwise, so a run cannot pass from a state at zero current.
- An operating point started from the state at zero current (VBP and AD at VDD, QA, TB and VE at 0 V, as a nodeset) was read for the earlier design at slow -40 °C and 125 °C at 1.5 V and at fast -40 °C and 125 °C at 3.3 V, where it converged to the running state. At tt, 30 °C and 3.3 V it did not converge at all, on a NaN of the npn13G2 self-heating. The start-up transients of every corner reach the running state, and the design review of the new design found one zero of the amplifier current in each of 18 sweeps with VBP forced.
- The bench loads have self-heating switched off. With it, the kit's npn13G2 card stops the operating point at 125 °C on a NaN of its temperature limiting.
- The tail current of the loop amplifier depends on the supply, 43 nA to 0.5 µA. The unit current changes by 0.25% at most from 1.5 V to 3.3 V. The tail room is least at 3.3 V, 57.0 mV at slow and -40 °C against the 50 mV of the row, and the design review found 50.4 mV as the least of 30 mismatch samples there.
- The overshoot grows with capacitance on TB. The design review gives 8.0% with 50 fF there for the 35 µm capacitor.
- The cell has no layout, so every row stands in ``signoff/pending`` for its layout.
