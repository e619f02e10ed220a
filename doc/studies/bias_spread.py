#!/usr/bin/env python3
# ==============================================================================
# bias_spread.py: unit-current spread of tsense_bias by device group
# ==============================================================================

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
SEEDS = range(1, 31)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

HEADER = """* bias_spread study, seed {seed}
.lib {m}/models/cornerMOSlv.lib mos_tt_mismatch
.lib {m}/models/cornerMOShv.lib mos_tt_mismatch
.lib {m}/models/cornerRES.lib res_typ_mismatch
.lib {m}/models/cornerCAP.lib cap_typ_mismatch
.lib {m}/models/cornerHBT.lib hbt_typ_mismatch
.option seed={seed}
.temp 30
.param vdd=3.3
"""

# Instance names of the schematic and of the bench's loads, by group
GROUPS = {
    "branch sources": r"XP[AB]C?",
    "npn pair": r"XQ[AB]\d*",
    "loop amplifier": r"XM[12]|XML[12]",
    "string": r"XR[ABE]?\d+",
    "unit copy": r"XP[XY]C?|XQ[XY]\d*",
    "tail, start-up and cascode gate": r"XMT|XMX|XPF\d|XMN|XPN|XMNC|XPC|XMC|XCC",
}


def instances(text):
    return re.findall(r"^(X\w+)\s", text, re.M)


# Every device that `keep` does not match gets mm_ok=0
def freeze(text, keep):
    def line(m):
        name = m.group(1)
        if name == "Xdut" or re.fullmatch(keep, name):
            return m.group(0)
        return m.group(0).rstrip() + " mm_ok=0"
    return re.sub(r"^(X\w+)\s.*$", line, text, flags=re.M)


def bench_body(path):
    lines = path.read_text().splitlines()[1:]
    body = "\n".join(lines)
    # numeric guesses, as the plain simulator reads no expression there
    return body.replace("{vdd-0.8}", "2.5").replace("{vdd-1.1}", "2.2")


def run(seed, schematic, body, workdir):
    folder = Path(workdir) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{MODELS / 'osdi' / o}'\n" for o in OSDI))
    (folder / "run.sp").write_text(HEADER.format(seed=seed, m=MODELS) + schematic + "\n" + body + "\n")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = out.stdout + out.stderr
    found = re.search(r"^unit_current_ua = (\S+)", text, re.M)
    if out.returncode != 0 or not found:
        raise RuntimeError(f"seed {seed}: no unit current\n{text[-2000:]}")
    return float(found.group(1))


def spread(schematic, body, workers):
    with tempfile.TemporaryDirectory(prefix="bias_spread_") as workdir:
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            values = list(pool.map(lambda s: run(s, schematic, body, workdir), SEEDS))
    return statistics.mean(values), statistics.stdev(values) / statistics.mean(values)


def main():
    parser = argparse.ArgumentParser(description="Spread of the unit current of tsense_bias by device group.")
    parser.add_argument("--schematic", default=str(ROOT / "design/tsense_bias.spice"))
    parser.add_argument("--bench", default=str(ROOT / "benches/bias_spread.sp"))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--all-only", action="store_true", help="every device at once, no groups")
    args = parser.parse_args()

    schematic = Path(args.schematic).read_text()
    body = bench_body(Path(args.bench))
    names = instances(schematic) + instances(body)
    for name in names:
        if not any(re.fullmatch(g, name) for g in GROUPS.values()) and name != "Xdut":
            sys.exit(f"bias_spread: instance {name} is in no group")

    cases = [("every device", r".*")]
    if not args.all_only:
        cases += list(GROUPS.items())
    total = 0.0
    for label, keep in cases:
        mean, ratio = spread(freeze(schematic, keep), freeze(body, keep), args.workers)
        if keep != r".*":
            total += ratio**2
        print(f"{label:34s} mean {mean:.4f} uA  sigma/mean {100 * ratio:6.2f} %")
    if not args.all_only:
        print(f"{'groups in quadrature':34s}                  {100 * total**0.5:6.2f} %")


if __name__ == "__main__":
    main()
