#!/usr/bin/env bash
# ==============================================================================
# test_scripts.sh: checks of the document scripts
# ==============================================================================

set -euo pipefail

cd "$(dirname "$0")/../.."

PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
CELL=${1:-hbt_array_3x3}
GDS=build/gds/$CELL.gds
RECORD=build/placement/$CELL.toml

TMP=$(mktemp -d)
trap 'rm -rf "$TMP"' EXIT

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

expect_failure() {
    local name=$1
    shift
    if "$@" >"$TMP/out" 2>"$TMP/err"; then
        fail "$name: exit status 0"
    fi
    [[ -s $TMP/err ]] || fail "$name: no message"
    echo "ok   $name: $(head -n 1 "$TMP/err")"
}

# ==============================================================================
# Normal runs
# ==============================================================================

[[ -f $GDS && -f $RECORD ]] || fail "$GDS or $RECORD missing, build the cell first"

"$PYTHON_EXE" doc/scripts/hbt_array_png.py "$CELL" --out "$TMP/$CELL.png"
[[ -s $TMP/$CELL.png ]] || fail "picture missing or empty"
echo "ok   picture: $(stat -c %s "$TMP/$CELL.png") bytes"

python3 doc/scripts/placement_table.py "$RECORD" >"$TMP/table.md"
instances=$(grep -c '^\[\[instance\]\]' "$RECORD")
rows=$(( $(grep -c '^|' "$TMP/table.md") - 2 ))
[[ $rows -eq $instances ]] || fail "table has $rows rows for $instances instances"
echo "ok   table: $rows rows for $instances instances"

python3 doc/scripts/placement_table.py --map "$RECORD" >"$TMP/map.md"
read -r columns grid_rows < <(sed -n 's/^grid = \[\([0-9]*\), \([0-9]*\)\]$/\1 \2/p' "$RECORD")
map_rows=$(( $(grep -c '^|' "$TMP/map.md") - 2 ))
map_columns=$(( $(head -n 3 "$TMP/map.md" | tail -n 1 | tr -cd '|' | wc -c) - 2 ))
[[ $map_rows -eq $grid_rows && $map_columns -eq $columns ]] \
    || fail "map is $map_columns by $map_rows for a $columns by $grid_rows grid"
echo "ok   map: $map_columns by $map_rows"

# ==============================================================================
# Bad inputs
# ==============================================================================

sed 's/^\[\[instance\]\]$/[[instance]/' "$RECORD" >"$TMP/garbled.toml"
awk '/^terminal/ && !done { done = 1; next } { print }' "$RECORD" >"$TMP/no_terminal.toml"
sed 's/^cell = .*/cell = "no_such_cell"/' "$RECORD" >"$TMP/other_cell.toml"
awk '/^grid = \[0, 0\]$/ { $0 = "grid = [0, 1]" } { print }' "$RECORD" >"$TMP/twice.toml"
echo "not a stream" >"$TMP/junk.gds"

expect_failure "picture, missing GDS" \
    "$PYTHON_EXE" doc/scripts/hbt_array_png.py "$CELL" --gds "$TMP/none.gds" --out "$TMP/a.png"
expect_failure "picture, missing record" \
    "$PYTHON_EXE" doc/scripts/hbt_array_png.py "$CELL" --record "$TMP/none.toml" --out "$TMP/a.png"
expect_failure "picture, garbled record" \
    "$PYTHON_EXE" doc/scripts/hbt_array_png.py "$CELL" --record "$TMP/garbled.toml" --out "$TMP/a.png"
expect_failure "picture, unreadable GDS" \
    "$PYTHON_EXE" doc/scripts/hbt_array_png.py "$CELL" --gds "$TMP/junk.gds" --out "$TMP/a.png"
expect_failure "picture, cell not in GDS" \
    "$PYTHON_EXE" doc/scripts/hbt_array_png.py no_such_cell --gds "$GDS" --record "$TMP/other_cell.toml" --out "$TMP/a.png"

expect_failure "table, missing record" \
    python3 doc/scripts/placement_table.py "$TMP/none.toml"
expect_failure "table, garbled record" \
    python3 doc/scripts/placement_table.py "$TMP/garbled.toml"
expect_failure "map, two instances on one position" \
    python3 doc/scripts/placement_table.py --map "$TMP/twice.toml"
expect_failure "table, instance without terminal" \
    python3 doc/scripts/placement_table.py "$TMP/no_terminal.toml"

[[ ! -e $TMP/a.png ]] || fail "picture written from bad inputs"
echo "all checks passed"
