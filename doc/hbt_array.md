# HbtArray datasheet

`HbtArray` places npn13G2 units (one emitter, le = 0.9 µm, we = 0.07 µm) on a square grid, assigns the active units to matching groups by a computed common-centroid rule, surrounds them with dummy units and closes the array with a p+ substrate guard ring. The test cell `hbt_array_3x3` is the array of the sensor's sensing core.

## 1 Construction

Each unit is an instance of the native device cell `altis_npn13g2`. Its layers equal the kit's reference cell `npn13G2` on every layer that device recognition reads, which a unit test checks by XOR. The device cell carries its SPICE card (model `npn13G2`, le and we taken from the rules table), and each instance carries the nets of its four terminals, so the SPICE view is written from the placed units. An instance is named by its grid position, `Q<column>_<row>`, counted from the lower-left dummy. Neighbouring units share their substrate ties (npnG2.f), so the pitch is 5.80 µm in x and 6.21 µm in y. The emitter window centre is the origin of each unit.

The active units form one matching group of nine. Each has its own collector-base terminal, joined by a Metal1 strap beside the emitter and brought up on its own Metal3 track to a pin on the top edge. The sixteen dummy units have collector, base and emitter on VSS. Every emitter row is one Metal2 bar, tied at both ends to the guard ring.

The guard ring is a cell of its own, named from its kind and size (`altis_ring_psub_<width>x<height>_w<ring width>_m<implant margin>` in nm), so that it has a GDS view apart from the array. It is 0.6 µm wide, lies 0.4 µm outside the substrate ties, and carries a contact row at exactly Cnt.b spacing on every side under Metal1 along its whole length. Its width must be a multiple of 10 nm, so that the contact rows lie on the 5 nm grid. Its pSD abuts the pSD of the substrate ties, so no pSD notch is left. The ring holds no device and therefore has no subcircuit in the SPICE view.

## 2 Ports

The test cell has the following ports, in the order of the subcircuit. The LEF pin use is carried in the description with each port.

| port | layer | LEF use | function |
|---|---|---|---|
| N0 to N8 | Metal3, top edge | ANALOG | collector and base of active unit k |
| VSS | Metal1, bottom side of the guard ring | GROUND | emitters, dummies, substrate and guard ring |

The LEF obstruction of each metal layer covers all of its metal except the pin shapes, so every pin is open to a router.

## 3 Figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted layout at commit 8ab9aab. The bench `hbt_dvbe` forces 1 µA into N0 and 1 µA into N1 to N8 tied (125 nA a unit), at the temperature of each corner. The excess is ΔVBE over (kT/q)·ln 8 at the simulator's temperature, less one.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| temperature (°C) | 30 | 125 | -40 | |
| ΔVBE (mV) | 55.641 | 74.267 | 42.289 | |
| (kT/q)·ln 8 (mV) | 54.32 | 71.35 | 41.78 | |
| excess over (kT/q)·ln 8 (%) | 2.427 | 4.095 | 1.221 | 0 to 5 |
| VBE of N0 at 1 µA (mV) | 661.1 | 532.8 | 752.2 | none |
| area (µm²) | 1114.9 | | | at most 1225 |

`make test` runs the same bench on the generated view and holds the excess at 30 °C to the bounds of the `hbt_dvbe` row, which it reads from the limits file. It also holds the ratio of ΔVBE at 125 °C and -40 °C within 5% of the ratio of absolute temperatures, and the excess at -40, 30 and 125 °C within 0.2 percentage points of the model-card decomposition of section 4.

## 4 Excess of ΔVBE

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
