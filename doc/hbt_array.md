# HbtArray datasheet

`HbtArray` places npn13G2 instances (one emitter, le = 0.9 µm, we = 0.07 µm) on a square grid, joins them into units of one or more parallel instances, assigns the units to matching groups by a computed common-centroid rule, surrounds them with dummy instances and closes the array with a p+ substrate guard ring. Three test cells are signed off. `hbt_array_9x4` is the array of the sensor's sensing core, nine units of four instances. `hbt_array_3x3` is the same core with one instance a unit. `hbt_bias_pair` is the bias generator's pair on the grid of `hbt_array_9x4`, one unit of four instances on QA against eight on QB, with every emitter on a net of its own.

## 1 Construction

Each unit is an instance of the native device cell `altis_npn13g2`. Its layers equal the kit's reference cell `npn13G2` on every layer that device recognition reads, which a unit test checks by XOR. The device cell carries its SPICE card (model `npn13G2`, le and we taken from the rules table), and each instance carries the nets of its four terminals, so the SPICE view is written from the placed units. An instance is named by its grid position, `Q<column>_<row>`, counted from the lower-left dummy. Neighbouring units share their substrate ties (npnG2.f), so the pitch is 5.80 µm in x and 6.21 µm in y. The emitter window centre is the origin of each unit.

In `hbt_array_3x3` and `hbt_array_9x4` the active units form one matching group of nine, and each unit has its own collector-base terminal. In `hbt_bias_pair` they form two groups, unit 0 on QA and units 1 to 8 on QB. Every active instance joins collector and base with a Metal1 strap beside the emitter and is brought up on a Metal3 track of its own, one track per active row in each column. A terminal of one instance ends in a pin on the top edge. The tracks of a terminal of several instances end on a Metal4 bus of that terminal above the guard ring, one bus per terminal in terminal order, and each bus carries its pin at the right edge. Every emitter row is one Metal2 bar. Where the emitters are on the ground, each bar is tied at both ends to the guard ring and the dummy instances have collector, base and emitter on VSS. An array may instead give its emitters a net of their own (VE of `hbt_bias_pair`), which lets the bias generator raise both sides of its pair above the substrate. Each bar then goes up by Via2 at both ends to a Metal3 strap over the ring, the left strap carries the pin at the bottom side, and each dummy has collector, base and emitter on that net and its substrate on VSS.

The units of one matching group may share a terminal, as the eight units of QB do in `hbt_bias_pair`. The generator refuses a terminal shared by two groups, one that repeats another only in case, and one that equals the ground or the emitter net.

A unit of several instances is placed as a group of its own by the same rule as the matching groups, so each unit is two point-symmetric pairs and its centroid is the array centre. The units are then taken into the matching groups in order. The kit gives each npn13G2 instance an independent area factor of 10% (1 sigma), so the saturation current of a four-instance unit spreads by 5% and that of eight such units by 1.8%.

The guard ring is a cell of its own, named from its kind and size (`altis_ring_psub_<width>x<height>_w<ring width>_m<implant margin>` in nm), so that it has a GDS view apart from the array. It is 0.6 µm wide, lies 0.4 µm outside the substrate ties, and is covered by Metal1 along its whole length. A contact row runs along the centre line of every side. A contact sits on each corner where two centre lines cross, and the gaps between contacts are Cnt.b or one 5 nm step more, because the remainder of a side is spread over its gaps. A side too short to take its remainder that way grows the ring in 5 nm steps, which the 3x3 array does not need. The ring width must be a multiple of 10 nm, so that the contact rows lie on the 5 nm grid. Its pSD abuts the pSD of the substrate ties, so no pSD notch is left. The ring holds no device and therefore has no subcircuit in the SPICE view.

## 2 Ports

The test cells have the following ports, in the order of the subcircuit. The LEF pin use is carried in the description with each port.

| port | layer | LEF use | function |
|---|---|---|---|
| N0 to N8 of `hbt_array_3x3` | Metal3, top edge | ANALOG | collector and base of active unit k |
| N0 to N8 of `hbt_array_9x4` | Metal4, right end of bus k | ANALOG | collector and base of the four instances of unit k |
| QA, QB of `hbt_bias_pair` | Metal4, right end of buses 0 and 1 | ANALOG | collector and base of unit 0, and of units 1 to 8 |
| VE of `hbt_bias_pair` | Metal3, bottom of the left strap | ANALOG | every emitter, and the dummies' collectors and bases |
| VSS | Metal1, bottom side of the guard ring | GROUND | emitters where they have no net of their own, dummies, substrate and guard ring |

The LEF obstruction of each metal layer covers all of its metal except the pin shapes, so every pin is open to a router.

## 3 Placement

`altis build` writes the placement record `build/placement/CELL.toml` of each test cell from the same description as the views, and the copy in `views/placement/` is held equal to it by sign-off. The record lists every instance with its grid position, its origin, its orientation, its unit and group (or `dummy`), its terminal and the rule that placed it. The origin is the centre of the emitter window, in nm in the cell's coordinates. The generator places every instance unturned, at `R0`. Grid positions count from the lower-left dummy. Instances are taken as point-symmetric pairs, nearest the centre first, and a centre instance, where the grid has one, goes to the group of odd size. The pairs are dealt to the unit or group that needs the most, the lower index first on a tie, so the nine units of `hbt_array_9x4` take pairs 0 to 8 and then pairs 9 to 17 in the same order.

The grid of `hbt_array_9x4` is shown below, top row first, with the terminal of each active instance and `d` for a dummy. `doc/scripts/placement_table.py --map` generates it from the committed record.

| row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 7 | d | d | d | d | d | d | d | d |
| 6 | d | N8 | N4 | N0 | N8 | N3 | N7 | d |
| 5 | d | N6 | N7 | N3 | N2 | N6 | N5 | d |
| 4 | d | N2 | N5 | N1 | N0 | N4 | N1 | d |
| 3 | d | N1 | N4 | N0 | N1 | N5 | N2 | d |
| 2 | d | N5 | N6 | N2 | N3 | N7 | N6 | d |
| 1 | d | N7 | N3 | N8 | N0 | N4 | N8 | d |
| 0 | d | d | d | d | d | d | d | d |

The record of `hbt_array_9x4` is shown in the following table, which `doc/scripts/placement_table.py` generates from the committed record.

| grid | origin x (µm) | origin y (µm) | orientation | unit | group | terminal | rule |
|---|---|---|---|---|---|---|---|
| (0,0) | 4.350 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (1,0) | 10.150 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (2,0) | 15.950 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (3,0) | 21.750 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (4,0) | 27.550 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (5,0) | 33.350 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (6,0) | 39.150 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (7,0) | 44.950 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (0,1) | 4.350 | 10.540 | R0 | dummy | dummy | VSS | dummy ring |
| (1,1) | 10.150 | 10.540 | R0 | 7 | 0 | N7 | pair 16, pairs taken nearest the centre first |
| (2,1) | 15.950 | 10.540 | R0 | 3 | 0 | N3 | pair 12, pairs taken nearest the centre first |
| (3,1) | 21.750 | 10.540 | R0 | 8 | 0 | N8 | pair 8, pairs taken nearest the centre first |
| (4,1) | 27.550 | 10.540 | R0 | 0 | 0 | N0 | pair 9, pairs taken nearest the centre first |
| (5,1) | 33.350 | 10.540 | R0 | 4 | 0 | N4 | pair 13, pairs taken nearest the centre first |
| (6,1) | 39.150 | 10.540 | R0 | 8 | 0 | N8 | pair 17, pairs taken nearest the centre first |
| (7,1) | 44.950 | 10.540 | R0 | dummy | dummy | VSS | dummy ring |
| (0,2) | 4.350 | 16.750 | R0 | dummy | dummy | VSS | dummy ring |
| (1,2) | 10.150 | 16.750 | R0 | 5 | 0 | N5 | pair 14, pairs taken nearest the centre first |
| (2,2) | 15.950 | 16.750 | R0 | 6 | 0 | N6 | pair 6, pairs taken nearest the centre first |
| (3,2) | 21.750 | 16.750 | R0 | 2 | 0 | N2 | pair 2, pairs taken nearest the centre first |
| (4,2) | 27.550 | 16.750 | R0 | 3 | 0 | N3 | pair 3, pairs taken nearest the centre first |
| (5,2) | 33.350 | 16.750 | R0 | 7 | 0 | N7 | pair 7, pairs taken nearest the centre first |
| (6,2) | 39.150 | 16.750 | R0 | 6 | 0 | N6 | pair 15, pairs taken nearest the centre first |
| (7,2) | 44.950 | 16.750 | R0 | dummy | dummy | VSS | dummy ring |
| (0,3) | 4.350 | 22.960 | R0 | dummy | dummy | VSS | dummy ring |
| (1,3) | 10.150 | 22.960 | R0 | 1 | 0 | N1 | pair 10, pairs taken nearest the centre first |
| (2,3) | 15.950 | 22.960 | R0 | 4 | 0 | N4 | pair 4, pairs taken nearest the centre first |
| (3,3) | 21.750 | 22.960 | R0 | 0 | 0 | N0 | pair 0, pairs taken nearest the centre first |
| (4,3) | 27.550 | 22.960 | R0 | 1 | 0 | N1 | pair 1, pairs taken nearest the centre first |
| (5,3) | 33.350 | 22.960 | R0 | 5 | 0 | N5 | pair 5, pairs taken nearest the centre first |
| (6,3) | 39.150 | 22.960 | R0 | 2 | 0 | N2 | pair 11, pairs taken nearest the centre first |
| (7,3) | 44.950 | 22.960 | R0 | dummy | dummy | VSS | dummy ring |
| (0,4) | 4.350 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (1,4) | 10.150 | 29.170 | R0 | 2 | 0 | N2 | point reflection of (6,3) |
| (2,4) | 15.950 | 29.170 | R0 | 5 | 0 | N5 | point reflection of (5,3) |
| (3,4) | 21.750 | 29.170 | R0 | 1 | 0 | N1 | point reflection of (4,3) |
| (4,4) | 27.550 | 29.170 | R0 | 0 | 0 | N0 | point reflection of (3,3) |
| (5,4) | 33.350 | 29.170 | R0 | 4 | 0 | N4 | point reflection of (2,3) |
| (6,4) | 39.150 | 29.170 | R0 | 1 | 0 | N1 | point reflection of (1,3) |
| (7,4) | 44.950 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (0,5) | 4.350 | 35.380 | R0 | dummy | dummy | VSS | dummy ring |
| (1,5) | 10.150 | 35.380 | R0 | 6 | 0 | N6 | point reflection of (6,2) |
| (2,5) | 15.950 | 35.380 | R0 | 7 | 0 | N7 | point reflection of (5,2) |
| (3,5) | 21.750 | 35.380 | R0 | 3 | 0 | N3 | point reflection of (4,2) |
| (4,5) | 27.550 | 35.380 | R0 | 2 | 0 | N2 | point reflection of (3,2) |
| (5,5) | 33.350 | 35.380 | R0 | 6 | 0 | N6 | point reflection of (2,2) |
| (6,5) | 39.150 | 35.380 | R0 | 5 | 0 | N5 | point reflection of (1,2) |
| (7,5) | 44.950 | 35.380 | R0 | dummy | dummy | VSS | dummy ring |
| (0,6) | 4.350 | 41.590 | R0 | dummy | dummy | VSS | dummy ring |
| (1,6) | 10.150 | 41.590 | R0 | 8 | 0 | N8 | point reflection of (6,1) |
| (2,6) | 15.950 | 41.590 | R0 | 4 | 0 | N4 | point reflection of (5,1) |
| (3,6) | 21.750 | 41.590 | R0 | 0 | 0 | N0 | point reflection of (4,1) |
| (4,6) | 27.550 | 41.590 | R0 | 8 | 0 | N8 | point reflection of (3,1) |
| (5,6) | 33.350 | 41.590 | R0 | 3 | 0 | N3 | point reflection of (2,1) |
| (6,6) | 39.150 | 41.590 | R0 | 7 | 0 | N7 | point reflection of (1,1) |
| (7,6) | 44.950 | 41.590 | R0 | dummy | dummy | VSS | dummy ring |
| (0,7) | 4.350 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (1,7) | 10.150 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (2,7) | 15.950 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (3,7) | 21.750 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (4,7) | 27.550 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (5,7) | 33.350 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (6,7) | 39.150 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |
| (7,7) | 44.950 | 47.800 | R0 | dummy | dummy | VSS | dummy ring |

The record of `hbt_array_3x3` follows, generated in the same way.

| grid | origin x (µm) | origin y (µm) | orientation | unit | group | terminal | rule |
|---|---|---|---|---|---|---|---|
| (0,0) | 4.350 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (1,0) | 10.150 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (2,0) | 15.950 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (3,0) | 21.750 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (4,0) | 27.550 | 4.330 | R0 | dummy | dummy | VSS | dummy ring |
| (0,1) | 4.350 | 10.540 | R0 | dummy | dummy | VSS | dummy ring |
| (1,1) | 10.150 | 10.540 | R0 | 0 | 0 | N0 | pair 2, pairs taken nearest the centre first |
| (2,1) | 15.950 | 10.540 | R0 | 1 | 0 | N1 | pair 0, pairs taken nearest the centre first |
| (3,1) | 21.750 | 10.540 | R0 | 2 | 0 | N2 | pair 3, pairs taken nearest the centre first |
| (4,1) | 27.550 | 10.540 | R0 | dummy | dummy | VSS | dummy ring |
| (0,2) | 4.350 | 16.750 | R0 | dummy | dummy | VSS | dummy ring |
| (1,2) | 10.150 | 16.750 | R0 | 3 | 0 | N3 | pair 1, pairs taken nearest the centre first |
| (2,2) | 15.950 | 16.750 | R0 | 4 | 0 | N4 | centre unit |
| (3,2) | 21.750 | 16.750 | R0 | 5 | 0 | N5 | point reflection of (1,2) |
| (4,2) | 27.550 | 16.750 | R0 | dummy | dummy | VSS | dummy ring |
| (0,3) | 4.350 | 22.960 | R0 | dummy | dummy | VSS | dummy ring |
| (1,3) | 10.150 | 22.960 | R0 | 6 | 0 | N6 | point reflection of (3,1) |
| (2,3) | 15.950 | 22.960 | R0 | 7 | 0 | N7 | point reflection of (2,1) |
| (3,3) | 21.750 | 22.960 | R0 | 8 | 0 | N8 | point reflection of (1,1) |
| (4,3) | 27.550 | 22.960 | R0 | dummy | dummy | VSS | dummy ring |
| (0,4) | 4.350 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (1,4) | 10.150 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (2,4) | 15.950 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (3,4) | 21.750 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |
| (4,4) | 27.550 | 29.170 | R0 | dummy | dummy | VSS | dummy ring |

`make pictures` draws each array with `doc/scripts/hbt_array_png.py` into `build/doc/CELL.png`, which is not committed. It shows Activ, pSD, TRANS, Cont, Metal1 to Metal4 and the emitter windows, and labels each instance with its terminal and group, or `d` for a dummy.

## 4 Geometry checks

`altis check CELL` reads the built GDS with gds21 and the record, and runs the three checks below. `make test` runs it on every array that `make views` builds. Each report line carries its own verdict, and the command fails when any line fails.

### 4.1 What each check reads

The record is read first. Its keys are fixed, and an unknown key, a coordinate or width outside the 32-bit range of a GDS, a device that the checks do not know, and in an npn13G2 record an origin other than the emitter window centre, a ring kind other than `psub` or an orientation other than `R0`, `R90`, `R180` or `R270`, is refused as an input fault that names the key. The units of one group may share a terminal, as the eight outer units of a 1:8 pair share one pin, and a terminal of units in two groups is refused. The grid size and the pitch are read for their form only.

The layout is read flat, with every reference expanded. A wire drawn as a Manhattan GDS path with flush ends (path type 0) or square ends half its width past its points (type 2) is read as its outline, with each bend squared off. Repeated points and points midway along a straight run are dropped first. A path with round ends, custom end extensions, a segment that is not Manhattan or that turns back, a width that is zero, negative or odd, or a bent path with a leg shorter than its width is refused as an input fault that names the cell, the layer and the cause. KLayout cuts the corners of such short legs in ways that depend on their neighbours. The test `path_outline` draws 400 paths of one to four legs from a fixed seed, reads them with `altis`, and holds the 187 that are read to an XOR of zero against KLayout's own outlines, while the other 213 are refused for a short leg.

Metal and via shapes are joined into nets, and each net is named by the texts on it. A text names a net when it lies on the drawing, pin or label datatype of a metal (Metal1 text on 8/0, 8/2 or 8/25), the last being where the kit's layer map puts net names for its LVS.

The checks read the layout as follows.

| check | reads | passes when |
|---|---|---|
| units | every emitter window, touching pieces merged into one, with the TRANS around it, its contacts (on Activ for the collector, off Activ for the base) and the net of each terminal | windows do not overlap, each is a rectangle of 70 by 900 nm in the record's orientation, the collector lies on the side that the orientation gives and the base opposite, every window matches one record entry at its origin and every entry one window, collector and base reach the recorded terminal and the emitter reaches the ground |
| centroid | the instances that each group's terminals reach, and the middle of the outermost emitter windows | every group, and every unit of several instances, has its centroid within 5 nm of that middle in x and y, units that share a terminal being held together |
| ring | Activ under pSD, Metal1, contacts, NWell and the net of the ring's Metal1 | both layers close a ring at least `ring_width_nm` wide around every instance, the ring's Metal1 is on the ground alone, every contact of a side lies under the ring's Activ under pSD and under its Metal1, each side's contacts leave no stretch of more than Cnt.b + 5 nm (185 nm) along its run, and no part of the ring's Activ under pSD lies in NWell |

The orientation is read from the side of the window on which the collector contacts lie, so an npn13G2 mirrored about its emitter's long axis reads as unturned and one mirrored about the short axis reads as `R180`. Both are the same device geometry as those turns, apart from the kit's text labels. The width of a ring is tested by eroding each layer with a square one grid step narrower than the ring and asking whether what is left still encloses every instance. The sides are taken from the ring of Activ under pSD itself. The inner edge of each side is where the ring ends when entered from outside, taken where most of the side's length agrees, and its depth is what the ring covers along the whole length of that edge. A tap outside the ring or a strap from the ring to a substrate tie inside it therefore moves no side.

Each side is a band of its depth over the full outer length of the ring, so the four corner squares each lie in two bands. Every contact centred in a side's band and under the ring's Activ and Metal1 is projected onto the side, in as many rows as the side holds and at any depth, and the projection must leave no stretch of more than 185 nm along the side's run. The run spans the hole between the corner squares. A corner square that holds a whole contact is tied by the row of the crossing side, so the run starts at its edge. An empty corner square is measured from the centre line of the crossing side, as the two rows then share it. A ring drawn as four abutting tap strips, as the kit's `ptap1` cells draw it, thus passes with contacts every 340 nm along each strip where each side strip starts its row within 185 nm of its end, which holds in all six test cells (80 to 145 nm). A substrate tie that lies in NWell ties the well, so its area in NWell is reported for each side that it lies in, and the n-well ring of the MOS arrays is not judged this way.

### 4.2 What the checks do not judge

Design rules, such as the enclosure of a contact by Metal1 or Activ, are judged by DRC in sign-off, not here. A contact counts as covered when it lies wholly under the layer. The contact rows of a side may lie anywhere within its depth, so a ring several micrometres deep with one row at its outer edge passes, and a corner square that holds one contact, wherever it lies in the square, is taken as tied. The misses that `tests/cases/geometry/misses.toml` lists follow from these rules. A hole that reaches from a side's run back into a tied corner square is not seen (in the cases the moved contact also breaks Cnt.b, which DRC catches), a single contact at the far corner of a wide corner square ties it, contacts on an inward step of a side deeper than the rest of the side are not counted, a kit strip whose centred row starts 190 to 235 nm from its end fails, and a bent path with a leg shorter than its width is refused. The checks know the npn13G2 by its window and the four MOS devices by their gates (MosMirror and MosPair datasheet, section 5), and refuse any other device. The orientation cannot tell a mirrored placement from the turn with the same collector side. A ring whose substrate ties abut it along most of a side is read with the ties as part of that side. The grid and pitch of the record are not compared with the layout, because an origin that the units check finds at a window already fixes each instance.

### 4.3 Results

The clean test cells give the following results in `make test` at commit 20eae10.

| check | `hbt_array_3x3` | `hbt_array_9x4` |
|---|---|---|
| units | 25 instances at their origins and orientations, 9 terminals and VSS as recorded | 64 instances at their origins and orientations, 9 terminals and VSS as recorded |
| centroid | group 0 (9 instances) 0.0 nm off in x and in y | group 0 (36 instances) and each of the nine units (4 instances) 0.0 nm off in x and in y |
| ring | both layers closed at 600 nm, Metal1 on VSS, 89 contacts along the bottom and top runs and 95 along the left and right, longest stretch 185 nm, all 372 ring contacts under Activ and Metal1, none of the ring in NWell | both layers closed at 600 nm, Metal1 on VSS, 141 contacts along the bottom and top runs and 150 along the left and right, longest stretch 185 nm, all 586 ring contacts under Activ and Metal1, none of the ring in NWell |

### 4.4 Cases

The cases in `tests/cases/geometry/` build a test cell, damage the layout or the record, or draw and record it from another assignment, and compare the verdict of `altis check` with the one that the case expects. Damage that the cell model cannot draw (a turned or mirrored device, a second device, a changed device cell, other text datatypes, a turned array, wires rewritten as paths) is applied to the written GDS. The test also fails any message in which a word is doubled. The figures in the messages agree with hand values. A unit moved 90 nm gives 90/9 = 10.0 nm for a group of nine and 90.0 nm for a group of one. An instance moved 25 nm gives 25/4 = 6.25 nm for its unit of four. An instance exchanged with its neighbour in the row moves both units by a quarter of the 5.80 µm pitch (1450 nm). A missing contact in a side leaves two gaps and a contact (180 + 160 + 180 to 185 nm), and a missing corner contact empties the corner square, so the side is measured from the crossing centre line and leaves half a contact and one gap (80 + 180 nm). The bottom row of `hbt_array_3x3` holds 91 contacts, of which the two in the corner squares lie outside the run, which leaves 89, and each column holds 95. A column of 95 contacts has 99 in its band, because the corner contact and the second contact of each corner row reach into it, and a side whose Metal1 is moved away keeps the 4 that the full-length Metal1 of the adjacent sides still covers. The ring contacts of a clean cell number the two full rows and the two columns (2 × 91 + 2 × 95 = 372 and 2 × 143 + 2 × 150 = 586), and KLayout counts the same 586 contacts of `hbt_array_9x4` in the frame between the outer box of its ring and that box shrunk by 600 nm. An NWell box over the top side of `hbt_array_3x3` covers the 31.5 µm by 600 nm of that side (18.900 µm²), and its two ends lie in the corner squares of the left and right sides (0.360 µm² each).

The cases and their verdicts are listed below.

| case | damage | expected verdict |
|---|---|---|
| `dem_nine_terminals` | none, one group of nine units on nine terminals | pass |
| `nine_units_of_four` | none, `hbt_array_9x4` as built | pass |
| `unit_5nm_off` | one instance of unit 0 of `hbt_array_9x4` moved 20 nm, unit 5.0 nm off | pass |
| `unit_past_limit` | that instance moved 25 nm, unit 6.25 nm off, group 0.7 nm off | centroid fails for unit 0 |
| `instance_swapped_between_units` | the instances of units 0 and 1 at (3,3) and (4,3) exchanged in layout and record | centroid fails for units 0 and 1 (±1450 nm), the group passes |
| `pairs_mirrored_about_axis` | pairs reflected about the vertical axis instead of the centre, in layout and record | centroid fails for eight units, units 3 and 5 worst at ∓9315 nm in y |
| `groups_1_8`, `groups_8_1` | none, groups of one and eight in both orders | pass |
| `hbt_bias_pair_as_built` | none, `hbt_bias_pair` as built | pass |
| `hbt_bias_pair_instance_swapped` | an instance of the unit on QA at (3,3) exchanged with its neighbour of QB at (4,3) | centroid fails for unit 0 on QA (1450 nm), both groups keep their count |
| `hbt_bias_pair_emitter_tied_to_ring` | a Via1 from the ring onto the emitter bar of row 3 | units fails, pins VE and VSS are one net |
| `hbt_bias_pair_record_without_emitter` | the record's `emitter` line left out | input fails, a dummy on VE is off the ground |
| `centroid_5nm_off` | centre unit moved 45 nm, group 5.0 nm off | pass |
| `centroid_past_limit` | centre unit moved 50 nm, group 5.6 nm off | centroid fails |
| `centroid_10nm_off` | centre unit moved 90 nm, group 10.0 nm off | centroid fails |
| `groups_1_8_single_off`, `groups_8_1_single_off` | the group of one moved 90 nm, in both orders | centroid fails for that group |
| `npn_turned_on_dummy` | a second npn13G2 turned 90° on the lower-left dummy | units fails, windows overlap |
| `npn_placed_twice` | the centre device placed twice on one spot | units fails, windows overlap |
| `emitter_twice_as_long` | the centre unit drawn with a 1.8 µm emitter | units fails, 70 by 1800 nm against 70 by 900 nm |
| `emitter_10nm_long` | the centre unit drawn with a 910 nm emitter | units fails, 70 by 910 nm |
| `centre_unit_mirrored` | the centre unit mirrored about x | units fails, collector as at `R180` |
| `window_with_extra_vertex` | the window written as a polygon with a collinear extra point | pass |
| `array_turned_90` | `hbt_array_9x4` placed a quarter turned, record turned alike | pass |
| `activ_gap_5nm` | 5 nm slit across the left side in Activ | ring fails, widest closed Activ ring 500 nm (the substrate ties) |
| `metal1_gap_5nm` | 5 nm slit across the top side in Metal1 | ring fails, no closed Metal1 ring |
| `ring_5nm_narrow` | ring 595 nm wide in Activ and Metal1 | ring fails, widest closed ring 595 nm |
| `metal1_5nm_narrow` | ring 595 nm wide in Metal1 only | ring fails for Metal1 |
| `narrow_ring` | ring 400 nm wide, narrower than the substrate ties | pass |
| `ring_floating` | Via1 from the emitter rails to the ring removed, ground pin deleted, VSS texts on the rails | ring fails, Metal1 on no pin |
| `ring_metal1_side_in_2um` | Metal1 of the left side moved 2 µm inwards, still closed and 600 nm wide | ring fails, 95 of 99 contacts not under Metal1 |
| `ring_metal1_side_in_220nm` | Metal1 of the right side moved 220 nm inwards, its edge on the contacts' edge | pass |
| `ring_metal1_side_in_225nm` | the same, moved 225 nm | ring fails, 95 of 99 contacts not under Metal1 |
| `tap_touching_ring`, `tap_apart_from_ring` | a 1 µm substrate tap abutting the right side, and 5 nm from it | pass |
| `strap_to_dummy_tie`, `strap_short_of_dummy_tie` | a 1 µm strap from the left side to the tie of the dummy at (0,2), and 5 nm short of it | pass |
| `strap_to_tie_narrow_ring` | that strap on the 400 nm ring, which the ties outlast in the erosion | pass |
| `contact_missing_side` | middle contact of the right side removed | ring fails, 525 nm stretch |
| `contact_missing_corner` | lower-left corner contact removed | ring fails, 260 nm stretch |
| `contact_gap_one_step_past` | middle contact of the left side moved 5 nm | ring fails, 190 nm stretch |
| `contact_gap_past_limit` | middle contact of the left side moved 10 nm | ring fails, 195 nm stretch |
| `ring_grown_200nm` | ring grown outwards by 200 nm in Activ, Metal1 and pSD, contacts left in place | pass |
| `ring_two_rows` | ring grown outwards by 400 nm to 1000 nm, a second row of contacts 340 nm outside the first | pass |
| `ring_two_rows_outer_contact_missing` | that ring with the middle contact of the left side taken from the outer row | pass |
| `ring_two_rows_both_missing` | the same contact taken from both rows | ring fails, 525 nm stretch |
| `ring_kit_strips` | contacts redrawn as the kit's tap cells place them in four abutting strips | pass |
| `ring_kit_strips_contact_missing` | the middle contact of the left strip removed | ring fails, 520 nm stretch |
| `ring_kit_strips_corner_contact_missing` | the bottom strip's contact in the lower-left corner removed | ring fails, 415 nm on the left side from the bottom centre line |
| `ring_kit_strips_lead_185nm` | the first contact of the left strip moved up 70 nm, 185 nm from the corner square | pass |
| `ring_kit_strips_lead_190nm` | the same contact moved up 75 nm, 190 nm from the corner square | ring fails, 190 nm next to a corner square |
| `ring_kit_strips_last_lead_190nm` | the last contact of the right strip moved down 75 nm | ring fails, 190 nm next to the upper corner square |
| `ring_kit_strips_lead_240nm` | the first contact of the left strip moved up 125 nm, as far from the corner square as a kit strip can start its row | pass, listed miss (fails at 240 nm) |
| `ring_kit_strips_second_contact_missing` | the bottom strip's contact across the edge of the lower-left corner square removed | ring fails, 280 nm next to a corner square |
| `contact_next_to_corner_shifted_180nm` | the bottom row's contact beside the corner contact moved 180 nm along the side | ring fails, listed miss (passes; DRC catches the 5 nm contact space) |
| `ring_kit_strips_second_contact_shifted_140nm` | the bottom strip's contact across the corner edge moved 140 nm | ring fails, listed miss (passes; DRC catches the 40 nm contact space) |
| `corner_only_contacts` | the bottom row removed, contacts stacked in the two lower corner squares | ring fails, 30300 nm stretch |
| `contact_on_inner_tab` | the middle bottom contact moved onto a tab of Activ and Metal1 across the inner edge | pass |
| `contact_straddling_inner_edge` | the same contact across the inner edge without the tab | ring fails, contact not under Activ and 525 nm stretch |
| `inward_bump_with_contacts` | the bottom side 270 nm deeper over 10 µm, its contacts there moved onto the deeper part | pass, listed miss (fails, the band is as deep as the shallowest part) |
| `second_row_half_off_activ` | a second row 340 nm outside the first without growing the ring | ring fails, 93 of 186 contacts off the ring's Activ |
| `wide_ring_corner_contact_missing`, `two_rows_corner_emptied` | the 1000 nm ring with its lower-left corner contact, or both rows' corner contacts, removed | ring fails, 460 nm from the bottom centre line |
| `far_corner_contact_wide_ring` | that ring with one contact put at the far outer corner of the corner square | ring fails, listed miss (passes, the contact ties the corner) |
| `turned_kit_strips`, `turned_kit_strips_contact_missing` | `hbt_array_9x4` turned a quarter with kit strips, and with a middle contact removed | pass, and ring fails with 520 nm |
| `nwell_over_corner_square`, `nwell_at_outer_corner`, `nwell_over_tap` | NWell over the lower-left corner square, over a 100 nm square at its outer corner, and over a tap abutting the ring | ring fails, 0.360, 0.010 and 1.000 µm² in NWell |
| `nwell_abutting_left_side` | NWell abutting the outer edge of the left side | pass |
| `groups_1_8_dummy_rewired`, `groups_1_8_single_unit_on_b`, `nine_units_of_four_1_8_rewired` | the dummy at (0,0) given B in the drawing, the single unit recorded on B, and a B instance of `hbt_array_9x4` wired to A | units fails, input fails naming the terminal, units fails |
| `metal2_paths_collinear_point`, `metal2_paths_repeated_points` | Metal2 paths with a point midway along them, or every point written twice | pass |
| `metal2_paths_custom_zero_extension` | Metal2 paths of type 4 with zero extensions | input fails, custom end extensions |
| `path_long_leg` | a Metal1 L path 2 µm wide with a 3 µm leg from the top side, and a pin island 200 nm past its end | pass |
| `path_short_flush_leg`, `ring_floating_short_leg_to_vss` | the same path with a 50 nm leg, and with its island labelled VSS on the floating ring | input fails for both, the first a listed miss |
| `nwell_over_top_side` | an NWell box laid over the top side of the substrate ring | ring fails, 18.900 µm² of the top side in NWell |
| `groups_1_8_on_one_pin`, `groups_8_1_on_one_pin` | groups of one and eight, the eight units on one pin B, in both orders | pass |
| `groups_1_8_on_one_pin_rewired` | one of the eight, at (1,1), wired to the single unit's pin A | units fails, collector on A where the record gives B |
| `nine_units_of_four_1_8_on_one_pin` | `hbt_array_9x4` in groups of one and eight, the eight units on one pin | pass |
| `nine_units_of_four_1_8_swapped` | that array with the instances at (3,3) and (4,3) exchanged | centroid fails, units 1 to 8 on B at -181.2 nm (5800/32) |
| `metal2_paths_square_ends` | every Metal2 rectangle of `hbt_array_9x4` written as a path with square ends | pass |
| `terminals_swapped_in_record` | record gives N3 and N4 to each other's units | units fails |
| `unit_moved_off_record` | a dummy moved 10 nm in the layout only | units fails |
| `origin_wraps_when_doubled` | an origin of -9223372036854759858 nm in the record | input fails, naming `origin_nm` |
| `ring_kind_nwell`, `device_not_npn` | ring kind `nwell` or device `pnpMPA` in the record | input fails, naming the key |
| `no_gds`, `garbled_gds`, `gds_without_cell` | GDS missing, cut off halfway, or holding another cell name | input fails |
| `garbled_record` | record with an unclosed table header | input fails |

Before the repairs of the ring, record and reference reading, the `altis` of commit 342358c, run on the same cases with the orientation key taken out of each record, let the cases `ring_floating`, `ring_metal1_side_in_2um`, `centre_unit_mirrored` and `emitter_twice_as_long` pass all three checks. It failed `npn_placed_twice` only in the centroid check, and it failed the sound cells of `tap_touching_ring`, `strap_to_dummy_tie`, `pins_on_label_datatype`, `window_with_extra_vertex` and `array_turned_90`. The `altis` of commit e1fad0f, run on the cases of the later repairs, failed every sound ring that they draw (a ring grown by 160 or 200 nm, two rows, kit strips) with a stretch along the centre line of a side, passed the three NWell boxes over a substrate side, refused every record of units on one pin (`terminal B belongs to more than one unit`) and refused every path (`a path on layer 10/0 is not read`). A probe of that repair with 32 edited layouts found 11 wrong verdicts (design review, findings G6 to G8). Five now give their verdict. The other six, with the kit strip whose row starts 240 nm in, which the stricter corner rule now fails, are the seven listed misses named in section 4.2, and every probe case is kept among the cases. Two earlier cases were rewritten for the new run of a side with the same verdicts. `contact_missing_side` now holds 95 contacts on the left side where the centre line crossed 97, and `mirror_hv_well_contact_row_missing` reports the 6880 nm height of the hole where the centre line gave 7320 nm.

### 4.5 Faults

Three planted faults in `signoff/primitives.toml` rebuild the views with a patch from `tests/faults/` and run `make check`. All three are caught in `signoff run signoff/primitives.toml` on a clean clone of commit bf0b786, which ends in SIGNOFF PASS, and their logs there print the following. In `unit_off_centroid` the first active instance and the dummy to its left trade places, and the centroid check reports the group of `hbt_array_3x3` at -644.4 nm in x, which is one pitch over nine units (5.80 µm / 9), and the group of `hbt_array_9x4` at -161.1 nm (5.80 µm / 36), with unit 7 at -1450.0 nm. The ring lines of the same run still pass, each with its own verdict. In `guard_ring_deleted` the ring is not placed, and the ring check finds no closed Metal1 ring and an Activ ring of only 500 nm (the substrate ties). The units check fails as well, because the emitter bars then reach no ground pin. In `instance_swapped` the generator gives the instance of unit 0 at active position (2,2) to unit 1 and the one of unit 1 beside it to unit 0, and writes the record to match. The units check and the group pass, and the centroid check reports units 0 and 1 at +1450.0 and -1450.0 nm in x. The review's version of this fault, which passed the centroid check of the whole group, is finding S2 of the design review.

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

The bench `hbt_dvbe_9x4` makes the same measurement on `hbt_array_9x4`, with 1 µA into the four instances of N0 (250 nA each) and 1 µA into the 32 instances of N1 to N8. Its figures below come from `signoff run signoff/primitives.toml` on the extracted layout in the clean-clone CI run at commit d7b36b3, which gives the `hbt_array_3x3` figures above unchanged. The hand value of VBE is the one-instance VBE of `hbt_array_3x3` less nf(T)·(kT/q)·ln 4, with nf(T) of section 6.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| temperature (°C) | 30 | 125 | -40 | |
| ΔVBE (mV) | 55.623 | 74.308 | 42.276 | |
| (kT/q)·ln 8 (mV) | 54.32 | 71.35 | 41.78 | |
| excess over (kT/q)·ln 8 (%) | 2.394 | 4.152 | 1.191 | 0 to 5 |
| VBE of N0 at 1 µA (mV) | 624.0 | 483.3 | 724.0 | none |
| hand value of VBE of N0 (mV) | 624.2 | 483.7 | 724.1 | |
| area (µm²) | 2831.8 | | | at most 3115 |

Every run of either bench prints the ngspice warning that the temperature limiting function received NaN. It comes from the self-heating limit of the kit's npn13G2 card, which is switched on (selft = 1), and it is shown once a run. The operating point still converges, and its figures agree with the hand values above and with the model-card decomposition of section 6.

The area is 49.3 µm by 57.44 µm. It exceeds the estimate of the architecture (about 1,300 µm² over the 3 by 3 core) by about 400 µm², of which 250 µm² is the 5.06 µm high band of the nine Metal4 buses above the ring.

The row `hbt_dvbe_9x4_spread` runs the bench on 12 mismatch samples at tt (30 °C), with the kit's mismatch sections and seeds 1 to 12. The unit averages 4 independent area factors of 10% and the group 32, so the hand value of the spread is (kT/q)·√(0.1²/4 + 0.1²/32) = 26.12 mV × 0.0530 = 1.385 mV. The limits lie a factor of 1.5 either side of it.

| figure | extracted layout | hand value | limit |
|---|---|---|---|
| sigma of ΔVBE, 12 samples (mV) | 1.175 | 1.385 | 0.924 to 2.078 |
| mean of ΔVBE, 12 samples (mV) | 56.40 | 55.62 (typical run) | none |
| least and greatest ΔVBE (mV) | 54.17 and 57.95 | | |

The mean lies 0.78 mV above the typical run, which is 2.3 times the standard error of a 12-sample mean (1.175/√12 = 0.34 mV). The shift that mismatch itself causes in the mean is second order, (kT/q)·(0.1²/4 - 0.1²/32)/2 = 0.03 mV. The same samples on the schematic (`signoff sim` with `--schematic`) give a sigma of 1.194 mV and a mean of 55.62 mV, because the extracted netlist lists the instances in another order and each seed then draws other factors for each instance. `make test` runs the bench on the generated view with seeds 1 to 12 and the kit's `hbt_typ_mismatch` section, holds the sample sigma within a factor of 1.5 of the hand value and the excess of the mean within the `hbt_dvbe_9x4` row, and checks that one seed repeats its draws and two seeds differ.

The bench `hbt_bias_pair` makes the measurement of `hbt_dvbe_9x4` on `hbt_bias_pair`, with 1 µA into QA and 1 µA into QB, as the bias generator runs them, and VE held at 0 V. Its figures below come from `signoff run signoff/primitives.toml` on the extracted layout at commit cfaa12e, which ended in SIGNOFF PASS. The excess equals that of `hbt_array_9x4` to the last printed digit, because both compare four instances against 32 at the same currents. VE carries 2.00 µA at every corner, the sum of both sides.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ΔVBE (mV) | 55.623 | 74.308 | 42.276 | |
| excess over (kT/q)·ln 8 (%) | 2.394 | 4.152 | 1.191 | 0 to 5 |
| sigma of ΔVBE, 12 samples (mV) | 1.429 | | | 0.924 to 2.078 |
| area (µm²) | 2645.4 | | | at most 2910 |

The cell is 49.3 µm by 53.66 µm, 3.78 µm lower than `hbt_array_9x4`, because it has two buses above the ring instead of nine.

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
