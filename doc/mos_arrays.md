# MosMirror and MosPair datasheet

`MosMirror` and `MosPair` place native sg13_lv or sg13_hv transistors in rows of two-finger islands, interdigitate the groups so that every group has its centroid on the row centre, end each row with a dummy island and close the cell with a guard ring of the kind that the polarity needs. Six test cells are signed off. `mirror_hv` is the cascoded hv pmos source of the bias generator with outputs 1:1:2, `pair_hv` is the hv pmos input pair of the integrator amplifier as a cross-coupled quad, and `mirror_lv` and `pair_lv` prove the same code with lv nmos devices. `mirror_lv_short_cascode` and `pair_lv_narrow` hold the generator at two sizes where an earlier version broke design rules: an lv pmos mirror whose cascode row is 150 nm shorter than its mirror row, and the narrowest lv nmos pair finger that carries three strip tracks.

## 1 Devices

The device cells are drawn by `Mos` in `altis/src/device/mos.rs` from polarity, flavour (lv or hv), finger width w, length l and finger count. Source and drain strips alternate from the left, so neighbouring fingers share every inner strip. Each strip carries one column of contacts and Metal1 as wide as the contacts. A single contact is centred in the finger width. Otherwise the first and last contact lie at Cnt.c from the ends of the finger and the others are spread evenly between them, each on the 5 nm grid below its even place, as the kit's PCells draw them. A finger narrower than two Cnt.c and a contact gets contact pads of that size, with its contact Cnt.c inside the pad, and its gate then keeps Gat.d from the pads, as the kit draws it. At such widths of an odd number of grid steps (155 nm, 165 nm and 215 to 295 nm) the kit's PCell draws no contact at all, so there the native device follows its own rule. The channel is then centred on the pad only to a grid step, and the contact keeps to the pad. The pmos devices carry pSD over the Activ (pSD.c) and the gate (pSD.i or pSD.i1) and an NWell box (NW.c or NW.c1). The hv devices carry ThickGateOx over the Activ (TGO.a) and the gate (TGO.c), and for pmos over the NWell box as well. A device cell used in an array has a gate head, a poly bar 300 nm high at Gat.c beyond one end of the Activ that joins the fingers, with its contacts and a Metal1 pad.

The SPICE card takes the kit's model name and the total width over the fingers, as the kit's subcircuits read it (for example `sg13_hv_pmos w=4u l=2u ng=2` for two fingers of 2 µm).

The test `altis/tests/mos_xor.rs` draws each device at the parameters of the kit's reference cell in `sg13g2_pr.gds` and compares them layer by layer. The layers are those that form a MOS device in the kit's extraction (Activ, GatPoly, pSD, NWell and ThickGateOx) and the contacts and Metal1 of its terminals.

| kit cell | model | w | l | XOR |
|---|---|---|---|---|
| `nmos` | `sg13_lv_nmos` | 0.15 µm | 0.13 µm | empty |
| `pmos` | `sg13_lv_pmos` | 0.15 µm | 0.13 µm | empty |
| `nmosHV` | `sg13_hv_nmos` | 0.60 µm | 0.45 µm | empty but Metal1, 12,000 nm² |
| `pmosHV` | `sg13_hv_pmos` | 0.30 µm | 0.40 µm | empty |

The kit's `nmosHV` has drain Metal1 10 nm wider than its contact on each side over the 600 nm finger, where its source Metal1 and the other three cells match the contact, so the test holds that layer to exactly that difference. The kit cells also hold HeatTrans over the gate, and `pmos` and `pmosHV` a Substrate box on the drain. No MOS extraction of the kit reads HeatTrans, and the test checks that the Substrate box lies off the gate. Neither is drawn. The native devices draw none of the layers whose presence over a gate makes it another device or none (nSD, nSD:block, PWell:block, TRANS, EmWind, SalBlock, PolyRes, EXTBlock, RES, the recognition layers, Substrate and others), which the test checks too. The kit's reference cells hold one finger each. The test `altis/tests/mos_pcell_xor.rs` therefore also draws the kit's own PCells (`sg13g2_pycell_lib`, through KLayout's Python module in `altis/tests/kit_pcell.py`) at run time, into a temporary folder and never into the repository, and compares them with the native devices on the same seven layers after aligning the lower-left corners of their Activ. It covers the finger sizes of the four test cells and three more, each with one, two and three fingers, 24 cases in all, and every XOR is empty. The PCell draws the drain Metal1 of `nmosHV` as wide as its contact, so the 10 nm difference above belongs to the stored cell alone. This comparison found that the native contact columns were packed at Cnt.b and centred, where the kit spreads them over the finger. The two agree only where Cnt.b fills the finger exactly, as at 2 µm, so the 4 µm and 10 µm fingers of the pairs were redrawn. The test fails when the Python has no KLayout module, when the kit's library is missing and for an unknown cell.

## 2 Construction

Every slot of a row is an island of two fingers on one Activ, with the drain on the centre strip and the sources on the two outer strips. Islands stand Act.b apart at a fixed pitch, so islands of different groups can sit side by side, every finger has the same diffusion around it (the shared drain on one side, an outer source strip ending at the island's edge on the other), and a second row can copy the first island for island. Each row ends in a dummy island at both ends, whose strips, gate head and the guard ring are one piece of Metal1 on the rail, so sign-off drops them as shorted devices.

The groups are placed by `interdigitate`. It spreads the islands of half a row so that every group keeps pace with its share, the lowest group first on a tie, and the row is that half followed by its mirror image. Every group therefore has its centroid on the row centre, and a group needs an even number of islands. A mirror unit of `unit_fingers` fingers is a mirrored pair of islands in each row.

| cell | row 0 (gate heads below) | row 1 (gate heads above) |
|---|---|---|
| `mirror_hv` | d C A B C C B A C d, fingers 2 µm by 2 µm | cascodes over the same islands, fingers 2 µm by 1 µm |
| `mirror_lv` | d B A B B A B d, fingers 2 µm by 1 µm | |
| `pair_hv` | d A B B A d, fingers 10 µm by 2.5 µm | d B A A B d |
| `pair_lv` | d A B B A d, fingers 4 µm by 1 µm | |
| `mirror_lv_short_cascode` | d A B B A d, fingers 2 µm by 1 µm | cascodes over the same islands, fingers 2 µm by 0.85 µm |
| `pair_lv_narrow` | d A B B A d, fingers 1.32 µm by 1 µm | |

Here A, B and C are the outputs D0, D1 and D2 of a mirror or the sides of a pair, and d a dummy island.

Every island sits on the pitch of the widest row, so a row of shorter gates has wider gaps between its islands. Each device cell draws its own pSD and ThickGateOx boxes, so each row also gets one box of each that spans its islands' boxes. Without it, a cascode row between about 80 and 225 nm shorter than the mirror row leaves gaps of 2·(l − l_cascode) − 150 nm between the islands' boxes, under pSD.b (310 nm) or TGO.e (860 nm).

Every strip is widened to 290 nm of Metal1, so that a Via1 has its end-cap enclosure on every side. Horizontal Metal2 tracks run over the fingers of each row, one for each net of its strips, and drop a Via1 on every strip of their net. The tracks of a row are centred over its fingers where they can be, and otherwise moved away from the gate heads. The first gate track lies 185 nm outside the Activ, so the strip tracks start at least Mn.b − 185 nm = 25 nm inside it, and a finger must be at least 25 nm wider than its tracks (500 nm a track less Mn.b). Three tracks take 1315 nm, so the narrowest finger that carries them is 1320 nm, as in `pair_lv_narrow`. The gate heads lie under a Metal2 track of their own, and a second gate net of the row (the other input of a pair) has a track further out, reached by a Metal1 stub from each head of that net. Every track runs out over the guard ring to the right, where a Metal3 riser of its net joins the tracks of that net in both rows and carries the pin at its top. The tracks of the rail end on the left side of the ring with a Via1, so that the ring, the sources of a mirror and the dummies are one net.

In `mirror_hv` the drain of each mirror island and the source of the cascode island above it are joined by a straight Metal1 column across the 540 nm between the rows (two Gat.c end caps and Gat.b). The internal nets X0 to X2 also have a Metal2 track each over the mirror row, which joins the islands of one output, so the layout holds the three internal nets of the schematic.

The guard ring keeps 300 nm, plus its implant or well margin, outside the bounding box of the device cells (their pSD, NWell and ThickGateOx boxes included) and of the gate wiring. An nmos cell has a p+ substrate ring (`psub`, Activ under pSD with a margin of 200 nm). A pmos cell has an n-well ring (`nwell`): Activ without pSD and an NWell over the ring and everything inside it, 240 nm beyond the ring's Activ (NW.e), so the wells of all islands and the ring are one well on the rail. Both kinds are drawn by `GuardRing`, with the contact rows and corner contacts of the HbtArray ring. The ring grows the box it surrounds by whole grid steps until its rows and columns each fit a whole number of contacts at Cnt.b to Cnt.b + 5 nm. The width and the height are grown apart, because the rows depend on the one and the columns on the other. A common step for both, as an earlier version took, left no fit for about 9% of mirror widths (25 of the 272 widths of an lv nmos mirror from 1290 to 4000 nm in 10 nm steps), and drew the rings of `mirror_hv`, `mirror_lv` and `pair_lv` 20, 160 and 70 nm wider and `pair_lv` 20 nm taller than they need to be. Those three cells were redrawn with the tighter rings, which moves every gate centre of their records by (−10, 0), (−80, 0) and (−35, −10) nm and the coordinates in the messages of their geometry cases alike.

The arrays refuse some descriptions before drawing, each with a message that names the cell and the cause.

| refused | because |
|---|---|
| w, l or cascode_l of an odd number of 5 nm steps | a gate centre falls on a half nanometre, which the record cannot hold, or a strip track of a finger's middle falls off the grid |
| a finger too narrow for its strip tracks and Mn.b from the gate track | the tracks would short or break Mn.b |
| more than two rows, islands of other than two fingers, rows of unequal length | the track plan holds one or two rows of two-finger islands |
| a group with an odd number of islands in a row, a pair whose islands leave an odd number a row, a ratio of 0 | a mirrored row needs an even count of every group |
| a port given twice, also when the two differ only in case, and a port of a cascoded mirror named like its internal nets X0, X1 and so on | SPICE folds case, and the port would be wired to another net |
| a length under the kit's minimum, a finger under Act.a, a ring too narrow for a contact row or of an odd number of grid steps | the rules of the device or the ring |

## 3 Ports

The test cells have the following ports, in the order of the subcircuit.

| cell | port | layer | LEF use | function |
|---|---|---|---|---|
| `mirror_hv` | D0, D1, D2 | Metal3 riser, top | ANALOG | cascode drains, 1:1:2 |
| | G, GC | Metal3 riser, top | ANALOG | mirror gate and cascode gate |
| | VDD | Metal1, bottom side of the ring | POWER | sources, n-well, dummies |
| `mirror_lv` | D0, D1 | Metal3 riser, top | ANALOG | drains, 1:2 |
| | G | Metal3 riser, top | ANALOG | gate |
| | VSS | Metal1, bottom side of the ring | GROUND | sources, substrate, dummies |
| `pair_hv` | INP, INN | Metal3 riser, top | ANALOG | gates of sides A and B |
| | DA, DB | Metal3 riser, top | ANALOG | drains of sides A and B |
| | TAIL | Metal3 riser, top | ANALOG | common source |
| | VDD | Metal1, bottom side of the ring | POWER | n-well and dummies |
| `pair_lv` | INP, INN, DA, DB, TAIL | Metal3 riser, top | ANALOG | as in `pair_hv` |
| | VSS | Metal1, bottom side of the ring | GROUND | substrate and dummies |
| `mirror_lv_short_cascode` | D0, D1 | Metal3 riser, top | ANALOG | cascode drains, 1:1 |
| | G, GC | Metal3 riser, top | ANALOG | mirror gate and cascode gate |
| | VDD | Metal1, bottom side of the ring | POWER | sources, n-well, dummies |
| `pair_lv_narrow` | INP, INN, DA, DB, TAIL | Metal3 riser, top | ANALOG | as in `pair_hv` |
| | VSS | Metal1, bottom side of the ring | GROUND | substrate and dummies |

## 4 Placement

`altis build` writes the placement record of each test cell beside its views, and the copy in `views/placement/` is held equal to it by sign-off. The record lists every finger with its grid position (finger index from the left dummy, row), the centre of its gate (GatPoly over Activ) in nm in the cell's coordinates, its orientation (`R0` for a row with its gate heads below, `MX` for a row with its heads above), its unit and group (or `dummy`), its terminal and the rule that placed it. The groups are the outputs of a mirror in ratio units (`[1, 1, 2]` for `mirror_hv`) and the two sides of a pair, and `instances` gives the fingers of one unit over all rows.

## 5 Geometry checks

`altis check CELL` runs the units, centroid and ring checks of the HbtArray datasheet on the MOS cells, with the following reading of a MOS array.

| check | reads | passes when |
|---|---|---|
| units | every part of GatPoly over Activ, the side of its gate contacts, pSD, NWell and ThickGateOx over it, its island of Activ and the net of each strip | every island holds two gates, each gate is a rectangle of the recorded `gate_nm` at a recorded origin with the recorded orientation and model, its gate is on the recorded `gate_net`, its drain reaches the recorded terminal, and every dummy has source, gate and drain on the rail |
| centroid | the fingers that each group's terminal reaches, and the middle of the outermost fingers on a pin other than the rail | every group has its centroid within 5 nm of that middle in x and y, and in `mirror_hv` the cascode level and the mirror level of each group each within 5 nm of the middle of their own level |
| ring | for `nwell`, Activ without pSD, Metal1, contacts, NWell and the net of the ring's Metal1; for `psub`, as for the HBT arrays | both layers close a ring at least `ring_width_nm` wide around every finger, its Metal1 is on the rail, each side's contacts keep Cnt.b + 5 nm along its run, every ring contact lies under both layers, for `psub` no part of the ring lies in NWell, and for `nwell` the ring's Activ lies inside the NWell that holds every finger |

The drain of a finger is its inner strip, between the two gates of its island. A drain on a net with no pin is followed once, through the fingers whose source is on that net, to their drain's pin, and a finger whose inner strip is on no pin while its outer strip is on a recorded output is read as a cascode whose outer strip is its drain. The mirror level is judged apart from the cascode level because the mirror fingers alone set the current, and an offset of one level could otherwise hide behind the opposite offset of the other. The dummies are left out of the array centre, so an extra or a missing dummy island does not move it.

The contact rows of a side are read as for the HBT arrays (HbtArray datasheet, section 4.1): every row within the side's depth counts, and the run of a side spans the hole between the corner squares. Wires drawn as GDS paths with flush or square ends are read as their outlines there too.

The checks do not judge islands of other than two fingers (they are reported as faults), more than one series device, a whole array moved consistently onto another source net, or the Metal2 tracks that join the islands of one internal net. The units of one group share their terminal and are not told apart. A gate size must match exactly, so the case just past that limit is a gate 10 nm long, because 5 nm at each end keeps the centre. Well and implant enclosures of the devices are judged by DRC in sign-off.

Of the 80 MOS cases in `tests/cases/geometry/`, 79 give their expected verdicts, and `misses.toml` lists the other, `mirror_hv_contact_next_to_corner_shifted_180nm`, whose moved contact leaves a 360 nm hole that reaches into a tied corner square (HbtArray datasheet, section 4.2). DRC catches it, because the contact then lies 5 nm from its neighbour. Eighteen pass: the four cells as built, groups 5 nm off in x and in y, a series level 5 nm off, a ring contact gap of exactly 185 nm, a 400 nm n-well ring, the rings of `pair_lv` grown outwards by 160 and 200 nm and of `mirror_hv` by 200 nm with their contacts in place, a 1000 nm ring of `pair_lv` with two contact rows, the contacts of `pair_lv` and `mirror_hv` redrawn as the kit's tap strips, an NWell box abutting the top side of `pair_lv`, and `pair_lv` with its Metal2 drawn as paths with flush ends, or with square ends and a point midway along each. The others fail on the check that they aim at: vias and gate heads moved to another track, the X column cut, floating dummies, a long gate, poly across a drain, missing thick oxide, an island under pSD or drawn as pmos, orientations and records swapped or missing an entry, islands of two groups swapped (side A of `pair_lv` 1635 nm off), groups and levels just past 5 nm in x and in y, 5 nm gaps in the ring's Activ and Metal1, a narrow ring, a missing contact row, a contact moved 10 nm, a pSD patch on the n-well ring, cuts in the well, an NWell box over the top side of the substrate ring of `mirror_lv` (16.890 µm²) and of `pair_lv` (12.966 µm²) or 5 nm onto it (21.61 µm by 5 nm, 0.108 µm²), the middle contact of the bottom side taken from both rows of the two-row ring (530 nm), the contact of a kit strip across the edge of a corner square removed (`mirror_lv` 305 nm, `pair_hv` 235 nm), NWell over a corner square of `mirror_lv`, Metal2 paths with round ends, and records with a missing or garbled gate key, a ring kind that does not suit the device, an orientation of `R180`, a missing GDS, record or gate layer.

The planted fault `row_repeated` of `signoff/primitives.toml` builds each row from its half and the same half again instead of its mirror image. The ABBA row of `pair_lv` becomes ABAB, and the centroid check reports side A at -1635.0 nm and side B at +1635.0 nm in x, half the island pitch of 3.27 µm. The units of `mirror_hv` no longer pair up and its record is refused. The cross-coupled quad of `pair_hv` becomes ABAB over BABA, which is still common-centroid, so its check passes.

## 6 Figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted layouts at commit a08b1a0, which ends in SIGNOFF PASS with DRC, LVS, LEF, the rows of all eight test cells and the four planted faults. The mismatch rows run 30 samples at tt (3.3 V, 30 °C) with the kit's mismatch sections and seeds 1 to 30.

The mirrors are fed 1 µA into D0 with the gate on D0 (through the cascode in `mirror_hv` and `mirror_lv_short_cascode`, whose cascode gates sit 0.5 V and 0.2 V below the mirror gate), and every output is held at the voltage of D0. The ratio error is the output current over its ratio times the current of D0, less one. The pairs take a 2 µA tail with the drains held at fixed voltages, and the offset is the differential input that equalises the drain currents, found from the current difference at zero input and the transconductance between zero and 1 mV. The lv benches run from a 1.2 V supply of their own. In `mirror_lv_short_cascode` the cascode gate 0.2 V below the mirror gate leaves 57 mV above saturation on the mirror devices and 73 mV on the cascodes at tt, and keeps both saturated at the slow and fast corners.

Without mismatch, the same decks on the extracted netlists at tt give every figure within 1e-4 % or 1e-12 mV of zero, except `mirror_lv_short_cascode` at -4.9e-4 %. Its two thin-oxide gates draw about 3 pA each from D0, which the bench counts as reference current.

The hand value of each spread is Pelgrom's, with the kit's mismatch parameters (Avt of 4.5 mV·µm for hv pmos, 3.9 mV·µm for lv nmos and 2.2 mV·µm for lv pmos, and the mobility factor 0.4 %·µm, 0.5 %·µm and 0.33 %·µm), the total area of each device, and gm/Id from the bench itself at tt without mismatch (12.08, 28.38, 21.84, 29.83, 22.01 and 26.28 per volt, in the order of the table). For a mirror, σ(ΔI/I) combines (gm/Id)·σ(ΔVt) and σ(Δβ/β) of the reference and the output. For a pair, σ(Vos) combines σ(ΔVt) of both sides and (Id/gm)·σ(Δβ/β). The width and length terms and the cascodes are left out. In simulation alone the width and length terms give at most 0.81 % of 3 sigma in `mirror_hv` and 0.28 mV in `pair_hv`, which add about 1 % and 2 % in quadrature, and the cascodes of `mirror_lv_short_cascode` give 0.07 %.

| row | figure | extracted layout | hand value | limit |
|---|---|---|---|---|
| `mirror_hv_spread` | sigma of the D1 error (%) | 1.944 | 1.928 | 1.285 to 2.891 |
| `mirror_hv_ratio` | mean ± 3 sigma of the D1 error (%) | -5.93 to 5.74 | ± 5.78 | ± 8.674 |
| `mirror_hv_spread2` | sigma of the D2 error (%) | 1.657 | 1.669 | 1.113 to 2.504 |
| `mirror_hv_ratio2` | mean ± 3 sigma of the D2 error (%) | -4.58 to 5.36 | ± 5.01 | ± 7.512 |
| `mirror_lv_spread` | sigma of the D1 error (%) | 3.565 | 4.798 | 3.198 to 7.196 |
| `mirror_lv_ratio` | mean ± 3 sigma of the D1 error (%) | -11.44 to 9.95 | ± 14.39 | ± 21.59 |
| `pair_hv_offset` | sigma of the offset (mV) | 0.3647 | 0.4504 | 0.3003 to 0.6756 |
| `pair_hv_vos` | mean ± 3 sigma of the offset (mV) | -1.195 to 0.993 | ± 1.351 | ± 2.027 |
| `pair_lv_offset` | sigma of the offset (mV) | 1.185 | 1.380 | 0.9201 to 2.070 |
| `pair_lv_vos` | mean ± 3 sigma of the offset (mV) | -3.42 to 3.69 | ± 4.140 | ± 6.211 |
| `mirror_lv_short_cascode_spread` | sigma of the D1 error (%) | 1.953 | 2.426 | 1.618 to 3.640 |
| `mirror_lv_short_cascode_ratio` | mean ± 3 sigma of the D1 error (%) | -5.23 to 6.49 | ± 7.279 | ± 10.92 |
| `pair_lv_narrow_offset` | sigma of the offset (mV) | 2.489 | 2.403 | 1.602 to 3.605 |
| `pair_lv_narrow_vos` | mean ± 3 sigma of the offset (mV) | -7.81 to 7.13 | ± 7.209 | ± 10.81 |

The sigma rows lie a factor of 1.5 either side of the hand value, so a run without mismatch fails as well as one with too much. The 3-sigma rows hold both ends of the mean ± 3 sigma within 1.5 times the hand value, so a systematic error of the layout counts against them. A sample sigma of 30 samples has a spread of about 13 % of itself. `mirror_lv_spread` lies at 0.74 of its hand value, 11 % above its lower limit, and `mirror_lv_short_cascode_spread` at 0.81, 21 % above its. `make test` runs the same benches on the schematics with 100 samples each and holds the 3-sigma spread within a factor of 1.5 of the hand value, which the test computes from the kit's mismatch files and the schematic's sizes (0.955 and 0.930 of the hand value for the two newer cells).

The redrawn rings of `mirror_hv`, `mirror_lv` and `pair_lv` and the row boxes of pSD and ThickGateOx changed the order in which the extraction lists the devices, so each seed draws other values for each device. The spreads of `mirror_hv` moved from 2.365 % and 1.850 % at commit c02b2b8 to 1.944 % and 1.657 %, and that of `mirror_lv` from 3.575 % to 3.565 %. The devices, their sizes and their places relative to each other are the same, and every row passes at both.

| cell | width by height | area | limit |
|---|---|---|---|
| `mirror_hv` | 58.99 µm by 9.37 µm | 552.7 µm² | at most 608 µm² |
| `mirror_lv` | 30.09 µm by 6.27 µm | 188.7 µm² | at most 208 µm² |
| `pair_hv` | 43.91 µm by 26.06 µm | 1144.3 µm² | at most 1258 µm² |
| `pair_lv` | 24.55 µm by 8.655 µm | 212.5 µm² | at most 234 µm² |
| `mirror_lv_short_cascode` | 24.79 µm by 9.07 µm | 224.8 µm² | at most 247 µm² |
| `pair_lv_narrow` | 24.55 µm by 5.935 µm | 145.7 µm² | at most 160 µm² |

Each area bound is the drawn area plus 10 %, taken when the cell was first signed off.

## 7 Open points

The following are not covered yet.

- The only tie of an array is its guard ring. A pmos array whose Activ lies more than 20 µm from the ring's n-well tie breaks the latch-up rule LU.a, which the generator does not refuse. With two rows this happens above a finger width of about 18.5 to 19 µm, with one row above about 38 µm, and only where the cell is more than about 40 µm wide inside the ring. A probe of the generator found `MosMirror` hv pmos of w 18.9 µm, l 2 µm, cascode l 1 µm and ratios 1:1:2 failing LU.a in the kit's DRC while w 18.8 µm passes. nmos arrays of that size also exceed the distance that LU.b gives, which the kit's deck does not flag. Sign-off's DRC catches LU.a in any cell that it signs off.
- The PCell comparison covers the sizes listed in section 1. An hv nmos narrower than 0.3 µm, below the kit's own minimum, would differ in ThickGateOx, because the PCell does not move that box with the raised channel. It is not tested.
- The mismatch rows run at tt only, which is where sign-off draws its samples, and the extraction has no wire resistance (`parasitics = "rc"` is not set). At DC and these currents the wiring carries no voltage drop that matters, but this was not simulated.
- The kit's models take no layout-dependent stress from the extracted netlist, so the equal diffusion around every finger is not credited in any figure.
- `mirror_hv` is 59 µm long and 9.4 µm high. A cell of that shape may not suit the bias generator's floorplan, and folding a cascoded mirror into more than two rows is not supported by the track plan yet.
