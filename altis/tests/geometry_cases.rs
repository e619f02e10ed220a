// ==============================================================================
// geometry_cases.rs: altis check on the arrays of tests/cases/geometry
// ==============================================================================

use std::path::{Path, PathBuf};

use altis::cell::Library;
use altis::geom::{Rect, Shape};
use altis::primitive::hbt_array::{HbtArray, Instance};
use altis::tech::sg13g2::{ACTIV, CONT, METAL1};
use altis::tech::Layer;
use altis::{check, gds, testcells};
use toml::{Table, Value};

fn project(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..").join(path)
}

fn cases_dir() -> PathBuf {
    project("tests/cases/geometry")
}

// ------------------------------------------------------------------------------
// Case description
// ------------------------------------------------------------------------------

struct Case {
    name: String,
    array: HbtArray,
    edits: Vec<Table>,
    expect_pass: bool,
    check: String,
    says: String,
}

fn text(t: &Table, key: &str, case: &str) -> String {
    t.get(key).and_then(Value::as_str).unwrap_or_else(|| panic!("case {case}: {key} is missing")).to_string()
}

fn int(t: &Table, key: &str, case: &str) -> i64 {
    t.get(key).and_then(Value::as_integer).unwrap_or_else(|| panic!("case {case}: {key} is missing"))
}

fn read_case(path: &Path) -> Case {
    let name = path.file_stem().unwrap().to_string_lossy().to_string();
    let t: Table = std::fs::read_to_string(path).unwrap().parse().unwrap_or_else(|e| panic!("case {name}: {e}"));
    let mut array = match text(&t, "array", &name).as_str() {
        "hbt_array_3x3" => testcells::hbt_array_3x3(),
        "hbt_array_9x4" => testcells::hbt_array_9x4(),
        other => panic!("case {name}: no test array {other}"),
    };
    if let Some(groups) = t.get("groups").and_then(Value::as_array) {
        array.groups = groups.iter().map(|g| g.as_integer().unwrap() as usize).collect();
    }
    let expect = text(&t, "expect", &name);
    assert!(expect == "pass" || expect == "fail", "case {name}: expect is pass or fail");
    let edits = t.get("edit").and_then(Value::as_array).map(|a| a.iter().map(|e| e.as_table().unwrap().clone()).collect());
    Case {
        array,
        edits: edits.unwrap_or_default(),
        expect_pass: expect == "pass",
        check: t.get("check").and_then(Value::as_str).unwrap_or("").to_string(),
        says: t.get("says").and_then(Value::as_str).unwrap_or("").to_string(),
        name,
    }
}

// ------------------------------------------------------------------------------
// Damage applied to a freshly built array
// ------------------------------------------------------------------------------

fn layer(name: &str) -> Layer {
    match name {
        "Activ" => ACTIV,
        "Metal1" => METAL1,
        "Cont" => CONT,
        other => panic!("no layer {other} in the cases"),
    }
}

fn side_index(side: &str) -> usize {
    ["bottom", "top", "left", "right"].iter().position(|s| *s == side).unwrap_or_else(|| panic!("no side {side}"))
}

fn cut(lib: &mut Library, cell: &str, on: Layer, hole: Rect) {
    let cell = lib.cells.iter_mut().find(|c| c.name == cell).unwrap();
    let mut kept = Vec::new();
    for d in cell.drawn.drain(..) {
        match d.shape {
            Shape::Rect(r) if d.layer == on && r.overlaps(&hole) => {
                kept.extend(r.subtract(&[hole]).into_iter().map(|piece| altis::geom::Drawn { layer: on, shape: Shape::Rect(piece) }))
            }
            _ => kept.push(d),
        }
    }
    cell.drawn = kept;
}

struct Built {
    lib: Library,
    record: String,
    delete_gds: bool,
    garble_gds: bool,
    top_name: Option<String>,
}

// ------------------------------------------------------------------------------
// Other assignments, drawn and recorded alike
// ------------------------------------------------------------------------------

fn grid_of(edit: &Table, key: &str) -> (usize, usize) {
    let grid = edit[key].as_array().unwrap();
    (grid[0].as_integer().unwrap() as usize, grid[1].as_integer().unwrap() as usize)
}

// two instances exchange their unit
fn swap_instances(instances: &mut [Instance], first: (usize, usize), second: (usize, usize)) {
    let at = |p: (usize, usize)| instances.iter().position(|i| (i.col, i.row) == p).unwrap();
    let (a, b) = (at(first), at(second));
    let (role_a, role_b) = ((instances[a].unit, instances[a].group, instances[a].terminal.clone()), (instances[b].unit, instances[b].group, instances[b].terminal.clone()));
    (instances[a].unit, instances[a].group, instances[a].terminal) = role_b;
    (instances[b].unit, instances[b].group, instances[b].terminal) = role_a;
}

// Pairs reflected about the vertical axis through the centre instead of
// the centre point, dealt out to the units nearest the centre first
fn mirror_about_axis(array: &HbtArray, instances: &mut [Instance]) {
    let (cols, rows, d) = (array.cols, array.rows, array.dummy_ring);
    let mut pairs: Vec<(usize, usize)> = (0..rows).flat_map(|r| (0..cols / 2).map(move |c| (c, r))).collect();
    pairs.sort_by_key(|&(c, r)| {
        let (x, y) = (2 * c as i64 - (cols as i64 - 1), 2 * r as i64 - (rows as i64 - 1));
        (x * x + y * y, r, c)
    });
    for (k, (c, r)) in pairs.into_iter().enumerate() {
        let unit = k % array.terminals.len();
        for col in [c, cols - 1 - c] {
            let i = instances.iter_mut().find(|i| (i.col, i.row) == (col + d, r + d)).unwrap();
            i.unit = Some(unit);
            i.group = Some(0);
            i.terminal = Some(array.terminals[unit].clone());
            i.rule = format!("axis pair {k}");
        }
    }
}

fn build(case: &Case) -> Built {
    let array = &case.array;
    let mut instances = array.instances().unwrap();
    for edit in &case.edits {
        match text(edit, "op", &case.name).as_str() {
            "swap_instances" => swap_instances(&mut instances, grid_of(edit, "first"), grid_of(edit, "second")),
            "mirror_about_axis" => mirror_about_axis(array, &mut instances),
            _ => {}
        }
    }
    let mut lib = Library::default();
    array.draw(&mut lib, &instances).unwrap();
    let mut record = array.record(&instances).unwrap();
    let ring = array.guard_ring().unwrap();
    let ring_cell = ring.cell_name();
    let local = altis::primitive::guard_ring::GuardRing { inner: ring.inner.shifted(-ring.inner.x0, -ring.inner.y0), ..ring };
    let sides = local.sides();
    let mut out = Built { lib: Library::default(), record: String::new(), delete_gds: false, garble_gds: false, top_name: None };

    for edit in &case.edits {
        let n = &case.name;
        match text(edit, "op", n).as_str() {
            // slit across a side, at its middle
            "gap" => {
                let side = sides[side_index(&text(edit, "side", n))];
                let size = int(edit, "size", n);
                let c = side.centre();
                let slit = if side.width() > side.height() {
                    Rect::new(c.x, side.y0, c.x + size, side.y1)
                } else {
                    Rect::new(side.x0, c.y, side.x1, c.y + size)
                };
                for name in edit["layers"].as_array().unwrap() {
                    cut(&mut lib, &ring_cell, layer(name.as_str().unwrap()), slit);
                }
            }

            // strip off the inner edge of every side
            "narrow" => {
                let by = int(edit, "by", n);
                let inner = local.inner;
                let strips = inner.grown(by).frame(by);
                for name in edit["layers"].as_array().unwrap() {
                    for strip in strips {
                        cut(&mut lib, &ring_cell, layer(name.as_str().unwrap()), strip);
                    }
                }
            }

            // one contact of a side, at its middle or its first corner,
            // removed or moved along the side
            "drop_contact" | "shift_contact" => {
                let side = sides[side_index(&text(edit, "side", n))];
                let which = text(edit, "which", n);
                let horizontal = side.width() > side.height();
                let cell = lib.cells.iter_mut().find(|c| c.name == ring_cell).unwrap();
                let on_line = |r: &Rect| {
                    let c = side.centre();
                    if horizontal { r.y0 < c.y && c.y < r.y1 } else { r.x0 < c.x && c.x < r.x1 }
                };
                let key = |r: &Rect| {
                    let (m, c) = (r.centre(), side.centre());
                    match (which.as_str(), horizontal) {
                        ("middle", true) => (m.x - c.x).abs(),
                        ("middle", false) => (m.y - c.y).abs(),
                        ("corner", true) => m.x,
                        ("corner", false) => m.y,
                        _ => panic!("case {n}: which is middle or corner"),
                    }
                };
                let victim = cell
                    .drawn
                    .iter()
                    .enumerate()
                    .filter(|(_, d)| d.layer == CONT && on_line(&d.shape.bbox()))
                    .min_by_key(|(_, d)| key(&d.shape.bbox()))
                    .map(|(k, _)| k)
                    .unwrap();
                if text(edit, "op", n) == "drop_contact" {
                    cell.drawn.remove(victim);
                } else {
                    let by = int(edit, "by", n);
                    let (dx, dy) = if horizontal { (by, 0) } else { (0, by) };
                    cell.drawn[victim].shape = cell.drawn[victim].shape.shifted(dx, dy);
                }
            }

            // move a unit, and its recorded origin unless told otherwise
            "move_unit" => {
                let grid = edit["grid"].as_array().unwrap();
                let (col, row) = (grid[0].as_integer().unwrap(), grid[1].as_integer().unwrap());
                let (dx, dy) = (int(edit, "dx", n), int(edit, "dy", n));
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                let inst = top.instances.iter_mut().find(|i| i.name == format!("Q{col}_{row}")).unwrap();
                let old = format!("grid = [{col}, {row}]\norigin_nm = [{}, {}]", inst.origin.x, inst.origin.y);
                inst.origin.x += dx;
                inst.origin.y += dy;
                if edit.get("record").and_then(Value::as_bool).unwrap_or(true) {
                    let new = format!("grid = [{col}, {row}]\norigin_nm = [{}, {}]", inst.origin.x, inst.origin.y);
                    assert!(record.contains(&old), "case {n}: unit ({col}, {row}) not in the record");
                    record = record.replace(&old, &new);
                }
            }

            // record with two units' terminals exchanged
            "swap_terminals" => {
                let (a, b) = (text(edit, "first", n), text(edit, "second", n));
                let marker = "\u{1}";
                let ta = format!("terminal = \"{a}\"");
                let tb = format!("terminal = \"{b}\"");
                record = record.replace(&ta, marker).replace(&tb, &ta).replace(marker, &tb);
            }
            "record_text" => record = text(edit, "text", n),
            "delete_gds" => out.delete_gds = true,
            "garble_gds" => out.garble_gds = true,
            "rename_top" => out.top_name = Some(text(edit, "name", n)),
            "swap_instances" | "mirror_about_axis" => {}
            other => panic!("case {n}: no edit {other}"),
        }
    }
    out.lib = lib;
    out.record = record;
    out
}

// Verdict of one case, as a line saying what happened
fn run(case: &Case, dir: &Path) -> Result<String, String> {
    let built = build(case);
    let cell = &case.array.name;
    let gds_path = dir.join(format!("{cell}.gds"));
    let record_path = dir.join(format!("{cell}.toml"));
    let mut lib = gds::library(&built.lib, cell).unwrap();
    if let Some(name) = &built.top_name {
        lib.structs.iter_mut().find(|s| &s.name == cell).unwrap().name = name.clone();
    }
    lib.save(&gds_path).unwrap();
    if built.garble_gds {
        let bytes = std::fs::read(&gds_path).unwrap();
        std::fs::write(&gds_path, &bytes[..bytes.len() / 2]).unwrap();
    }
    if built.delete_gds {
        std::fs::remove_file(&gds_path).unwrap();
    }
    std::fs::write(&record_path, &built.record).unwrap();

    let (lines, passed) = check::report(cell, &gds_path, &record_path);
    let all = lines.join("\n");
    if case.expect_pass {
        return if passed { Ok("passes".into()) } else { Err(format!("expected a pass, got\n{all}")) };
    }
    let wanted = format!("altis check {cell}: {}: ", case.check);
    let hit = lines.iter().find(|l| l.starts_with(&wanted) && !l.contains(": pass: ") && l.contains(&case.says));
    match hit {
        Some(line) if !passed => Ok(format!("fails as expected\n    {line}")),
        _ => Err(format!("expected {} to fail with '{}', got\n{all}", case.check, case.says)),
    }
}

// ------------------------------------------------------------------------------
// Every case, with the listed misses
// ------------------------------------------------------------------------------

fn misses() -> Vec<String> {
    let text = std::fs::read_to_string(cases_dir().join("misses.toml")).unwrap();
    let t: Table = text.parse().unwrap();
    t.get("miss")
        .and_then(Value::as_array)
        .map(|a| a.iter().map(|m| m.as_table().unwrap()["case"].as_str().unwrap().to_string()).collect())
        .unwrap_or_default()
}

#[test]
fn geometry_cases() {
    let dir = std::env::temp_dir().join(format!("altis_geometry_{}", std::process::id()));
    let mut paths: Vec<PathBuf> = std::fs::read_dir(cases_dir())
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml") && p.file_name().unwrap() != "misses.toml")
        .collect();
    paths.sort();
    assert!(paths.len() >= 15, "only {} geometry cases", paths.len());

    let listed = misses();
    let mut wrong = Vec::new();
    for path in &paths {
        let case = read_case(path);
        let here = dir.join(&case.name);
        std::fs::create_dir_all(&here).unwrap();
        match (run(&case, &here), listed.contains(&case.name)) {
            (Ok(what), false) => println!("{}: {what}", case.name),
            (Err(e), true) => println!("{}: listed miss: {e}", case.name),
            (Err(e), false) => wrong.push(format!("{}: {e}", case.name)),
            (Ok(_), true) => wrong.push(format!("{}: gives its expected verdict, so take it off the list of misses", case.name)),
        }
    }
    for name in &listed {
        assert!(paths.iter().any(|p| p.file_stem().unwrap().to_string_lossy() == *name), "listed miss {name} has no case");
    }
    std::fs::remove_dir_all(&dir).ok();
    assert!(wrong.is_empty(), "{}", wrong.join("\n\n"));
}
