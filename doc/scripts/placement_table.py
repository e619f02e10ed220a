#!/usr/bin/env python3
# ==============================================================================
# placement_table.py: placement record as a Markdown table
# ==============================================================================

import argparse
import sys

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

INSTANCE_KEYS = ("grid", "origin_nm", "orientation", "unit", "group", "terminal", "rule")

HEADER = ("grid", "origin x (µm)", "origin y (µm)", "orientation", "unit", "group", "terminal", "rule")


class RecordError(Exception):
    pass


# ==============================================================================
# Record
# ==============================================================================

def is_pair(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(item, int) for item in value))


def check_instance(path, index, instance):
    where = f"record {path}, instance {index}"
    if not isinstance(instance, dict):
        raise RecordError(f"{where} is not a table")

    missing = [key for key in INSTANCE_KEYS if key not in instance]
    if missing:
        raise RecordError(f"{where} lacks {', '.join(missing)}")

    for key in ("grid", "origin_nm"):
        if not is_pair(instance[key]):
            raise RecordError(f"{where}: {key} is not a pair of integers")

    for key in ("unit", "group"):
        value = instance[key]
        if value != "dummy" and (not isinstance(value, int) or isinstance(value, bool)):
            raise RecordError(f"{where}: {key} must be an integer or \"dummy\"")

    for key in ("orientation", "terminal", "rule"):
        if not isinstance(instance[key], str):
            raise RecordError(f"{where}: {key} is not a string")


def read_record(path):
    try:
        with open(path, "rb") as stream:
            record = tomllib.load(stream)
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}")
    except ValueError as error:
        # Invalid UTF-8 raises UnicodeDecodeError, not TOMLDecodeError.
        raise RecordError(f"record {path} is not valid TOML: {error}")

    if not isinstance(record.get("cell"), str):
        raise RecordError(f"record {path} names no cell")

    instances = record.get("instance")
    if not isinstance(instances, list) or not instances:
        raise RecordError(f"record {path} holds no [[instance]] table")

    for index, instance in enumerate(instances):
        check_instance(path, index, instance)
    return record


# ==============================================================================
# Table
# ==============================================================================

def cell_text(value):
    return str(value).replace("|", "\\|")


def table_rows(instances):
    for instance in instances:
        column, row = instance["grid"]
        x, y = instance["origin_nm"]
        yield (f"({column},{row})", f"{x / 1000:.3f}", f"{y / 1000:.3f}", instance["orientation"],
               instance["unit"], instance["group"], instance["terminal"], instance["rule"])


def write_table(path, record, stream):
    print(f"Placement of `{record['cell']}`, generated from `{path}`.", file=stream)
    print(file=stream)
    print("| " + " | ".join(HEADER) + " |", file=stream)
    print("|" + "---|" * len(HEADER), file=stream)
    for row in table_rows(record["instance"]):
        print("| " + " | ".join(cell_text(item) for item in row) + " |", file=stream)


# Grid map: one cell per grid position, top row first, holding the terminal
# of the unit there or d for a dummy
def write_map(path, record, stream):
    cells = {}
    for instance in record["instance"]:
        position = tuple(instance["grid"])
        if position in cells:
            raise RecordError(f"record {path} places two instances at {position}")
        cells[position] = "d" if instance["unit"] == "dummy" else instance["terminal"]

    columns = max(column for column, _ in cells) + 1
    rows = max(row for _, row in cells) + 1
    if len(cells) != columns * rows:
        raise RecordError(f"record {path} leaves {columns * rows - len(cells)} grid positions empty")

    print(f"Grid of `{record['cell']}`, top row first, generated from `{path}`.", file=stream)
    print(file=stream)
    print("| row | " + " | ".join(str(column) for column in range(columns)) + " |", file=stream)
    print("|" + "---|" * (columns + 1), file=stream)
    for row in reversed(range(rows)):
        line = [cell_text(cells[(column, row)]) for column in range(columns)]
        print(f"| {row} | " + " | ".join(line) + " |", file=stream)


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Print a placement record as a Markdown table.")
    parser.add_argument("record", help="placement record, e.g. build/placement/hbt_array_3x3.toml")
    parser.add_argument("--map", action="store_true", help="print the grid map instead of the list")
    args = parser.parse_args()

    try:
        record = read_record(args.record)
        if args.map:
            write_map(args.record, record, sys.stdout)
        else:
            write_table(args.record, record, sys.stdout)
    except RecordError as error:
        print(f"placement_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
