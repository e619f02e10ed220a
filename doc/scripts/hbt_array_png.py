#!/usr/bin/env python3
# ==============================================================================
# hbt_array_png.py: HBT array layout picture with unit labels
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from placement_table import RecordError, read_record

ROOT = Path(__file__).resolve().parents[2]

WIDTH_PX     = 1200
MARGIN_UM    = 1.0
LABEL_UM     = 0.9
LEGEND_UM    = 0.7
SWATCH_UM    = 1.2
LABEL_LAYER  = (1000, 0)

# Drawing order, lowest layer first
LAYERS = [
    # name      layer     datatype  colour      dither
    ("Activ",   1,        0,        0x00b000,   2),
    ("pSD",     14,       0,        0xc09000,   1),
    ("TRANS",   26,       0,        0x909090,   1),
    ("Metal1",  8,        0,        0x2060ff,   5),
    ("Metal2",  10,       0,        0xc000c0,   8),
    ("Metal3",  30,       0,        0xff7000,   11),
    ("Metal4",  50,       0,        0x00a0a0,   9),
    ("Cont",    6,        0,        0x000000,   0),
    ("EmWind",  33,       0,        0xff0000,   0),
]


class Failure(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_units(path, cell):
    try:
        record = read_record(path)
    except RecordError as error:
        raise Failure(str(error))

    if record["cell"] != cell:
        raise Failure(f"record {path} describes cell {record['cell']!r}, not {cell!r}")
    return record["instance"]


def open_layout(path, cell):
    if not path.is_file():
        raise Failure(f"GDS {path} not found")

    view = lay.LayoutView()
    try:
        view.load_layout(str(path), False)
    except RuntimeError as error:
        raise Failure(f"cannot read GDS {path}: {error}")

    cellview = view.cellview(0)
    layout = cellview.layout()
    if not layout.has_cell(cell):
        raise Failure(f"GDS {path} holds no cell {cell!r}")

    top = layout.cell(cell)
    cellview.cell = top
    return view, layout, top


def check_origins(units, top):
    frame = top.dbbox()
    for unit in units:
        x, y = unit["origin_nm"]
        if not frame.contains(db.DPoint(x * 1e-3, y * 1e-3)):
            raise Failure(f"instance {unit['grid']} has its origin outside {top.name}")


def unit_label(unit):
    if unit["group"] == "dummy":
        return "d"
    return f"{unit['terminal']} g{unit['group']}"


# ==============================================================================
# Drawing
# ==============================================================================

def add_labels(layout, top, units):
    um = 1.0 / layout.dbu
    index = layout.layer(*LABEL_LAYER)
    shapes = top.shapes(index)

    for unit in units:
        x, y = unit["origin_nm"]
        where = db.Trans(round(x * 1e-3 * um), round(y * 1e-3 * um))
        text = db.Text(unit_label(unit), where)
        text.size = round(LABEL_UM * um)
        text.halign = db.Text.HAlignCenter
        text.valign = db.Text.VAlignCenter
        shapes.insert(text)


def add_legend(layout, top):
    # The swatches go into the in-memory layout only, below the cell outline.
    um = 1.0 / layout.dbu
    frame = top.bbox()
    step = frame.width() / 4
    label_index = layout.layer(*LABEL_LAYER)

    for position, (name, layer, datatype, _, _) in enumerate(LAYERS):
        column = position % 4
        row = position // 4
        left = frame.left + round(column * step)
        top_edge = frame.bottom - round((MARGIN_UM + row * 1.8 * SWATCH_UM) * um)
        swatch = db.Box(left, top_edge - round(SWATCH_UM * um),
                        left + round(SWATCH_UM * um), top_edge)
        top.shapes(layout.layer(layer, datatype)).insert(swatch)

        text = db.Text(name, db.Trans(swatch.right + round(0.4 * um), swatch.center().y))
        text.size = round(LEGEND_UM * um)
        text.halign = db.Text.HAlignLeft
        text.valign = db.Text.VAlignCenter
        top.shapes(label_index).insert(text)


def render(view, layout, top, units, out):
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Font 2 is a stroke font that scales with the text size. The default
    # font is a fixed bitmap and would ignore LABEL_UM.
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")

    add_labels(layout, top, units)
    add_legend(layout, top)

    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    props = lay.LayerProperties()
    props.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
    props.name = "labels"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.width = 2
    view.insert_layer(view.end_layers(), props)

    view.max_hier()
    margin = round(MARGIN_UM / layout.dbu)
    area = top.bbox().enlarged(margin, margin)
    height_px = round(WIDTH_PX * area.height() / area.width())

    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        view.save_image_with_options(str(out), WIDTH_PX, height_px, 0, 2, 0,
                                     area.to_dtype(layout.dbu), False)
    except (OSError, RuntimeError) as error:
        raise Failure(f"cannot write {out}: {error}")
    return WIDTH_PX, height_px


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Draw an HBT array with its unit labels.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--record", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()

    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    record = args.record or ROOT / "build" / "placement" / f"{args.cell}.toml"
    out = args.out or ROOT / "build" / "doc" / f"{args.cell}.png"

    try:
        units = read_units(record, args.cell)
        view, layout, top = open_layout(gds, args.cell)
        check_origins(units, top)
        width, height = render(view, layout, top, units, out)
    except Failure as error:
        print(f"hbt_array_png: {error}", file=sys.stderr)
        return 1

    print(f"hbt_array_png: wrote {out} ({width} x {height} px, {len(units)} units)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
