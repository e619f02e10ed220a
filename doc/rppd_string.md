# RppdString datasheet

`RppdString` places rppd poly resistor segments of one width and length side by side on a fixed pitch and joins them in series by Metal1 straps at alternating ends, so the string runs up one segment and down the next. A dummy segment stands at each end with all its terminals on the bulk net, chosen joints are brought out as taps, and a p+ guard ring on the bulk net closes the cell. The test cell `rppd_string` is the loop resistor of the bias generator (segments XR1 and XR2 of `design/tsense_bias.spice`), two segments of 0.5 µm by 54 µm from QR to QB with the middle joint brought out as R1. The raise strings of the same schematic (XRA1 to XRA8 and XRB1 to XRB8, eight segments with seven taps each) are the same primitive with more segments, and are drawn with the layout of the bias generator.

## 1 Device

The device cell is drawn by `Rppd` in `altis/src/device/rppd.rs` from the body width w and length l, both on the 5 nm grid, with no bends (b = 0). The body is PolyRes of w by l under SalBlock, which extends Sal.c beyond its sides and ends flush with it. A GatPoly head at each end carries a contact bar Rppd.c from the body, CntB.a wide and w less two CntB.d long, and Metal1 that covers the bar by M1.c1 at its ends and by 70 nm along the segment, as the kit's PCell draws it. pSD encloses all the poly by Rppd.b. EXTBlock covers the body as the SalBlock does and each head by Rppd.d. The smallest segment is 0.5 µm by 0.5 µm (Rppd.a and Rppd.e), and a narrower or shorter one, or one off the grid, is refused. The SPICE card is the kit's subcircuit `rppd` with terminals `1 2 bn` and parameters w and l (for example `rppd w=0.5u l=54u`). Terminal 1 is the bottom head and terminal 2 the top head.

The test `altis/tests/rppd_xor.rs` compares the device with the kit's reference cell `rppd` in `sg13g2_pr.gds` and with the kit's own PCell drawn at test time by `altis/tests/kit_pcell.py`, after aligning the lower-left corners of the PolyRes. The compared layers are those from which the kit's KLayout derivation and Magic's `pres` type form the device and its terminals: GatPoly, PolyRes, SalBlock, EXTBlock, pSD, Cont and Metal1. The kit cells also hold Metal1 pins over the head Metal1, a TEXT label with the resistance, and HeatRes over the body with its own label. HeatRes marks the body for thermal simulation, and neither Magic (which ignores it) nor the KLayout rppd derivation reads it, so none of these are drawn. The test checks that the kit draws no other layer and that the native device draws none of the layers that exclude a poly resistor (Activ, nSD, nSD:block, PWell:block, NBuLay, ThickGateOx, TRANS, EmWind, EmWiHV, Activ:mask, the diode mark and Substrate).

The comparisons give the following results.

| kit cell | w | l | XOR |
|---|---|---|---|
| reference cell `rppd` | 0.5 µm | 0.5 µm | empty |
| PCell `rppd`, b = 0 | 0.5 µm | 0.5 µm | empty |
| PCell `rppd`, b = 0 | 0.5 µm | 54 µm | empty |
| PCell `rppd`, b = 0 | 1 µm | 10 µm | empty |
| PCell `rppd`, b = 0 | 2.005 µm | 3.335 µm | empty |

A 5 nm shift of both contact bars gives an XOR of 3200 nm² on Cont and fails. `kit_pcell.py` refuses a size off the 5 nm grid, an unknown parameter, a missing b and a garbled value before it loads the kit, and a PCell under the kit's minimum fails on the PCell's own message (`Width < 0.5`), because any word that the PCell prints is a failure. The made-up cell `nokit` fails with the message that SG13_dev has no such PCell. The same script draws the MOS PCells as before (CELL W L NG OUT) and any of its PCells by name and parameters (`rppd w=0.5u l=54u b=0 OUT`, `cmim w=6.99u l=6.99u OUT`). Its `cmim` drawings are compared with the native MIM capacitor in the CapArray datasheet, section 1. Below MIM.a, at 1 µm, the `cmim` PCell raises an error, which the script reports as a failure.

## 2 Construction

The segments stand on a pitch of w + Sal.b + 2 Sal.c (1.32 µm for w = 0.5 µm), so the SalBlocks of neighbours keep Sal.b, and their pSD and EXTBlock stay apart by more than pSD.b, EXTB.b and EXTB.c. Slot 0 and the last slot hold the dummies, and segment k stands in slot k + 1, counted from the first end. Segment k runs up from its bottom head when k is even and down when it is odd. Joint k, between segments k - 1 and k, is a Metal1 strap over the two heads at the top when k is odd and at the bottom when it is even. The last end is therefore at the top after an odd number of segments and at the bottom after an even number.

Each end and each tap is brought out by a Via1 and Via2 stack with a Metal2 pad of 0.3 µm by 0.48 µm (Mn.d) to a Metal3 track 0.3 µm wide, which runs straight to the top or bottom edge of the cell and ends in its pin. An end's stack sits on the middle of its head, and a tap's on the middle of its strap, between the two segments. The dummies' heads are tied by Metal1 straps to the guard ring. The guard ring keeps EXTB.c between its pSD and the EXTBlock of every segment, and is built by `GuardRing` with the least pSD margin (Cnt.g2). Without a ring, a Metal1 bar beside each dummy and a Metal2 bar below the bottom pads carry the bulk, with its pin on Metal2 at the left edge. That variant is covered by unit tests only and is not signed off.

The description has the parameters below. The description is refused, with the cell name and the cause, for no segment, a tap at an end, at a joint that does not exist or twice at one joint, a name that repeats another (compared without case) or equals the bulk or an inner joint (`joint_1` and so on), and a segment under Rppd.a or Rppd.e or off the grid.

| parameter | meaning | `rppd_string` |
|---|---|---|
| `name` | cell name | `rppd_string` |
| `w`, `l` | segment width and length in nm | 500, 54000 |
| `segments` | active segments in series | 2 |
| `first`, `last` | nets of the two ends | QR, QB |
| `taps` | joint and net of each tap | joint 1, R1 |
| `bulk` | dummies, substrate terminal and ring | VSS |
| `ring_width` | width of the p+ guard ring in nm, or none | 600 |

The test cell is drawn to the following sizes.

| feature | size |
|---|---|
| segment body | 0.5 µm by 54 µm |
| head (GatPoly beyond the body) | 0.43 µm |
| segment pitch | 1.32 µm |
| guard ring | 0.6 µm wide, inner box 5.86 µm by 56.02 µm |
| cell | 7.24 µm by 57.4 µm, 415.58 µm² |

## 3 Ports

The test cell has the following ports, in the order of the subcircuit. The taps follow the string between its ends, whatever their order in the description.

| port | layer | LEF use | function |
|---|---|---|---|
| QR | Metal3, bottom edge | ANALOG | first end, bottom head of segment 0 |
| R1 | Metal3, top edge | ANALOG | joint 1, between the two segments |
| QB | Metal3, bottom edge | ANALOG | last end, bottom head of segment 1 |
| VSS | Metal1, bottom side of the guard ring | GROUND | dummies, substrate terminals and guard ring |

## 4 Hand calculation

The kit's rppd subcircuit widens the body by 6 nm and its model card by another 6 nm (`xw`), and adds a head resistance of 35 Ω·µm over w at each end. The sheet resistance of the body is 260 Ω per square at res_typ, 286 at res_wcs and 234 at res_bcs (`cornerRES.lib`). The body has coefficients of 170 ppm/K and 0.4 ppm/K², and the heads -950 ppm/K, all from 27 °C. One segment is then

R = Rsh · l / (w + 12 nm) · (1 + 170e-6 ΔT + 0.4e-6 ΔT²) + 2 · 35 Ω·µm / w · (1 - 950e-6 ΔT)

with ΔT = T - 27 °C, which gives the values below for the two segments of the test cell at the three corners of the primitive limits. At 27 °C and res_typ the two segments are 55.12 kΩ.

| corner | resistor section | temperature | body of one segment | heads of one segment | QR to QB |
|---|---|---|---|---|---|
| tt | res_typ, 260 Ω/sq | 30 °C | 27,436.0 Ω | 139.6 Ω | 55.151 kΩ |
| slow | res_wcs, 286 Ω/sq | 125 °C | 30,782.5 Ω | 127.0 Ω | 61.819 kΩ |
| fast | res_bcs, 234 Ω/sq | -40 °C | 24,442.9 Ω | 148.9 Ω | 49.184 kΩ |

The row `rppd_string_r` holds the extracted string from the lowest hand value less 2% to the highest plus 2%, 48.20 kΩ to 63.05 kΩ. The test `altis/tests/rppd_string.rs` runs the bench's circuit on the schematic with the kit's resistor corners in ngspice and holds each corner within 1% of the hand value, which it computes from the card's constants as read from the kit's model files. A sheet resistance planted 10% high fails that comparison, and a missing simulator or model file fails with its name.

## 5 Figures

The figures below come from `signoff run signoff/primitives.toml` at commit ffcccad on the extracted layout, which ends in SIGNOFF PASS. The run at commit 7ba3a63, with `cap_array` beside it, gives the same figures. For `rppd_string`, DRC finds no violation, LVS matches 4 devices and 4 ports, the extraction gives 28.39 fF of wiring and no wiring resistors, the LEF abstract matches the layout in size (7.24 µm by 57.4 µm) and pins, and the committed SPICE and LEF views equal the ones built. A second run at commit 6282970, where the EXTBlock of each head is drawn from the head itself over the same region, ends in SIGNOFF PASS with the same figures. The bench feeds 1 µA from QR to QB through an ammeter, with R1 open.

| row | corner | extracted layout | hand value | limit |
|---|---|---|---|---|
| `rppd_string_r` | tt, 30 °C | 55.151 kΩ | 55.151 kΩ | 48.20 to 63.05 kΩ |
| `rppd_string_r` | slow, 125 °C | 61.819 kΩ | 61.819 kΩ | 48.20 to 63.05 kΩ |
| `rppd_string_r` | fast, -40 °C | 49.184 kΩ | 49.184 kΩ | 48.20 to 63.05 kΩ |
| `rppd_string_area` | bounding box | 415.58 µm² | 415.58 µm² as drawn | at most 457 µm² |

The tap ratio `r_tap_ratio` (QR to R1 over QR to QB) is 0.5 at every corner. No row holds it, because the extraction carries no wiring resistance and both segments are the same device, so only a wiring fault could move it, and LVS finds that first.

## 6 Open points

Magic extracts each resistor body as a net of its own, with about 5.4 fF to 7.0 fF to VSS and 0.79 fF to its neighbours, and signoff ties these floating nets to ground through 1e15 Ω. The body capacitance therefore loads no net of the string in the extracted netlist, and only the kit model's own capacitances stand for it. The geometry checks of `altis check` do not read strings, so the cell has no placement record. The ringless variant has no test cell and is not signed off.
