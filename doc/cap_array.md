# CapArray datasheet

`CapArray` places native cap_cmim MIM units on a grid, one or two sides of a differential network. Each unit has a bottom plate of its own on its own Metal4 wire, so that every unit can be switched on its own, and the units of a side share one top plate. A ring of dummy strips surrounds the active units, and a p+ guard ring closes the array. A second side is drawn as the mirror image of the first about the vertical axis of the cell, unit for unit and wire for wire. The test cell `cap_array` holds the two sampling arrays of the sensor's integrator, ten 0.25 pF units a side, each side one matching group with ten bottom-plate pins and one top-plate pin.

## 1 Device

The unit is the native device cell `altis_cmim_w<w>_l<l>` (sizes in nm), drawn as the kit draws its `cmim` cell. The MIM covers w by l, the Metal5 bottom plate encloses it by 0.6 µm (MIM.c), and the top plate is a grid of 0.42 µm Vmim cuts on a 1.26 µm pitch under a TopMetal1 plate that encloses them by 0.42 µm. The cuts keep 0.36 µm inside the MIM (MIM.d) and are centred as the kit centres them, the offset floored to the 5 nm grid. The cell carries pin shapes on Metal5 and TopMetal1 over the plates, as the kit's reference cell does. Its SPICE card is `cap_cmim` with w and l, top plate first.

A unit test compares the cell by XOR with the kit's PCell, drawn at test time by `altis/tests/kit_pcell.py`, on MIM, Metal5, Vmim and TopMetal1 at eight sizes (the sampling unit, its three dummy strips, the bias generator's 25 µm capacitor, the kit's minimum, an oblong one and one whose cuts do not centre on the grid). It also compares the cell with the kit's reference cell (6.99 µm square) on those layers and both pin layers. Every XOR is empty.

The kit's card gives 1.5 fF/µm² of area and 40 aF/µm of edge, and a mismatch factor of 1 + (g − 1)/√(w·l in µm²), where g has a sigma of 1%. The sampling unit is 12.86 µm square, so its capacitance is 250.13 fF and its own spread is 0.0778% (1 sigma). The width is an even number of grid steps, so the MIM centre lies on the grid and the cuts sit centred (0.55 µm from each edge).

## 2 Construction

Each side is a grid of `cols` by two active units. The pitch is w + 1.8 µm in x, so that the bottom plates keep the 0.6 µm of Mn.f between lines wider than 10 µm. In y it is l + 2.84 µm, so that a TopMetal1 spine of the minimum width (TM1.a, 1.64 µm) fits between the two rows with MIM.e (0.6 µm) to the MIMs on both sides. Two sides meet at the axis without a dummy column between them. One ring of dummies surrounds both. The dummies are MIM strips 3 µm deep across the ring, at the same gaps as the units, so every outer unit faces a MIM edge at the unit gap. Along the ring each strip is as long as the unit beside it, and the corners are 3 µm squares.

The units of a side are placed by the common-centroid rule of `HbtArray` (point-symmetric pairs, nearest the centre first), and side N takes the mirror image of each unit of side P with its own terminal. The parts of each side are drawn as listed in the following table.

| part | layer | drawn as |
|---|---|---|
| top plate | TopMetal1 | each unit's plate carried straight across its MIM edge into the spine, one spine a side between the rows |
| top-plate exit | TopVia1, Metal5, Via4 | at the spine's outer end, a TopVia1 onto a Metal5 pad in the row gap and two Via4 cuts beside it |
| top-plate wire | Metal4 | from that pad along the middle of the row gap to the side's outer edge |
| bottom plate | Metal5, Via4 | two Via4 cuts under each unit, 1 µm in from its outer edge, onto the unit's own track |
| bottom-plate wire | Metal4 | one track per column under the unit's own row, 0.3 µm wide on a 0.54 µm pitch, out to the side's outer edge. The lower row counts its tracks up from its bottom edge and the upper row down from its top edge, so both rows keep their tracks away from the spine and the top-plate wire. |
| shared bottom plate | Metal3 | where a side has a terminal a group, a vertical bar of that terminal between the ring and the edge, joined to the tracks by Via3 |
| dummies | Metal5, TopVia1, TopMetal1 | each dummy's top plate carried outwards onto a TopVia1 on a Metal5 frame that joins every dummy's bottom plate and covers the guard ring |
| frame to ring | Via4 to Via1 | two cuts a level at each corner of the ring, down to its Metal1 on the ground |

No wire of a side passes under the TopMetal1 of a top plate other than its own unit's, and the two sides share no wire. The guard ring is the `GuardRing` of `HbtArray`, 0.6 µm wide and 1.64 µm outside the dummies' bottom plates, and its Metal1 carries the ground pin on its bottom side.

An exit of the top plates at the inner end of the spine, down the axis to the bottom edge, was drawn at commit 8ef8dcb. It puts both summing-node pins next to each other at the axis, but in the sign-off run of that commit its wire beside the innermost unit of the lower row added 0.85 fF to that unit alone (2.51 fF of coupling to its top plate against 1.66 fF for the others). The worst unit then read 0.30% off the mean of its side at tt without mismatch, and the run failed the `cap_array_systematic` row. The exit was therefore moved back to the outer end.

## 3 Ports

The test cell has the following ports, in the order of the subcircuit. The LEF pin use is carried in the description with each port.

| port | layer | LEF use | function |
|---|---|---|---|
| BP0 to BP9 | Metal4, left edge | ANALOG | bottom plate of unit k of side P |
| TP | Metal4, left edge | ANALOG | top plate of side P, a summing node of the integrator |
| BN0 to BN9 | Metal4, right edge | ANALOG | bottom plate of unit k of side N, the twin of unit k of side P |
| TN | Metal4, right edge | ANALOG | top plate of side N |
| VSS | Metal1, bottom side of the guard ring | GROUND | dummies, frame and guard ring |

The LEF obstructs Metal1 to Metal5 and TopMetal1 over the whole cell, and TopMetal2 over the plates. In the design review (finding M4), a 2 µm TopMetal2 probe wire over side P coupled 2.38 fF into TP, twelve times the 0.2 fF that plan section 2.7 allows a swinging net, so only a quiet supply strap of the cell above may be drawn there, by hand and on purpose. The top-plate pins leave at the outer ends, among the bottom-plate pins, so the cell above must shield TP and TN from the bottom-plate wires on their way to the amplifier.

## 4 Placement

The placement record lists every MIM with its grid position, its centre as the origin, its size (`mim_nm`), its top plate (`top`), its unit, group and bottom-plate terminal, and the rule that placed it (`mirror image of (c,r)` on side N). Its header adds `sides`, the unit size `unit_nm` and, for two sides, `twins`, the pairs of nets of side P and side N that the sensor switches together. Groups are numbered side by side, so group 0 is side P and group 1 side N. The grid of `cap_array` is shown below, top row first, with the bottom-plate terminal of each active unit and `d` for a dummy. `doc/scripts/placement_table.py --map` generates it from the committed record.

| row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | d | d | d | d | d | d | d | d | d | d | d | d |
| 2 | d | BP5 | BP6 | BP7 | BP8 | BP9 | BN9 | BN8 | BN7 | BN6 | BN5 | d |
| 1 | d | BP0 | BP1 | BP2 | BP3 | BP4 | BN4 | BN3 | BN2 | BN1 | BN0 | d |
| 0 | d | d | d | d | d | d | d | d | d | d | d | d |

## 5 Geometry checks

`altis check` finds each unit from its MIM, its bottom plate from the Metal5 under the MIM and its top plate from the TopMetal1 over its Vmim cuts, and traces both through the drawn metal and vias to the pins. The units check holds every MIM to an entry of the record by centre and size and both plates to the recorded nets. The centroid check holds each group within 5 nm of the centre of its own side. That centre is taken from the dummy ring: x from the middle of the dummies of the outer rows that stand over the side's columns, y from the middle of the dummies of the outer columns beside its rows, corners left out. An array without dummies falls back on the middle of the side's outermost wired units. The two sides are parted by the axis halfway between the outermost MIMs. The ring check is that of the other arrays. A fourth check, `mirror`, holds MIM, Vmim, TopMetal1, TopVia1, Metal5, Via4, Metal4 and Via3 of side N to the mirror image of side P's about that axis, and every net of the record's twins to the mirror image of the units of its partner.

The geometry cases `tests/cases/geometry/cap_array_*` cover the following faults:
- the array as built, a group 5 nm off and 5.5 nm off on either side, and an outer unit moved 15 nm (1.5 nm for its group), which pass, fail and pass;
- the upper row of a side sheared by 100 nm with its twins, so the units stay symmetric about their own middle but sit 50 nm off the dummy ring;
- a unit moved off its record, two bottom plates joined, a bottom-plate wire moved onto the next unit, a top plate cut off its spine, a unit without Vmim and a dummy whose tie is removed;
- a Metal4 stub under either side alone, and the pins BN0 and BN4 exchanged in layout and record;
- a record with a top plate swapped, a record without its unit size, a cell without MIM and a slit in the ring.

Sign-off plants two faults in a copy of the project. `tracks_reversed` draws the tracks of side N in reverse order, which DRC, LVS and the units check accept and the mirror check refuses. `top_wire_under_unit` adds a Metal4 stub of the top-plate wire under the outer unit of the lower row, which every check of the layout accepts and the row `cap_array_systematic` refuses.

## 6 Figures

The rows of `signoff/primitives.limits.toml` are measured by the `cap_array` bench on the netlist that Magic extracts with capacitance. The bench drives unit k of side P with 1 V at 100 kHz and its twin on side N with −1 V, as the sides swing in the sensor, while every other plate sits at 0 V. Each unit's capacitance is taken from the current into its top plate, so the coupling of a unit's own wire to its top plate counts with the unit, and the coupling of its twin across the axis counts against it. The error figures are each unit against the mean of the other nine of its side.

The hand value of the spread is 1%/12.86 × √(1 + 1/9) = 0.0820% (1 sigma). The limits of the spread row lie a factor of 1.5 either side of it, and those of the ratio row at 1.5 times its 3 sigma, so that a systematic error of the layout counts too. The mismatch of every unit is the same, so the sampled rows hold unit 0 of side P, and the systematic row holds the worst of the twenty units without mismatch at every corner, to the 0.123% that the ratio row leaves beside the hand 3 sigma. `altis/tests/cap_array.rs` reads the spread and the area scaling from the kit's card, holds both sampled rows to that hand value, and runs a second Monte Carlo of 40 samples on the schematic with seeds apart from sign-off's, which gives 0.0818%.

The figures in the following table are from `signoff run signoff/primitives.toml` on the tree of commit 7ba3a63, which ended in SIGNOFF PASS.

| row | limit | figure | where |
|---|---|---|---|
| `cap_array_spread` | 0.0546 to 0.1230% | 0.1043% | tt, 30 samples |
| `cap_array_ratio` | ±0.3689% | −0.285 to 0.341% (mean 0.028%) | tt, 30 samples |
| `cap_array_systematic` | at most 0.1229% | 0.088, 0.080, 0.098% | tt, slow, fast |
| `cap_array_unit` | 222.8 to 278.0 fF | 251.81, 276.72, 226.95 fF | tt, slow, fast |
| `cap_array_area` | at most 8219 µm² | 7471.9 µm² | layout |

The sample sigma of 0.1043% is 27% above the hand value. A sigma from 30 samples has a standard error of about 13%, and the same seeds on the layout of commit e4272f7, whose extracted netlist numbers the devices otherwise, gave 0.0805%.

The extracted coupling of each unit's bottom plate to its own top plate is 1.655 to 1.679 fF, except for the two units next to the axis. These have 1.514 fF, and 0.099 fF to the other side's top plate, which the antiphase drive subtracts. That makes them the worst units, 0.088% under the mean of their side at tt. Each such coupling belongs to one unit and is averaged by the rotation. The top plates couple 11.6 fF each to VSS and 1.9 fF to each other, and they swing together, so the latter sees only the amplifier's error. The unit reads 1.68 fF (0.67%) above the hand value at tt, which is its coupling to its own top plate.

## 7 Area

The cell is 162.08 µm by 46.10 µm (7471.9 µm²). Section 4.5 of the plan allots 12,000 µm² to all 9 pF of capacitors, so a 5/9 share for the sampling arrays is 6,667 µm², which the cell exceeds by 12%. The 2 pF integration capacitors are not drawn yet. Sharing this cell's dummy ring and frame with them in `tsense_caps` is the lever that can keep the capacitor line near its allotment. With a ring of full-size dummy units, as at commit e4272f7, the cell took 11,966 µm².

## 8 Limits of the generator

A side has two rows and one matching group with one top plate. Other descriptions are refused by name, as are a unit or dummy strip whose centre is off the grid or narrower than MIM.a, a dummy ring of more than one unit, names that repeat (SPICE folds case) or equal the ground, and a second side whose terminal count differs from the first.
