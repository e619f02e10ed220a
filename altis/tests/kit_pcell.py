#!/usr/bin/env python3
# ==============================================================================
# kit_pcell.py: kit device PCells drawn flat into GDS files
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

# Parameters that the script sets, by kind
SIZES    = ("w", "l", "ps")
COUNTS   = {"ng": 1, "b": 0}

# PCells drawn, with the parameters each must be given and the layers on
# which it must draw something
MOS      = {"given": ("w", "l", "ng"),
            "layers": {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}}
PCELLS   = {
    "nmos":   MOS,
    "pmos":   MOS,
    "nmosHV": MOS,
    "pmosHV": MOS,
    "rppd":   {"given": ("w", "l", "b"),
               "layers": {"GatPoly": (5, 0), "PolyRes": (128, 0), "Cont": (6, 0), "Metal1": (8, 0)}},
    "cmim":   {"given": ("w", "l"),
               "layers": {"MIM": (36, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}},
}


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


def count(text, what, least):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < least:
        raise Failure(f"{what} {text!r} is not a whole number of at least {least}")
    return int(text)


# The PCells floor a MOS finger width w / ng to the grid, and draw any other
# size off the grid as given, so refuse every size they would not draw as
# asked on the grid.
def read_case(cell, params, out):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", cell):
        raise Failure(f"{cell!r} is not a PCell name")
    values = {}
    for key, text in params:
        what = f"{cell}: {key}"
        if key in values:
            raise Failure(f"{what} is given twice")
        if key in SIZES:
            values[key] = nanometres(text, what)
            if values[key] % GRID_NM:
                raise Failure(f"{what} = {values[key]} nm is off the {GRID_NM} nm grid")
        elif key in COUNTS:
            values[key] = count(text, what, COUNTS[key])
        else:
            raise Failure(f"{what}: kit_pcell sets no parameter {key!r}")
    if "ng" in values and "w" in values:
        width, fingers = values["w"], values["ng"]
        if width % fingers or (width // fingers) % GRID_NM:
            raise Failure(f"{cell}: w / ng = {width / fingers} nm is off the {GRID_NM} nm grid")
    if not out or "=" in out:
        raise Failure(f"{cell}: {out!r} is not a GDS path")
    kit = {key: kit_string(value) if key in SIZES else str(value) for key, value in values.items()}
    return {"cell": cell, "params": kit, "out": Path(out)}


# Cases as CELL W L NG OUT, the MOS form, or CELL KEY=VALUE ... OUT
def read_cases(words):
    cases = []
    at = 0
    while at < len(words):
        cell = words[at]
        at += 1
        if at < len(words) and "=" not in words[at]:
            if len(words) - at < 4:
                raise Failure(f"{cell}: {len(words) - at} arguments after the name do not make W L NG OUT")
            w, l, ng, out = words[at:at + 4]
            at += 4
            cases.append(read_case(cell, [("w", w), ("l", l), ("ng", ng)], out))
            continue
        params = []
        while at < len(words) and "=" in words[at]:
            key, _, text = words[at].partition("=")
            params.append((key, text))
            at += 1
        if not params or at == len(words):
            raise Failure(f"{cell}: parameters and a GDS path must follow the name")
        cases.append(read_case(cell, params, words[at]))
        at += 1
    return cases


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
    if cell not in PCELLS:
        raise Failure(f"kit_pcell does not draw the PCell {cell!r}")
    names = {p.name for p in declaration.get_parameters()}
    missing = [p for p in case["params"] if p not in names]
    if missing:
        raise Failure(f"PCell {cell} takes no {', '.join(missing)}")
    unset = [p for p in PCELLS[cell]["given"] if p not in case["params"]]
    if unset:
        raise Failure(f"PCell {cell} needs {', '.join(unset)}")
    shown = " ".join(f"{key}={value}" for key, value in case["params"].items())

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell + "_flat")

    # The wrapper prints a traceback and leaves the cell empty when the
    # PCell code raises, and the code prints and clamps sizes under its
    # minimum, so any word from it is a failure.
    said = io.StringIO()
    with contextlib.redirect_stdout(said):
        variant = layout.create_cell(cell, LIBRARY, case["params"])
        if variant is None:
            raise Failure(f"PCell {cell} gave no cell")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        top.flatten(-1, True)
    if said.getvalue().strip():
        raise Failure(f"PCell {cell} {shown}: {said.getvalue().strip()}")

    drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype)
             for i in layout.layer_indexes() if not top.shapes(i).is_empty()}
    empty = [name for name, layer in PCELLS[cell]["layers"].items() if layer not in drawn]
    if empty:
        raise Failure(f"PCell {cell} {shown} draws nothing on {', '.join(empty)}")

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
    parser = argparse.ArgumentParser(
        description="Draw kit device PCells flat into GDS files.",
        epilog="MOS cells take CELL W L NG OUT (total width); any cell takes CELL KEY=VALUE ... OUT, "
               "for example rppd w=0.5u l=54u b=0 r.gds or cmim w=6.99u l=6.99u c.gds")
    parser.add_argument("case", nargs="+", metavar="CASE",
                        help="PCell name, its parameters and a GDS path, repeated")
    args = parser.parse_args()

    try:
        cases = read_cases(args.case)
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
