#!/usr/bin/env python3
# ==============================================================================
# dvbe_excess.py: why delta VBE of npn13G2 exceeds (kT/q) ln 8
# ==============================================================================

import math
import os
import re
import subprocess
import tempfile

TEMPS = [-40, 30, 125]
CURRENTS = [1e-6, 100e-9]

# npn13G2 VBIC card of the kit: emission coefficient, its temperature
# coefficient, nominal temperature, and the base-charge terms
NF, TNF, TNOM = 1.018, 1.5e-4, 27.0
PE, ME, VER = 0.92, 0.12, 5.3

K_OVER_Q = 1.380649e-23 / 1.602176634e-19

DECK = """dvbe_excess study
.lib {models} hbt_typ
I1  0 n1 {single}
V1  n1 c1 0
X1  c1 n1 0 0 npn13G2 le=0.9u we=0.07u
I8  0 n8 {group}
V8  n8 c8 0
X8  c8 n8 0 0 npn13G2 le=0.9u we=0.07u
.control
foreach t {temps}
  option temp = $t
  op
  let ic1 = i(v1)
  let ic8 = i(v8)
  echo "row $t $&v(n1) $&v(n8) $&ic1 $&ic8"
end
.endc
.end
"""


def charge(vbe):
    return 1 + PE * (1 - (1 - vbe / PE) ** (1 - ME)) / (1 - ME) / VER


def simulate(current):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib")
    deck = DECK.format(models=models, single=current, group=current / 8, temps=" ".join(map(str, TEMPS)))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "study.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, check=True).stdout
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("row ")]
    if len(rows) != len(TEMPS):
        raise SystemExit(f"ngspice printed {len(rows)} rows for {len(TEMPS)} temperatures:\n{out}")
    return [[float(v) for v in row] for row in rows]


print("current  temp  excess  from Ic   nf(T)   q1    nf(T) with q1")
for current in CURRENTS:
    for temp, v1, v8, ic1, ic8 in simulate(current):
        vt = K_OVER_Q * (temp + 273.15)
        excess = ((v1 - v8) / (vt * math.log(8)) - 1) * 100
        from_ic = ((v1 - v8) / (vt * math.log(ic1 / ic8)) - 1) * 100
        emission = NF * (1 + TNF * (temp - TNOM))
        base = math.log(charge(v1) / charge(v8)) / math.log(8)
        hand = (emission * (1 + base) - 1) * 100
        print(
            f"{current * 1e9:5.0f} nA {temp:5.0f} {excess:6.2f}% {from_ic:6.2f}% "
            f"{(emission - 1) * 100:6.2f}% {base * 100:5.2f}% {hand:7.2f}%"
        )
