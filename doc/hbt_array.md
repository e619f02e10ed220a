# HbtArray datasheet

`HbtArray` places npn13G2 units (one emitter, le = 0.9 µm, we = 0.07 µm) on a square grid, assigns the active units to matching groups by a computed common-centroid rule, surrounds them with dummy units and closes the array with a p+ substrate guard ring. The test cell `hbt_array_3x3` is the array of the sensor's sensing core.

## 1 Construction

Each unit is the native npn13G2 of the library. Its layers equal the kit's reference cell `npn13G2` on every layer that device recognition reads, which a unit test checks by XOR. Neighbouring units share their substrate ties (npnG2.f), so the pitch is 5.80 µm in x and 6.21 µm in y. The emitter window centre is the origin of each unit.

The active units form one matching group of nine. Each has its own collector-base terminal, joined by a Metal1 strap beside the emitter and brought up on its own Metal3 track to a pin on the top edge. The sixteen dummy units have collector, base and emitter on VSS. Every emitter row is one Metal2 bar, tied at both ends to the guard ring. The guard ring is 0.6 µm wide, lies 0.4 µm outside the substrate ties, and carries a contact row at exactly Cnt.b spacing on every side under Metal1 along its whole length. Its pSD abuts the pSD of the substrate ties, so no pSD notch is left.

## 2 Ports

The test cell has the following ports, in the order of the subcircuit.

| port | layer | function |
|---|---|---|
| N0 to N8 | Metal3, top edge | collector and base of active unit k |
| VSS | Metal1, bottom side of the guard ring | emitters, dummies, substrate and guard ring |

## 3 Figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted layout at commit 3016b7b. The bench `hbt_dvbe` forces 1 µA into N0 and 1 µA into N1 to N8 tied, at 30 °C.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ΔVBE (mV) | 55.641 | 55.651 | 55.632 | 52 to 58 |
| VBE of N0 at 1 µA (mV) | 661.1 | 669.1 | 654.9 | none |
| area (µm²) | 1114.9 | | | at most 2500 |

The hand value (kT/q)·ln 8 is 54.33 mV at 30 °C. The kit model reads 2.4% high, and `make test` holds the simulated ΔVBE within 5% of the hand value at 30 °C and the ratio of ΔVBE at 125 °C and -40 °C within 5% of the ratio of absolute temperatures.
