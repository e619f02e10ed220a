# MosMirror and MosPair datasheet

`MosMirror` and `MosPair` place native sg13_lv or sg13_hv transistors in rows of two-finger islands, interdigitate the groups so that every group has its centroid on the row centre, end each row with a dummy island and close the cell with a guard ring of the kind that the polarity needs. Four test cells are signed off. `mirror_hv` is the cascoded hv pmos source of the bias generator with outputs 1:1:2, `pair_hv` is the hv pmos input pair of the integrator amplifier as a cross-coupled quad, and `mirror_lv` and `pair_lv` prove the same code with lv nmos devices.

## 1 Devices

The device cells are drawn by `Mos` in `altis/src/device/mos.rs` from polarity, flavour (lv or hv), finger width w, length l and finger count. Source and drain strips alternate from the left, so neighbouring fingers share every inner strip. Each strip carries one column of contacts and Metal1 as wide as the contacts. A single contact is centred in the finger width. Otherwise the first and last contact lie at Cnt.c from the ends of the finger and the others are spread evenly between them, each on the 5 nm grid below its even place, as the kit's PCells draw them. A finger narrower than two Cnt.c and a contact gets contact pads of that size, and its gate then keeps Gat.d from the pads, as the kit draws it. The pmos devices carry pSD over the Activ (pSD.c) and the gate (pSD.i or pSD.i1) and an NWell box (NW.c or NW.c1). The hv devices carry ThickGateOx over the Activ (TGO.a) and the gate (TGO.c), and for pmos over the NWell box as well. A device cell used in an array has a gate head, a poly bar 300 nm high at Gat.c beyond one end of the Activ that joins the fingers, with its contacts and a Metal1 pad.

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

Here A, B and C are the outputs D0, D1 and D2 of a mirror or the sides of a pair, and d a dummy island.

Every strip is widened to 290 nm of Metal1, so that a Via1 has its end-cap enclosure on every side. Horizontal Metal2 tracks run over the fingers of each row, one for each net of its strips, and drop a Via1 on every strip of their net. The gate heads lie under a Metal2 track of their own, and a second gate net of the row (the other input of a pair) has a track further out, reached by a Metal1 stub from each head of that net. Every track runs out over the guard ring to the right, where a Metal3 riser of its net joins the tracks of that net in both rows and carries the pin at its top. The tracks of the rail end on the left side of the ring with a Via1, so that the ring, the sources of a mirror and the dummies are one net.

In `mirror_hv` the drain of each mirror island and the source of the cascode island above it are joined by a straight Metal1 column across the 540 nm between the rows (two Gat.c end caps and Gat.b). The internal nets X0 to X2 also have a Metal2 track each over the mirror row, which joins the islands of one output, so the layout holds the three internal nets of the schematic.

The guard ring keeps 300 nm, plus its implant or well margin, outside the bounding box of the device cells (their pSD, NWell and ThickGateOx boxes included) and of the gate wiring. An nmos cell has a p+ substrate ring (`psub`, Activ under pSD with a margin of 200 nm). A pmos cell has an n-well ring (`nwell`): Activ without pSD and an NWell over the ring and everything inside it, 240 nm beyond the ring's Activ (NW.e), so the wells of all islands and the ring are one well on the rail. Both kinds are drawn by `GuardRing`, with the contact rows and corner contacts of the HbtArray ring.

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

Of the 80 MOS cases in `tests/cases/geometry/`, 79 give their expected verdicts, and `misses.toml` lists the other, `mirror_hv_contact_next_to_corner_shifted_180nm`, whose moved contact leaves a 360 nm hole that reaches into a tied corner square (HbtArray datasheet, section 4.2). DRC catches it, because the contact then lies 5 nm from its neighbour. Eighteen pass: the four cells as built, groups 5 nm off in x and in y, a series level 5 nm off, a ring contact gap of exactly 185 nm, a 400 nm n-well ring, the rings of `pair_lv` grown outwards by 160 and 200 nm and of `mirror_hv` by 200 nm with their contacts in place, a 1000 nm ring of `pair_lv` with two contact rows, the contacts of `pair_lv` and `mirror_hv` redrawn as the kit's tap strips, an NWell box abutting the top side of `pair_lv`, and `pair_lv` with its Metal2 drawn as paths with flush ends, or with square ends and a point midway along each. The others fail on the check that they aim at: vias and gate heads moved to another track, the X column cut, floating dummies, a long gate, poly across a drain, missing thick oxide, an island under pSD or drawn as pmos, orientations and records swapped or missing an entry, islands of two groups swapped (side A of `pair_lv` 1635 nm off), groups and levels just past 5 nm in x and in y, 5 nm gaps in the ring's Activ and Metal1, a narrow ring, a missing contact row, a contact moved 10 nm, a pSD patch on the n-well ring, cuts in the well, an NWell box over the top side of the substrate ring of `mirror_lv` (16.986 µm²) and of `pair_lv` (13.008 µm²) or 5 nm onto it (21.68 µm by 5 nm, 0.108 µm²), the middle contact of the bottom side taken from both rows of the two-row ring (520 nm), the contact of a kit strip across the edge of a corner square removed (`mirror_lv` 215 nm, `pair_hv` 235 nm), NWell over a corner square of `mirror_lv`, Metal2 paths with round ends, and records with a missing or garbled gate key, a ring kind that does not suit the device, an orientation of `R180`, a missing GDS, record or gate layer.

The planted fault `row_repeated` of `signoff/primitives.toml` builds each row from its half and the same half again instead of its mirror image. The ABBA row of `pair_lv` becomes ABAB, and the centroid check reports side A at -1635.0 nm and side B at +1635.0 nm in x, half the island pitch of 3.27 µm. The units of `mirror_hv` no longer pair up and its record is refused. The cross-coupled quad of `pair_hv` becomes ABAB over BABA, which is still common-centroid, so its check passes.

## 6 Figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted layouts at commits 4e3d756 and c02b2b8, which give the same figures, which ends in SIGNOFF PASS with DRC, LVS, LEF, the rows of all six test cells and the four planted faults. The mismatch rows run 30 samples at tt (3.3 V, 30 °C) with the kit's mismatch sections and seeds 1 to 30.

The mirrors are fed 1 µA into D0 with the gate on D0 (through the cascode in `mirror_hv`, whose cascode gate sits 0.5 V below the mirror gate), and every output is held at the voltage of D0. The ratio error is the output current over its ratio times the current of D0, less one. The pairs take a 2 µA tail with the drains held at fixed voltages, and the offset is the differential input that equalises the drain currents, found from the current difference at zero input and the transconductance between zero and 1 mV. The lv benches run from a 1.2 V supply of their own. Without mismatch every figure is zero within 1e-4 % or 1e-12 mV on the extracted netlist at tt.

The hand value of each spread is Pelgrom's, with the kit's mismatch parameters (Avt of 4.5 mV·µm for hv pmos and 3.9 mV·µm for lv nmos, and the mobility factor 0.4 %·µm and 0.5 %·µm), the total area of each device, and gm/Id from the bench itself at tt without mismatch (12.08, 28.38, 21.84 and 29.83 per volt). For a mirror, σ(ΔI/I) combines (gm/Id)·σ(ΔVt) and σ(Δβ/β) of the reference and the output. For a pair, σ(Vos) combines σ(ΔVt) of both sides and (Id/gm)·σ(Δβ/β). The width and length terms are left out. In simulation alone they give at most 0.81 % of 3 sigma in `mirror_hv` and 0.28 mV in `pair_hv`, which add about 1 % and 2 % in quadrature.

| row | figure | extracted layout | hand value | limit |
|---|---|---|---|---|
| `mirror_hv_spread` | sigma of the D1 error (%) | 2.365 | 1.928 | 1.285 to 2.891 |
| `mirror_hv_ratio` | mean ± 3 sigma of the D1 error (%) | -6.52 to 7.67 | ± 5.78 | ± 8.674 |
| `mirror_hv_spread2` | sigma of the D2 error (%) | 1.850 | 1.669 | 1.113 to 2.504 |
| `mirror_hv_ratio2` | mean ± 3 sigma of the D2 error (%) | -5.08 to 6.02 | ± 5.01 | ± 7.512 |
| `mirror_lv_spread` | sigma of the D1 error (%) | 3.575 | 4.798 | 3.198 to 7.196 |
| `mirror_lv_ratio` | mean ± 3 sigma of the D1 error (%) | -12.63 to 8.82 | ± 14.39 | ± 21.59 |
| `pair_hv_offset` | sigma of the offset (mV) | 0.3647 | 0.4504 | 0.3003 to 0.6756 |
| `pair_hv_vos` | mean ± 3 sigma of the offset (mV) | -1.195 to 0.993 | ± 1.351 | ± 2.027 |
| `pair_lv_offset` | sigma of the offset (mV) | 1.185 | 1.380 | 0.9201 to 2.070 |
| `pair_lv_vos` | mean ± 3 sigma of the offset (mV) | -3.42 to 3.69 | ± 4.140 | ± 6.211 |

The sigma rows lie a factor of 1.5 either side of the hand value, so a run without mismatch fails as well as one with too much. The 3-sigma rows hold both ends of the mean ± 3 sigma within 1.5 times the hand value, so a systematic error of the layout counts against them. A sample sigma of 30 samples has a spread of about 13 % of itself, and `mirror_lv_spread` lies at 0.75 of its hand value, 12 % above its lower limit. `make test` runs the same benches on the schematics with 100 samples each and holds the 3-sigma spread within a factor of 1.5 of the hand value, which the test computes from the kit's mismatch files and the schematic's sizes.

| cell | width by height | area | limit |
|---|---|---|---|
| `mirror_hv` | 59.01 µm by 9.37 µm | 552.9 µm² | at most 608 µm² |
| `mirror_lv` | 30.25 µm by 6.27 µm | 189.7 µm² | at most 208 µm² |
| `pair_hv` | 43.91 µm by 26.06 µm | 1144.3 µm² | at most 1258 µm² |
| `pair_lv` | 24.62 µm by 8.68 µm | 213.6 µm² | at most 234 µm² |

Each area bound is the drawn area plus 10 %.

## 7 Open points

The following are not covered yet.

- The PCell comparison covers the sizes listed in section 1. An hv nmos narrower than 0.3 µm, below the kit's own minimum, would differ in ThickGateOx, because the PCell does not move that box with the raised channel. It is not tested.
- The mismatch rows run at tt only, which is where sign-off draws its samples, and the extraction has no wire resistance (`parasitics = "rc"` is not set). At DC and these currents the wiring carries no voltage drop that matters, but this was not simulated.
- The kit's models take no layout-dependent stress from the extracted netlist, so the equal diffusion around every finger is not credited in any figure.
- `mirror_hv` is 59 µm long and 9.4 µm high. A cell of that shape may not suit the bias generator's floorplan, and folding a cascoded mirror into more than two rows is not supported by the track plan yet.
