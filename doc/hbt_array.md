# HbtArray datasheet

`HbtArray` places npn13G2 units (one emitter, le = 0.9 µm, we = 0.07 µm) on a square grid, assigns the active units to matching groups by a computed common-centroid rule, surrounds them with dummy units and closes the array with a p+ substrate guard ring. The test cell `hbt_array_3x3` is the array of the sensor's sensing core.

## 1 Construction

Each unit is an instance of the native device cell `altis_npn13g2`. Its layers equal the kit's reference cell `npn13G2` on every layer that device recognition reads, which a unit test checks by XOR. The device cell carries its SPICE card (model `npn13G2`, le and we taken from the rules table), and each instance carries the nets of its four terminals, so the SPICE view is written from the placed units. An instance is named by its grid position, `Q<column>_<row>`, counted from the lower-left dummy. Neighbouring units share their substrate ties (npnG2.f), so the pitch is 5.80 µm in x and 6.21 µm in y. The emitter window centre is the origin of each unit.

The active units form one matching group of nine. Each has its own collector-base terminal, joined by a Metal1 strap beside the emitter and brought up on its own Metal3 track to a pin on the top edge. The sixteen dummy units have collector, base and emitter on VSS. Every emitter row is one Metal2 bar, tied at both ends to the guard ring.

The guard ring is a cell of its own, named from its kind and size (`altis_ring_psub_<width>x<height>_w<ring width>_m<implant margin>` in nm), so that it has a GDS view apart from the array. It is 0.6 µm wide, lies 0.4 µm outside the substrate ties, and is covered by Metal1 along its whole length. A contact row runs along the centre line of every side. A contact sits on each corner where two centre lines cross, and the gaps between contacts are Cnt.b or one 5 nm step more, because the remainder of a side is spread over its gaps. A side too short to take its remainder that way grows the ring in 5 nm steps, which the 3x3 array does not need. The ring width must be a multiple of 10 nm, so that the contact rows lie on the 5 nm grid. Its pSD abuts the pSD of the substrate ties, so no pSD notch is left. The ring holds no device and therefore has no subcircuit in the SPICE view.

## 2 Ports

The test cell has the following ports, in the order of the subcircuit. The LEF pin use is carried in the description with each port.

| port | layer | LEF use | function |
|---|---|---|---|
| N0 to N8 | Metal3, top edge | ANALOG | collector and base of active unit k |
| VSS | Metal1, bottom side of the guard ring | GROUND | emitters, dummies, substrate and guard ring |

The LEF obstruction of each metal layer covers all of its metal except the pin shapes, so every pin is open to a router.

## 3 Placement

`altis build` writes the placement record `build/placement/hbt_array_3x3.toml` from the same description as the views, and the copy in `views/placement/` is held equal to it by sign-off. The origin of a unit is the centre of its emitter window, in nm in the cell's coordinates. Grid positions count from the lower-left dummy. The active units are taken as point-symmetric pairs, nearest the centre first, and the centre unit goes to the group of odd size. The record of the test cell is shown in the following table, which `doc/scripts/placement_table.py` generates from the committed record.

| grid | origin x (µm) | origin y (µm) | group | terminal | rule |
|---|---|---|---|---|---|
| (0,0) | 4.350 | 4.330 | dummy | VSS | dummy ring |
| (1,0) | 10.150 | 4.330 | dummy | VSS | dummy ring |
| (2,0) | 15.950 | 4.330 | dummy | VSS | dummy ring |
| (3,0) | 21.750 | 4.330 | dummy | VSS | dummy ring |
| (4,0) | 27.550 | 4.330 | dummy | VSS | dummy ring |
| (0,1) | 4.350 | 10.540 | dummy | VSS | dummy ring |
| (1,1) | 10.150 | 10.540 | 0 | N0 | pair 2, pairs taken nearest the centre first |
| (2,1) | 15.950 | 10.540 | 0 | N1 | pair 0, pairs taken nearest the centre first |
| (3,1) | 21.750 | 10.540 | 0 | N2 | pair 3, pairs taken nearest the centre first |
| (4,1) | 27.550 | 10.540 | dummy | VSS | dummy ring |
| (0,2) | 4.350 | 16.750 | dummy | VSS | dummy ring |
| (1,2) | 10.150 | 16.750 | 0 | N3 | pair 1, pairs taken nearest the centre first |
| (2,2) | 15.950 | 16.750 | 0 | N4 | centre unit |
| (3,2) | 21.750 | 16.750 | 0 | N5 | point reflection of (1,2) |
| (4,2) | 27.550 | 16.750 | dummy | VSS | dummy ring |
| (0,3) | 4.350 | 22.960 | dummy | VSS | dummy ring |
| (1,3) | 10.150 | 22.960 | 0 | N6 | point reflection of (3,1) |
| (2,3) | 15.950 | 22.960 | 0 | N7 | point reflection of (2,1) |
| (3,3) | 21.750 | 22.960 | 0 | N8 | point reflection of (1,1) |
| (4,3) | 27.550 | 22.960 | dummy | VSS | dummy ring |
| (0,4) | 4.350 | 29.170 | dummy | VSS | dummy ring |
| (1,4) | 10.150 | 29.170 | dummy | VSS | dummy ring |
| (2,4) | 15.950 | 29.170 | dummy | VSS | dummy ring |
| (3,4) | 21.750 | 29.170 | dummy | VSS | dummy ring |
| (4,4) | 27.550 | 29.170 | dummy | VSS | dummy ring |

`make pictures` draws the array with `doc/scripts/hbt_array_png.py` into `build/doc/hbt_array_3x3.png`, which is not committed. It shows Activ, pSD, TRANS, Cont, Metal1 to Metal3 and the emitter windows, and labels each unit with its terminal and group, or `d` for a dummy.

## 4 Geometry checks

`altis check hbt_array_3x3` reads the built GDS with gds21 and the record, and runs the three checks below. `make test` runs it on every array that `make views` builds.

| check | passes when |
|---|---|
| units | every recorded unit has an emitter window at its origin, no window is unrecorded, and the collector and base of each unit reach the recorded terminal (the emitter reaches VSS) through the drawn metal and vias |
| centroid | the units that each group's terminals reach have their centroid within 5 nm of the array centre in x and y, where the array centre is the middle of the outermost emitter windows |
| ring | Activ under pSD and Metal1 each close a ring at least as wide as the record's `ring_width_nm` around every unit, and no stretch of more than Cnt.b + 5 nm (185 nm) along the centre line of a side, counted from the corner where it meets the next centre line, is without a contact |

The width is tested by eroding each layer with a square one grid step narrower than the ring and asking whether what is left still encloses every unit. A side's stretches are measured between the contacts that its centre line crosses. The clean test cell gives the following results in `make test` from a clean clone at commit 2b6e6dd.

| check | result |
|---|---|
| units | 25 units, 9 terminals and VSS as recorded |
| centroid | group 0 (9 units) 0.0 nm off in x and in y |
| ring | both layers closed at 600 nm; 91 contacts on the bottom and top sides and 97 on the left and right, longest stretch 185 nm |

The cases in `tests/cases/geometry/` build the test cell, damage the layout or the record, and compare the verdict of `altis check` with the one that the case expects. The figures in the messages agree with hand values: a unit moved 90 nm gives 90/9 = 10.0 nm for a group of nine and 90.0 nm for a group of one, a missing contact in a side leaves two gaps and a contact (180 + 160 + 180 to 185 nm), and a missing corner contact leaves half a contact and one gap (80 + 180 nm).

| case | damage | expected verdict |
|---|---|---|
| `dem_nine_terminals` | none, one group of nine units on nine terminals | pass |
| `groups_1_8`, `groups_8_1` | none, groups of one and eight in both orders | pass |
| `centroid_5nm_off` | centre unit moved 45 nm, group 5.0 nm off | pass |
| `centroid_past_limit` | centre unit moved 50 nm, group 5.6 nm off | centroid fails |
| `centroid_10nm_off` | centre unit moved 90 nm, group 10.0 nm off | centroid fails |
| `groups_1_8_single_off`, `groups_8_1_single_off` | the group of one moved 90 nm, in both orders | centroid fails for that group |
| `activ_gap_5nm` | 5 nm slit across the left side in Activ | ring fails, widest closed Activ ring 500 nm (the substrate ties) |
| `metal1_gap_5nm` | 5 nm slit across the top side in Metal1 | ring fails, no closed Metal1 ring |
| `ring_5nm_narrow` | ring 595 nm wide in Activ and Metal1 | ring fails, widest closed ring 595 nm |
| `metal1_5nm_narrow` | ring 595 nm wide in Metal1 only | ring fails for Metal1 |
| `contact_missing_side` | middle contact of the right side removed | ring fails, 525 nm stretch |
| `contact_missing_corner` | lower-left corner contact removed | ring fails, 260 nm stretch |
| `contact_gap_past_limit` | middle contact of the left side moved 10 nm | ring fails, 195 nm stretch |
| `terminals_swapped_in_record` | record gives N3 and N4 to each other's units | units fails |
| `unit_moved_off_record` | a dummy moved 10 nm in the layout only | units fails |
| `no_gds`, `garbled_gds`, `gds_without_cell` | GDS missing, cut off halfway, or holding another cell name | input fails |
| `garbled_record` | record with an unclosed table header | input fails |

In `make test` of the clean-clone CI run at commit ada90ef every case gives its expected verdict, and `tests/cases/geometry/misses.toml` lists none. Two planted faults in `signoff/primitives.toml` rebuild the views with a patch from `tests/faults/` and run `make check`. Both are caught in the sign-off run at commit 2b6e6dd. Run by hand on a patched copy at the same commit, the checks print the following. In `unit_off_centroid` the first active unit and the dummy to its left trade places, and the centroid check reports the group at -644.4 nm in x, which is one pitch over nine units (5.80 µm / 9). In `guard_ring_deleted` the ring is not placed, and the ring check finds no closed Metal1 ring and an Activ ring of only 500 nm (the substrate ties). The units check fails as well, because the emitter bars then reach no ground pin.

The ring check has a known limit. It finds the sides from the hole of the ring around the first unit, so a ring whose Activ touched the substrate ties would be read as the tie around that unit and would fail, though it might be sound. The generator keeps 0.4 µm between them.

## 5 Figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted layout at commit 8ab9aab. The run at commit 2b6e6dd, after the contact rows of the guard ring were respaced, gives the same excess at every corner (4.095% at slow and 1.221% at fast are the values that it prints) and the same area. The bench `hbt_dvbe` forces 1 µA into N0 and 1 µA into N1 to N8 tied (125 nA a unit), at the temperature of each corner. The excess is ΔVBE over (kT/q)·ln 8 at the simulator's temperature, less one.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| temperature (°C) | 30 | 125 | -40 | |
| ΔVBE (mV) | 55.641 | 74.267 | 42.289 | |
| (kT/q)·ln 8 (mV) | 54.32 | 71.35 | 41.78 | |
| excess over (kT/q)·ln 8 (%) | 2.427 | 4.095 | 1.221 | 0 to 5 |
| VBE of N0 at 1 µA (mV) | 661.1 | 532.8 | 752.2 | none |
| area (µm²) | 1114.9 | | | at most 1225 |

`make test` runs the same bench on the generated view and holds the excess at 30 °C to the bounds of the `hbt_dvbe` row, which it reads from the limits file. It also holds the ratio of ΔVBE at 125 °C and -40 °C within 5% of the ratio of absolute temperatures, and the excess at -40, 30 and 125 °C within 0.2 percentage points of the model-card decomposition of section 6.

## 6 Excess of ΔVBE

The excess is the emission coefficient of the collector current in the kit's VBIC card for npn13G2. The forward emission coefficient nf is 1.018 at tnom = 27 °C and rises with tnf = 1.5·10⁻⁴ /K, which gives most of the excess and its rise with temperature. The base-charge factor q1 = 1 + qje/ver, with a reverse Early voltage ver of 5.3 V, adds 0.4 to 0.7%, because the depletion charge of the emitter junction grows with VBE. Leakage adds less than 0.1 percentage point at the bench's current.

The study `doc/studies/dvbe_excess.py` shows this. It runs one npn13G2 at the single current and one at an eighth of it (tt, `hbt_typ`), reads the collector currents through zero-volt sources, and compares the excess with the hand value nf(T)·(1 + ln(q1(VBE1)/q1(VBE2))/ln 8) - 1. Its output at commit 8ab9aab is given below.

| current | temperature (°C) | excess | excess from the collector currents | nf(T) - 1 | q1 term | hand value |
|---|---|---|---|---|---|---|
| 1 µA | -40 | 1.24% | 1.24% | 0.78% | 0.41% | 1.19% |
| 1 µA | 30 | 2.43% | 2.42% | 1.85% | 0.52% | 2.37% |
| 1 µA | 125 | 4.08% | 4.07% | 3.30% | 0.67% | 3.99% |
| 100 nA | -40 | 1.20% | 1.18% | 0.78% | 0.40% | 1.18% |
| 100 nA | 30 | 2.39% | 2.37% | 1.85% | 0.51% | 2.36% |
| 100 nA | 125 | 4.32% | 4.30% | 3.30% | 0.67% | 3.99% |

At 1 µA the hand value is within 0.1 percentage point of the simulation at every temperature. The excess measured from the collector currents equals the excess at the forced currents, so the base current does not cause it. Leakage shows only at ten times less current and 125 °C, where it adds 0.3 percentage points (12.5 nA a unit).
