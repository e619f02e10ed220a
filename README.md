# ALTIS

ALTIS is a Rust library of typed layout primitives for the IHP SG13G2 process. Each primitive is one Rust type whose parameters are the single description from which the library writes a SPICE subcircuit, a GDS cell and a LEF abstract. Devices are drawn natively, layer by layer, and each is compared with the kit's reference cell by an XOR on every layer that device recognition reads.

The library is proved on `tsense`, a ratiometric bipolar temperature sensor with a switched-capacitor first-order delta-sigma modulator. The sensor's bias generator, `tsense_bias`, is designed as a schematic with its bench and rows, which it meets on the schematic (`doc/tsense_bias.rst`). The other sub-cells are not designed yet. The first primitive, `HbtArray`, is signed off in three test cells. `hbt_array_9x4` is the sensing core's array of nine units of four npn13G2 instances each, with 28 dummies and a p+ guard ring, and `hbt_array_3x3` is the same core with one instance a unit and sixteen dummies. `hbt_bias_pair` is the bias generator's pair on the same grid, one unit of four instances against eight units on one pin, with every emitter on a net of its own. `MosMirror` and `MosPair` place native sg13_lv and sg13_hv transistors in interdigitated rows of two-finger islands with dummies and a guard ring, p+ for nmos and n-well for pmos (`doc/mos_arrays.md`). They are signed off in six test cells: `mirror_hv`, the bias generator's cascoded hv pmos source with outputs 1:1:2, `pair_hv`, the amplifier's hv pmos input pair as a cross-coupled quad, `mirror_lv` and `pair_lv` with lv nmos devices, and `mirror_lv_short_cascode` and `pair_lv_narrow`, which hold the generator at a short cascode row and at the narrowest finger for three strip tracks. Their rows hold the mismatch spread of each mirror ratio and pair offset from a 30-sample Monte Carlo on the extracted layout against a Pelgrom hand value.

`CapArray` places native cap_cmim units with a bottom plate a unit, each on its own Metal4 wire, and one top plate a side, in a ring of dummy strips and a p+ guard ring, a second side drawn as the mirror image of the first (`doc/cap_array.md`). Its test cell `cap_array` holds the integrator's two sampling arrays of ten 0.25 pF units a side, and its rows hold the spread of one unit against the other nine from a 30-sample Monte Carlo on the extracted layout against the kit's 1%/√(area) rule, and the worst unit's systematic error at every corner.

For assembled cells the library places instances in four orientations and draws Manhattan wires, via stacks that keep Vn.b1 in large arrays and contact arrays that keep Cnt.b1, each checked on a 2 µm pad by hand and by the kit's DRC decks (`doc/routes.md`). No sensor cell is assembled from them yet.

`RppdString` joins native rppd segments in series by Metal1 straps at alternating ends, with a dummy segment at each end, taps at chosen joints and a p+ guard ring (`doc/rppd_string.md`). Its test cell `rppd_string` is the bias generator's loop resistor, two segments of 0.5 µm by 54 µm from QR to QB with the middle joint R1, whose resistance row holds the kit's card over the three corners. The native rppd matches the kit's reference cell and its PCell, drawn at test time, on every layer that recognition reads.

## 1 Use

Two commands set everything up on a fresh machine with the tools listed in section 2.

| command | what it does |
|---|---|
| `make` | builds every view into `build/` and runs `signoff run` on `signoff/primitives.toml` and `signoff/tsense.toml` |
| `make test` | runs `altis check` on every array that `make views` built, the unit tests, the geometry cases, the device XOR tests against the kit, the comparison of each generated subcircuit with its schematic (shorted dummies of every kind dropped, parallel MOS fingers merged and other parallel devices counted, one rule for every cell as LVS reduces), the ngspice comparisons with hand values, the Monte Carlo of the mirrors and pairs against Pelgrom hand values and of the capacitor array against the kit's mismatch rule, and the tests of the document scripts |

`make refresh-views` copies the generated SPICE, LEF and placement records into `views/`, where they are committed. Sign-off holds the committed views equal to the ones just built.

`altis check CELL` reads `build/gds/CELL.gds` with gds21 and the placement record `build/placement/CELL.toml`, and runs three geometry checks, four on a MIM array of two sides. Wires drawn as Manhattan GDS paths with flush or square ends are read as their outlines, and any other path, or a bent path with a leg shorter than its width, is refused as an input fault. The units check matches every device, found from its emitter window, one to one with the record by origin, window size and orientation, and traces every pin through the drawn metal and vias to the units it reaches. The units of one matching group may share a terminal, as the eight outer units of a 1:8 pair do. The centroid check holds each matching group, as found through its terminals, within 5 nm of the array centre, both taken from the emitter windows. The ring check asks Activ under pSD and Metal1 each to close a ring at least as wide as described around every unit, its Metal1 to be on the ground net, every contact of a side to lie under both layers, and no part of a substrate ring to lie in NWell. Every side must carry contacts, in one row or several anywhere within its depth, with no stretch of more than Cnt.b + 5 nm between the corner squares. A corner square that holds a contact is left to the row of the crossing side, and an empty one is measured from that side's centre line. Seven cases that the check still gets wrong are listed in `tests/cases/geometry/misses.toml` (HbtArray datasheet, section 4.2). In a MOS array the devices are the fingers, found from GatPoly over Activ and matched by gate centre, gate size, model (from pSD, NWell and ThickGateOx over the gate), orientation and gate net. The units check traces each finger's drain to its pin, and through one series device where the drain is an internal net, as under a cascode. The ring check reads an n-well ring as Activ without pSD inside an NWell that also holds every finger. In a MIM array the units are the MIMs, matched by centre and size, with the bottom plate traced from the Metal5 under each MIM and the top plate from the TopMetal1 over its Vmim cuts. Each group is held to the centre of its own side, taken from the dummy ring, and a fourth check holds the layers and the twin nets of a second side to the mirror image of the first. Every report line carries its own verdict, and the command exits non-zero when any line fails. `make check` runs it alone. `make pictures` draws each array as a PNG under `build/doc/` with KLayout.

## 2 Tools

The project needs the following tools on the machine.

| tool | used for |
|---|---|
| `signoff` | the sign-off of both configurations; only a last line of SIGNOFF PASS is signed off |
| Rust (cargo) | the library and the `altis` command |
| ngspice | benches and the hand comparisons of `make test` |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by `signoff` |
| KLayout Python module (`$PYTHON_EXE`) | the array pictures of the datasheet |
| ihp-sg13g2 under `$PDK_ROOT` | layer map, rules, models and reference cells, read in place |

The GDS and LEF writers use the crates gds21 and lef21 at version 3.0.0-pre.2, which is the version that the registry serves. The placement records and the tests are read with the crate toml.

## 3 Layout

The repository is laid out as follows.

| path | contents |
|---|---|
| `altis/` | library crate and `altis` command (`altis build --out DIR`, `altis check CELL`) |
| `design/` | hand-written schematics, one file a cell, against which LVS runs |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the copied limits and the pending list |
| `views/` | committed small views (generated SPICE, LEF and placement records) |
| `doc/` | datasheets, design review, CI budget and the scripts that draw the datasheet pictures and tables |
| `tests/` | own test inputs (`tests/cases/`), files taken from elsewhere and fault patches (`tests/faults/`) |

Items that are not met or not built yet stand in `signoff/pending`, which CI prints.
