#!/usr/bin/env python3
# ==============================================================================
# kit_pcell.py: kit MOS PCells drawn flat into GDS files
# ==============================================================================

import argparse
import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT      = "ihp-sg13g2"
LIBRARY  = "SG13_dev"
GRID_NM  = 5
LENGTHS  = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0}
NEEDED   = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}


class Failure(Exception):
    pass


# ==============================================================================
# Parameters
# ==============================================================================

# metres as a number, or the kit's form with an m, u or n suffix
def nanometres(text, what):
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([mun]?)\s*", text)
    if not match:
        raise Failure(f"{what} {text!r} is not a length")
    try:
        value = float(match.group(1)) * LENGTHS[match.group(2)]
    except ValueError:
        raise Failure(f"{what} {text!r} is not a length")
    nm = round(value)
    if nm <= 0 or abs(value - nm) > 1e-6:
        raise Failure(f"{what} {text!r} is not a positive whole number of nm")
    return nm


def kit_string(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def read_case(cell, w, l, ng, out):
    width = nanometres(w, f"{cell}: w")
    length = nanometres(l, f"{cell}: l")
    if not re.fullmatch(r"[1-9][0-9]*", ng):
        raise Failure(f"{cell}: ng {ng!r} is not a positive whole number")
    fingers = int(ng)

    # The PCell floors w / ng and l to the grid without a word, so refuse
    # anything it would not draw as given.
    if width % fingers or (width // fingers) % GRID_NM or length % GRID_NM:
        raise Failure(f"{cell}: w / ng = {width / fingers} nm or l = {length} nm is off the {GRID_NM} nm grid")
    return {"cell": cell, "w": kit_string(width), "l": kit_string(length), "ng": str(fingers), "out": Path(out)}


# ==============================================================================
# Kit library
# ==============================================================================

def kit_python():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "klayout" / "python"
    if not (folder / "sg13g2_pycell_lib" / "__init__.py").is_file():
        raise Failure(f"no kit PCell library sg13g2_pycell_lib under {folder}")
    if not (folder / "pycell4klayout-api" / "source" / "python" / "cni").is_dir():
        raise Failure(f"no PyCell API pycell4klayout-api under {folder}")
    return folder


def load_library(folder):
    try:
        import pya
    except ImportError as error:
        raise Failure(f"{sys.executable} has no klayout module ({error})")

    # Paths as the kit's autorun macro sets them
    sys.path[:0] = [str(folder), str(folder / "pycell4klayout-api" / "source" / "python")]

    # The library writes preprocessed copies of its modules into the temp
    # folder under fixed names, so give it a folder of its own; runs side by
    # side would otherwise read each other's copies.
    tempfile.tempdir = tempfile.mkdtemp(prefix="kit_pcell_")

    said = io.StringIO()
    try:
        with contextlib.redirect_stdout(said):
            import sg13g2_pycell_lib  # noqa: F401
    except (Exception, SystemExit) as error:
        raise Failure(f"the kit PCell library does not load: {error!r} {said.getvalue().strip()}")

    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise Failure(f"the kit PCell library did not register {LIBRARY}")
    return pya, library


# ==============================================================================
# Cells
# ==============================================================================

def draw(pya, library, case):
    cell = case["cell"]
    declaration = library.layout().pcell_declaration(cell)
    if declaration is None:
        raise Failure(f"{LIBRARY} has no PCell {cell!r}")
    names = {p.name for p in declaration.get_parameters()}
    missing = [p for p in ("w", "l", "ng") if p not in names]
    if missing:
        raise Failure(f"PCell {cell} takes no {', '.join(missing)}")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell + "_flat")

    # The wrapper prints a traceback and leaves the cell empty when the
    # PCell code raises, and the code prints and clamps sizes under its
    # minimum, so any word from it is a failure.
    said = io.StringIO()
    with contextlib.redirect_stdout(said):
        variant = layout.create_cell(cell, LIBRARY, {"w": case["w"], "l": case["l"], "ng": case["ng"]})
        if variant is None:
            raise Failure(f"PCell {cell} gave no cell")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        top.flatten(-1, True)
    if said.getvalue().strip():
        raise Failure(f"PCell {cell} w={case['w']} l={case['l']} ng={case['ng']}: {said.getvalue().strip()}")

    drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype)
             for i in layout.layer_indexes() if not top.shapes(i).is_empty()}
    empty = [name for name, layer in NEEDED.items() if layer not in drawn]
    if empty:
        raise Failure(f"PCell {cell} w={case['w']} l={case['l']} ng={case['ng']} draws nothing on {', '.join(empty)}")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"PCell {cell} leaves {len(tops)} top cells after flattening")
    top.name = cell

    out = case["out"]
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out))
    except (OSError, RuntimeError) as error:
        raise Failure(f"cannot write {out}: {error}")


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Draw kit MOS PCells flat into GDS files.")
    parser.add_argument("case", nargs="+", metavar="CELL W L NG OUT",
                        help="PCell name, total width, length, gate count and GDS path, repeated")
    args = parser.parse_args()

    try:
        if len(args.case) % 5:
            raise Failure(f"{len(args.case)} arguments do not make groups of CELL W L NG OUT")
        cases = [read_case(*args.case[k:k + 5]) for k in range(0, len(args.case), 5)]
        pya, library = load_library(kit_python())
        for case in cases:
            draw(pya, library, case)
    except Failure as error:
        print(f"kit_pcell: {error}", file=sys.stderr)
        return 1
    finally:
        if tempfile.tempdir and Path(tempfile.tempdir).name.startswith("kit_pcell_"):
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)

    print(f"kit_pcell: wrote {len(cases)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
