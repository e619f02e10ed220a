// ==============================================================================
// geometry_cases.rs: altis check on the arrays of tests/cases/geometry
// ==============================================================================

use std::path::{Path, PathBuf};

use altis::cell::{Label, Library};
use altis::device::mos::Head;
use altis::device::npn13g2::{self, EMITTER_M2, PITCH_X, PITCH_Y, TIE_OUTER};
use altis::geom::{Drawn, Point, Rect, Shape};
use altis::primitive::cap_array::CapArray;
use altis::primitive::hbt_array::{HbtArray, Instance};
use altis::primitive::mos_array::Plan;
use altis::tech::sg13g2::{
    ACTIV, CNT_A, CNT_B, CNT_C, CONT, EMWIND, GATPOLY, LABEL_DATATYPE, METAL1, METAL1_PIN, METAL2, METAL2_PIN, METAL4, METAL5, MIM, NWELL, PSD,
    THICKGATEOX, TOPMETAL1, TOPVIA1, V1_A, V1_C1, VIA1, VIA4, VMIM,
};
use altis::tech::Layer;
use altis::{check, gds, testcells};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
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

// An npn13G2 array, a MOS mirror or pair from its plan, or a MIM array
enum Subject {
    Hbt(HbtArray),
    Mos(Plan),
    Mim(CapArray),
}

struct Case {
    name: String,
    subject: Subject,
    edits: Vec<Table>,
    expect_pass: bool,
    check: String,
    says: String,
    holds: String,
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
    let plan = |built: Result<Plan, String>| Subject::Mos(built.unwrap_or_else(|e| panic!("case {name}: {e}")));
    let mut subject = match text(&t, "array", &name).as_str() {
        "hbt_array_3x3" => Subject::Hbt(testcells::hbt_array_3x3()),
        "hbt_array_9x4" => Subject::Hbt(testcells::hbt_array_9x4()),
        "hbt_bias_pair" => Subject::Hbt(testcells::hbt_bias_pair()),
        "mirror_hv" => plan(testcells::mirror_hv().plan()),
        "mirror_lv" => plan(testcells::mirror_lv().plan()),
        "pair_hv" => plan(testcells::pair_hv().plan()),
        "pair_lv" => plan(testcells::pair_lv().plan()),
        "cap_array" => Subject::Mim(testcells::cap_array()),
        other => panic!("case {name}: no test array {other}"),
    };
    if let (Subject::Hbt(array), Some(groups)) = (&mut subject, t.get("groups").and_then(Value::as_array)) {
        array.groups = groups.iter().map(|g| g.as_integer().unwrap() as usize).collect();
    }
    if let Some(width) = t.get("ring_width").and_then(Value::as_integer) {
        match &mut subject {
            Subject::Hbt(array) => array.guard_ring_width = width,
            Subject::Mos(plan) => plan.ring_width = width,
            Subject::Mim(array) => array.ring_width = width,
        }
    }
    let expect = text(&t, "expect", &name);
    assert!(expect == "pass" || expect == "fail", "case {name}: expect is pass or fail");
    let edits = t.get("edit").and_then(Value::as_array).map(|a| a.iter().map(|e| e.as_table().unwrap().clone()).collect());
    Case {
        subject,
        edits: edits.unwrap_or_default(),
        expect_pass: expect == "pass",
        check: t.get("check").and_then(Value::as_str).unwrap_or("").to_string(),
        says: t.get("says").and_then(Value::as_str).unwrap_or("").to_string(),
        holds: t.get("holds").and_then(Value::as_str).unwrap_or("").to_string(),
        name,
    }
}

impl Case {
    fn cell(&self) -> &str {
        match &self.subject {
            Subject::Hbt(array) => &array.name,
            Subject::Mos(plan) => &plan.name,
            Subject::Mim(array) => &array.name,
        }
    }

    fn hbt(&self) -> &HbtArray {
        match &self.subject {
            Subject::Hbt(array) => array,
            _ => panic!("case {}: the edit is for an npn13G2 array", self.name),
        }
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
        "pSD" => PSD,
        "GatPoly" => GATPOLY,
        "NWell" => NWELL,
        "ThickGateOx" => THICKGATEOX,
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
    delete_record: bool,
    top_name: Option<String>,
}

impl Built {
    fn new() -> Built {
        Built {
            lib: Library::default(),
            record: String::new(),
            delete_gds: false,
            garble_gds: false,
            delete_record: false,
            top_name: None,
        }
    }
}

// Edits of the record and the written files, false for an edit of another kind
fn edit_files(out: &mut Built, record: &mut String, edit: &Table, n: &str) -> bool {
    match text(edit, "op", n).as_str() {
        "record_replace" => {
            let (from, to) = (text(edit, "from", n), text(edit, "to", n));
            assert!(record.contains(&from), "case {n}: the record holds no '{from}'");
            *record = record.replacen(&from, &to, 1);
        }

        // record with two units' terminals exchanged
        "swap_terminals" => {
            let (a, b) = (text(edit, "first", n), text(edit, "second", n));
            let marker = "\u{1}";
            let ta = format!("terminal = \"{a}\"");
            let tb = format!("terminal = \"{b}\"");
            *record = record.replace(&ta, marker).replace(&tb, &ta).replace(marker, &tb);
        }

        // record with the gates of two nets exchanged
        "swap_gates" => {
            let (a, b) = (text(edit, "first", n), text(edit, "second", n));
            let marker = "\u{1}";
            let ga = format!("gate_net = \"{a}\"");
            let gb = format!("gate_net = \"{b}\"");
            assert!(record.contains(&ga) && record.contains(&gb), "case {n}: the record has no gate on {a} or {b}");
            *record = record.replace(&ga, marker).replace(&gb, &ga).replace(marker, &gb);
        }

        // the [[instance]] table of one grid position left out
        "drop_instance" => {
            let (col, row) = grid_of(edit, "grid");
            let key = format!("\ngrid = [{col}, {row}]\n");
            let tables: Vec<&str> = record.split("\n[[instance]]").collect();
            let kept: Vec<&str> = tables.iter().copied().filter(|t| !t.contains(&key)).collect();
            assert_eq!(kept.len() + 1, tables.len(), "case {n}: no single instance at grid ({col}, {row})");
            *record = kept.join("\n[[instance]]");
        }

        "record_text" => *record = text(edit, "text", n),
        "delete_gds" => out.delete_gds = true,
        "garble_gds" => out.garble_gds = true,
        "delete_record" => out.delete_record = true,
        "rename_top" => out.top_name = Some(text(edit, "name", n)),

        // drawn in edit_gds
        "label_datatype" | "metal2_as_paths" => {}
        _ => return false,
    }
    true
}

// ------------------------------------------------------------------------------
// Damage to the ring cell, of either kind of array
// ------------------------------------------------------------------------------

// sides and hole in the ring cell's own coordinates
struct RingCell {
    name: String,
    sides: [Rect; 4],
    inner: Rect,
}

// false for an edit of another kind
fn edit_ring(lib: &mut Library, ring: &RingCell, edit: &Table, n: &str) -> bool {
    match text(edit, "op", n).as_str() {
        // slit across a side, at its middle
        "gap" => {
            let side = ring.sides[side_index(&text(edit, "side", n))];
            let size = int(edit, "size", n);
            let c = side.centre();
            let slit = if side.width() > side.height() {
                Rect::new(c.x, side.y0, c.x + size, side.y1)
            } else {
                Rect::new(side.x0, c.y, side.x1, c.y + size)
            };
            for name in edit["layers"].as_array().unwrap() {
                cut(lib, &ring.name, layer(name.as_str().unwrap()), slit);
            }
        }

        // strip off the inner edge of every side
        "narrow" => {
            let by = int(edit, "by", n);
            let inner = ring.inner;
            let strips = inner.grown(by).frame(by);
            for name in edit["layers"].as_array().unwrap() {
                for strip in strips {
                    cut(lib, &ring.name, layer(name.as_str().unwrap()), strip);
                }
            }
        }

        // one contact of a side, at its middle or its first corner,
        // removed or moved along the side
        "drop_contact" | "shift_contact" => {
            let index = side_index(&text(edit, "side", n));
            let side = ring.sides[index];
            let which = text(edit, "which", n);
            let horizontal = side.width() > side.height();
            let (dx, dy) = outwards(index, edit.get("row_offset").and_then(Value::as_integer).unwrap_or(0));
            let line = side.centre();
            let line = Point::new(line.x + dx, line.y + dy);
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            // first and last count only the contacts inside the side's own piece
            let own = |r: &Rect| !["first", "last"].contains(&which.as_str()) || centre_in(&side, r);
            let on_line = |r: &Rect| {
                own(r) && if horizontal { r.y0 < line.y && line.y < r.y1 } else { r.x0 < line.x && line.x < r.x1 }
            };
            let key = |r: &Rect| {
                let (m, c) = (r.centre(), side.centre());
                let along = if horizontal { m.x } else { m.y };
                match which.as_str() {
                    "middle" if horizontal => (m.x - c.x).abs(),
                    "middle" => (m.y - c.y).abs(),
                    "corner" | "first" => along,
                    "last" => -along,
                    _ => panic!("case {n}: which is middle, corner, first or last"),
                }
            };
            let victim = cell
                .drawn
                .iter()
                .enumerate()
                .filter(|(_, d)| d.layer == CONT && on_line(&d.shape.bbox()))
                .map(|(k, d)| (key(&d.shape.bbox()), k))
                .collect::<std::collections::BTreeSet<_>>()
                .into_iter()
                .nth(edit.get("nth").and_then(Value::as_integer).unwrap_or(0) as usize)
                .map(|(_, k)| k)
                .unwrap();
            if text(edit, "op", n) == "drop_contact" {
                cell.drawn.remove(victim);
            } else {
                let by = int(edit, "by", n);
                let (dx, dy) = if horizontal { (by, 0) } else { (0, by) };
                cell.drawn[victim].shape = cell.drawn[victim].shape.shifted(dx, dy);
            }
        }

        // the ring grown outwards by `by` in Activ, Metal1 and its implant or
        // well, its contacts left where they are
        "grow_ring" => {
            let by = int(edit, "by", n);
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            let extent = |layer: Layer| cell.drawn.iter().filter(|d| d.layer == layer).map(|d| d.shape.bbox()).reduce(|a, b| a.union(&b));
            let outer = extent(ACTIV).unwrap();
            let implant = extent(PSD);
            let well = extent(NWELL);
            for layer in [ACTIV, METAL1] {
                for strip in outer.grown(by).frame(by) {
                    cell.rect(layer, strip);
                }
            }
            if let Some(implant) = implant {
                let margin = implant.x1 - outer.x1;
                for strip in implant.grown(by).frame(by + 2 * margin) {
                    cell.rect(PSD, strip);
                }
            }
            if let Some(well) = well {
                cell.rect(NWELL, well.grown(by));
            }
        }

        // every contact of the ring copied `offset` further out, a second
        // row on every side
        "add_contact_row" => {
            let offset = int(edit, "offset", n);
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            let copies: Vec<Rect> = cell
                .drawn
                .iter()
                .filter(|d| d.layer == CONT)
                .map(|d| {
                    let r = d.shape.bbox();
                    let side = ring.sides.iter().position(|s| centre_in(s, &r)).unwrap_or_else(|| panic!("case {n}: a contact on no side"));
                    let (dx, dy) = outwards(side, offset);
                    r.shifted(dx, dy)
                })
                .collect();
            for r in copies {
                cell.rect(CONT, r);
            }
        }

        // The contacts of each side redrawn as the kit's tap cells place
        // them, as four abutting strips: rows centred in the strip at Cnt.a
        // plus Cnt.b pitch, Cnt.c in from its ends
        "kit_strips" => {
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            cell.drawn.retain(|d| d.layer != CONT);
            for side in ring.sides {
                for contact in kit_contacts(&side) {
                    cell.rect(CONT, contact);
                }
            }
        }

        // NWell box of a side's size laid over that side, or beside it
        // outside the ring `gap` away
        "nwell_box" => {
            let index = side_index(&text(edit, "side", n));
            let side = ring.sides[index];
            let placed = match edit.get("gap").and_then(Value::as_integer) {
                None => side,
                Some(gap) => {
                    let depth = if index < 2 { side.height() } else { side.width() };
                    let (dx, dy) = outwards(index, depth + gap);
                    side.shifted(dx, dy)
                }
            };
            lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap().rect(NWELL, placed);
        }

        // every contact of a side removed
        "drop_contact_row" => {
            let side = ring.sides[side_index(&text(edit, "side", n))];
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            let before = cell.drawn.len();
            cell.drawn.retain(|d| !(d.layer == CONT && side.overlaps(&d.shape.bbox())));
            assert!(cell.drawn.len() < before, "case {n}: no contact on the side");
        }

        // pSD across a side, `size` wide at its middle
        "implant_patch" => {
            let side = ring.sides[side_index(&text(edit, "side", n))];
            let size = int(edit, "size", n);
            let c = side.centre();
            let patch = if side.width() > side.height() {
                Rect::new(c.x, side.y0 - 100, c.x + size, side.y1 + 100)
            } else {
                Rect::new(side.x0 - 100, c.y, side.x1 + 100, c.y + size)
            };
            lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap().rect(PSD, patch);
        }

        // rectangle of a layer in the ring cell, given in its coordinates
        "add_rect" => {
            let r = rect_of(edit, "rect");
            let on = layer(&text(edit, "layer", n));
            lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap().rect(on, r);
        }

        // listed layers cut away within a rectangle of the ring cell
        "cut_rect" => {
            let r = rect_of(edit, "rect");
            for name in edit["layers"].as_array().unwrap() {
                cut(lib, &ring.name, layer(name.as_str().unwrap()), r);
            }
        }

        // every contact wholly inside a rectangle of the ring cell removed
        "drop_contacts_in" => {
            let r = rect_of(edit, "rect");
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            let before = cell.drawn.len();
            cell.drawn.retain(|d| !(d.layer == CONT && r.holds(&d.shape.bbox())));
            assert!(cell.drawn.len() < before, "case {n}: no contact in the rectangle");
        }

        // one contact with its lower-left corner at a point of the ring cell
        "add_contact" => {
            let at = grid_of_i64(edit, "at");
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            cell.rect(CONT, Rect::new(at.0, at.1, at.0 + CNT_A, at.1 + CNT_A));
        }

        // every contact wholly inside a rectangle of the ring cell moved
        "shift_contacts_in" => {
            let r = rect_of(edit, "rect");
            let (dx, dy) = (int(edit, "dx", n), int(edit, "dy", n));
            let cell = lib.cells.iter_mut().find(|c| c.name == ring.name).unwrap();
            let mut moved = 0;
            for d in cell.drawn.iter_mut().filter(|d| d.layer == CONT && r.holds(&d.shape.bbox())) {
                d.shape = d.shape.shifted(dx, dy);
                moved += 1;
            }
            assert!(moved > 0, "case {n}: no contact in the rectangle");
        }

        // NWell of the ring cell cut by a frame `width` wide, `inset` inside
        // the hole, so that the ring's well no longer meets the devices'
        "cut_well" => {
            let (width, inset) = (int(edit, "width", n), int(edit, "inset", n));
            for strip in ring.inner.grown(-inset).frame(width) {
                cut(lib, &ring.name, NWELL, strip);
            }
        }
        _ => return false,
    }
    true
}

// centre of `r` inside `piece`, a piece owning its lower and left edges
fn centre_in(piece: &Rect, r: &Rect) -> bool {
    let c = r.centre();
    piece.x0 <= c.x && c.x < piece.x1 && piece.y0 <= c.y && c.y < piece.y1
}

// shift `by` away from the hole, for a side in the order of side_index
fn outwards(side: usize, by: i64) -> (i64, i64) {
    [(0, -by), (0, by), (-by, 0), (by, 0)][side]
}

// Contact array of the kit's tap cells over a strip
fn kit_contacts(strip: &Rect) -> Vec<Rect> {
    let pitch = CNT_A + CNT_B;
    let count = |length: i64| (length - 2 * CNT_C + CNT_B) / pitch;
    let lead = |length: i64, n: i64| (length - (n * pitch - CNT_B + 2 * CNT_C)) / 2 / 5 * 5 + CNT_C;
    let (nx, ny) = (count(strip.width()), count(strip.height()));
    assert!(nx < 4 || ny < 4, "a strip of four rows and columns takes the wider spacing Cnt.b1");
    let (x, y) = (strip.x0 + lead(strip.width(), nx), strip.y0 + lead(strip.height(), ny));
    let mut out = Vec::new();
    for j in 0..ny {
        for i in 0..nx {
            out.push(Rect::new(x + i * pitch, y + j * pitch, x + i * pitch + CNT_A, y + j * pitch + CNT_A));
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Other assignments, drawn and recorded alike
// ------------------------------------------------------------------------------

fn grid_of_i64(edit: &Table, key: &str) -> (i64, i64) {
    let v = edit[key].as_array().unwrap();
    (v[0].as_integer().unwrap(), v[1].as_integer().unwrap())
}

fn rect_of(edit: &Table, key: &str) -> Rect {
    let v: Vec<i64> = edit[key].as_array().unwrap().iter().map(|x| x.as_integer().unwrap()).collect();
    Rect::new(v[0], v[1], v[2], v[3])
}

fn grid_of(edit: &Table, key: &str) -> (usize, usize) {
    let (col, row) = grid_of_i64(edit, key);
    (col as usize, row as usize)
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

// Origins turned a quarter about the cell origin, orientations with them
fn turned_record(record: &str) -> String {
    let mut out = String::new();
    for line in record.lines() {
        if let Some(pair) = line.strip_prefix("origin_nm = [").and_then(|l| l.strip_suffix(']')) {
            let (x, y) = pair.split_once(", ").unwrap();
            let (x, y): (i64, i64) = (x.parse().unwrap(), y.parse().unwrap());
            out.push_str(&format!("origin_nm = [{}, {x}]\n", -y));
        } else if line == "orientation = \"R0\"" {
            out.push_str("orientation = \"R90\"\n");
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Damage applied to the written GDS, for what the cell model cannot draw
// ------------------------------------------------------------------------------

fn strans(angle: f64, reflected: bool) -> Option<GdsStrans> {
    Some(GdsStrans { reflected, abs_mag: false, abs_angle: false, mag: None, angle: Some(angle) })
}

fn rect_boundary(layer: Layer, r: Rect) -> GdsElement {
    let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: xy.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

// A rectangle as a path along its longer axis, if its width across is even
fn as_path(b: &GdsBoundary, ends: &str, n: &str) -> Option<GdsPath> {
    let xs = b.xy.iter().map(|p| p.x);
    let ys = b.xy.iter().map(|p| p.y);
    let (x0, x1, y0, y1) = (xs.clone().min()?, xs.max()?, ys.clone().min()?, ys.max()?);
    let along_x = x1 - x0 >= y1 - y0;
    let across = if along_x { y1 - y0 } else { x1 - x0 };
    if across % 2 != 0 {
        return None;
    }
    // path type, pull of the end points and the extra points written
    let (path_type, pull, extra) = match ends {
        "flush" => (0, 0, ""),
        "square" => (2, across / 2, ""),
        "round" => (1, 0, ""),
        "flush_middle" => (0, 0, "middle"),
        "flush_twice" => (0, 0, "twice"),
        "square_middle" => (2, across / 2, "middle"),
        "custom_zero" => (4, 0, ""),
        other => panic!("case {n}: no path ends {other}"),
    };
    let mut xy = if along_x {
        let y = (y0 + y1) / 2;
        vec![GdsPoint::new(x0 + pull, y), GdsPoint::new(x1 - pull, y)]
    } else {
        let x = (x0 + x1) / 2;
        vec![GdsPoint::new(x, y0 + pull), GdsPoint::new(x, y1 - pull)]
    };
    if xy[0] == xy[1] {
        return None;
    }

    // collinear middle point, or every point written twice
    if extra == "middle" {
        let mid = GdsPoint::new((xy[0].x + xy[1].x) / 2, (xy[0].y + xy[1].y) / 2);
        xy.insert(1, mid);
    } else if extra == "twice" {
        xy = vec![xy[0].clone(), xy[0].clone(), xy[1].clone(), xy[1].clone()];
    }
    let extension = (path_type == 4).then_some(0);
    Some(GdsPath {
        layer: b.layer,
        datatype: b.datatype,
        xy,
        width: Some(across),
        path_type: Some(path_type),
        begin_extn: extension,
        end_extn: extension,
        ..Default::default()
    })
}

fn device_at(array: &HbtArray, edit: &Table) -> GdsPoint {
    let (col, row) = grid_of(edit, "grid");
    let offset = array.offset().unwrap();
    GdsPoint::new((offset.x + col as i64 * PITCH_X) as i32, (offset.y + row as i64 * PITCH_Y) as i32)
}

fn edit_gds(case: &Case, lib: &mut GdsLibrary) {
    let cell = case.cell().to_string();
    for edit in &case.edits {
        let n = &case.name;
        let top = lib.structs.iter().position(|s| s.name == cell).unwrap();
        let is_window = |e: &GdsElement| matches!(e, GdsElement::GdsBoundary(b) if b.layer == EMWIND.number && b.datatype == EMWIND.datatype);
        match text(edit, "op", n).as_str() {
            // the device at a grid position placed turned or mirrored
            "turn_device" => {
                let at = device_at(case.hbt(), edit);
                let angle = edit.get("angle").and_then(Value::as_float).unwrap_or(0.0);
                let reflected = edit.get("reflected").and_then(Value::as_bool).unwrap_or(false);
                let placed = lib.structs[top].elems.iter_mut().find_map(|e| match e {
                    GdsElement::GdsStructRef(r) if r.name == npn13g2::CELL && r.xy == at => Some(r),
                    _ => None,
                });
                placed.unwrap_or_else(|| panic!("case {n}: no device at the grid position")).strans = strans(angle, reflected);
            }

            // a second device on the spot of a grid position
            "add_device" => {
                let at = device_at(case.hbt(), edit);
                let angle = edit.get("angle").and_then(Value::as_float).unwrap_or(0.0);
                lib.structs[top].elems.push(GdsElement::GdsStructRef(GdsStructRef {
                    name: npn13g2::CELL.into(),
                    xy: at,
                    strans: if angle == 0.0 { None } else { strans(angle, false) },
                    ..Default::default()
                }));
            }

            // the device at a grid position drawn with a longer emitter window
            "long_emitter" => {
                let at = device_at(case.hbt(), edit);
                let length = int(edit, "length", n);
                let mut long = lib.structs.iter().find(|s| s.name == npn13g2::CELL).unwrap().clone();
                long.name = format!("{}_long", npn13g2::CELL);
                long.elems.retain(|e| !is_window(e));
                long.elems.push(rect_boundary(EMWIND, Rect::centred(0, 0, 70, length).unwrap()));
                let name = long.name.clone();
                lib.structs.push(long);
                let top = lib.structs.iter().position(|s| s.name == cell).unwrap();
                for e in lib.structs[top].elems.iter_mut() {
                    if let GdsElement::GdsStructRef(r) = e {
                        if r.name == npn13g2::CELL && r.xy == at {
                            r.name = name.clone();
                        }
                    }
                }
            }

            // the window of the device cell written as a polygon with an
            // extra point halfway along its bottom edge
            "window_polygon" => {
                let device = lib.structs.iter_mut().find(|s| s.name == npn13g2::CELL).unwrap();
                let window = device.elems.iter_mut().find(|e| is_window(e)).unwrap();
                let GdsElement::GdsBoundary(b) = window else { unreachable!() };
                let (x0, y0, x1, y1) = (b.xy[0].x.min(b.xy[2].x), b.xy[0].y.min(b.xy[2].y), b.xy[0].x.max(b.xy[2].x), b.xy[0].y.max(b.xy[2].y));
                b.xy = [(x0, y0), ((x0 + x1) / 2, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
                    .iter()
                    .map(|&(x, y)| GdsPoint::new(x, y))
                    .collect();
            }

            // every pin text of the top cell on the label datatype
            "label_datatype" => {
                for e in lib.structs[top].elems.iter_mut() {
                    if let GdsElement::GdsTextElem(t) = e {
                        t.texttype = LABEL_DATATYPE;
                    }
                }
            }

            // every Metal2 rectangle of every cell written as a path of the
            // same outline, with flush or square ends, or with round ends
            // over the flush ends' points
            "metal2_as_paths" => {
                let ends = text(edit, "ends", n);
                let mut written = 0;
                for s in lib.structs.iter_mut() {
                    for e in s.elems.iter_mut() {
                        let GdsElement::GdsBoundary(b) = e else { continue };
                        if Layer::new(b.layer, b.datatype) != METAL2 || b.xy.len() != 5 {
                            continue;
                        }
                        if let Some(path) = as_path(b, &ends, n) {
                            *e = GdsElement::GdsPath(path);
                            written += 1;
                        }
                    }
                }
                assert!(written > 0, "case {n}: no Metal2 rectangle to write as a path");
            }

            // A Metal1 path up from the middle of the ring's top side, with a
            // short flush leg to the right at its end, and a Metal1 island
            // with pin text beside the end
            "path_hook" => {
                let array = case.hbt();
                let ring = array.guard_ring().unwrap();
                let offset = array.offset().unwrap();
                let outer = ring.outer().shifted(offset.x, offset.y);
                let width = int(edit, "width", n);
                let leg = int(edit, "leg", n);
                let rise = int(edit, "rise", n);
                let x = (outer.x0 + outer.x1) / 2;
                let bend = outer.y1 + rise;
                let points = [(x, outer.y1 - 300), (x, bend), (x + leg, bend)];
                lib.structs[top].elems.push(GdsElement::GdsPath(GdsPath {
                    layer: METAL1.number,
                    datatype: METAL1.datatype,
                    xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
                    width: Some(width as i32),
                    path_type: Some(0),
                    ..Default::default()
                }));
                let island = rect_of(edit, "island").shifted(x, bend);
                lib.structs[top].elems.push(rect_boundary(METAL1, island));
                if let Some(pin) = edit.get("pin").and_then(Value::as_str) {
                    let c = island.centre();
                    lib.structs[top].elems.push(GdsElement::GdsTextElem(gds21::GdsTextElem {
                        string: pin.into(),
                        layer: METAL1_PIN.number,
                        texttype: METAL1_PIN.datatype,
                        xy: GdsPoint::new(c.x as i32, c.y as i32),
                        ..Default::default()
                    }));
                }
            }

            // the whole cell placed a quarter turned in a new top cell
            "turn_array" => {
                let body = format!("{cell}_body");
                lib.structs[top].name = body.clone();
                let mut turned = GdsStruct::new(&cell);
                turned.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: body, strans: strans(90.0, false), ..Default::default() }));
                lib.structs.push(turned);
            }
            _ => {}
        }
    }
}

fn build(case: &Case, array: &HbtArray) -> Built {
    let n = &case.name;
    let mut array = array.clone();
    let mut instances = array.instances().unwrap();
    for edit in &case.edits {
        match text(edit, "op", n).as_str() {
            "swap_instances" => swap_instances(&mut instances, grid_of(edit, "first"), grid_of(edit, "second")),
            "mirror_about_axis" => mirror_about_axis(&array, &mut instances),

            // every unit of a group on the group's one terminal
            "terminal_per_group" => {
                let names: Vec<String> = edit["names"].as_array().unwrap().iter().map(|v| v.as_str().unwrap().to_string()).collect();
                assert_eq!(names.len(), array.groups.len(), "case {n}: a name for each group");
                for i in instances.iter_mut() {
                    if let Some(g) = i.group {
                        i.terminal = Some(names[g].clone());
                    }
                }
                array.terminals = names;
            }
            _ => {}
        }
    }

    // an instance wired to another terminal than the one recorded
    let mut drawn = instances.clone();
    for edit in case.edits.iter().filter(|e| text(e, "op", n) == "rewire_instance") {
        let at = grid_of(edit, "grid");
        let i = drawn.iter_mut().find(|i| (i.col, i.row) == at).unwrap_or_else(|| panic!("case {n}: no instance at {at:?}"));
        i.terminal = Some(text(edit, "terminal", n));
    }
    let array = &array;
    let mut lib = Library::default();
    array.draw(&mut lib, &drawn).unwrap();
    let mut record = array.record(&instances).unwrap();
    let ring = array.guard_ring().unwrap();
    let ring_cell = ring.cell_name();
    let local = altis::primitive::guard_ring::GuardRing { inner: ring.inner.shifted(-ring.inner.x0, -ring.inner.y0), ..ring };
    let sides = local.sides();
    let offset = array.offset().unwrap();
    let outer = ring.outer().shifted(offset.x, offset.y);
    let inner = ring.inner.shifted(offset.x, offset.y);
    let mut out = Built::new();

    let ring_cell = RingCell { name: ring_cell, sides, inner: local.inner };
    for edit in &case.edits {
        let n = &case.name;
        if edit_ring(&mut lib, &ring_cell, edit, n) || edit_files(&mut out, &mut record, edit, n) {
            continue;
        }
        match text(edit, "op", n).as_str() {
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

            // one side of the ring's Metal1 moved inwards, drawn over the
            // whole height so that the ring stays closed
            "move_side" => {
                let side = local.sides()[side_index(&text(edit, "side", n))];
                let by = int(edit, "by", n);
                let o = local.outer();
                let moved = match text(edit, "side", n).as_str() {
                    "left" => Rect::new(side.x0 + by, o.y0, side.x1 + by, o.y1),
                    "right" => Rect::new(side.x0 - by, o.y0, side.x1 - by, o.y1),
                    other => panic!("case {n}: move_side takes left or right, not {other}"),
                };
                cut(&mut lib, &ring_cell.name, METAL1, side);
                let cell = lib.cells.iter_mut().find(|c| c.name == ring_cell.name).unwrap();
                cell.rect(METAL1, moved);
            }

            // Via1 between the emitter rails and the ring removed, the ground
            // pin deleted and ground texts put on the rails instead
            "float_ring" => {
                let ground = array.ground.clone();
                let ends = [outer.x0 + ring.width / 2, outer.x1 - ring.width / 2];
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                top.drawn.retain(|d| !(d.layer == VIA1 && ends.contains(&d.shape.bbox().centre().x)));
                top.pins.retain(|p| p.name != ground);
                let (_, rows) = array.grid();
                for row in 0..rows as i64 {
                    let y = offset.y + row * PITCH_Y + (EMITTER_M2.y0 + EMITTER_M2.y1) / 2;
                    top.labels.push(Label { text: ground.clone(), layer: METAL2_PIN, at: Point::new(ends[0], y) });
                }
            }

            // Activ and pSD square outside the right side, `gap` away from it
            "tap" => {
                let (size, gap) = (int(edit, "size", n), int(edit, "gap", n));
                let y = (outer.y0 + outer.y1) / 2;
                let tap = Rect::new(outer.x1 + gap, y - size / 2, outer.x1 + gap + size, y + size / 2);
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                top.rect(ACTIV, tap);
                top.rect(PSD, tap);
            }

            // Activ and pSD strap from the ring's left side towards the
            // substrate tie of the dummy in column 0 of a row, ending `gap`
            // short of it
            "strap" => {
                let (width, gap, row) = (int(edit, "width", n), int(edit, "gap", n), int(edit, "row", n));
                let y = offset.y + row * PITCH_Y;
                let tie = offset.x + TIE_OUTER.x0;
                let strap = Rect::new(inner.x0, y - width / 2, tie - gap, y + width / 2);
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                top.rect(ACTIV, strap);
                top.rect(PSD, strap);
            }

            // Via1 from the ring's left side onto the emitter bar of a grid
            // row, as an array with its emitters on the ground is tied
            "tie_emitter_row" => {
                let y = offset.y + int(edit, "row", n) * PITCH_Y;
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                top.rect(VIA1, Rect::centred(outer.x0 + ring.width / 2, y + 400, V1_A, V1_A).unwrap());
            }

            // whole array turned a quarter, its record turned alike
            "turn_array" => record = turned_record(&record),
            "path_hook" => {}

            // drawn in edit_gds
            "turn_device" | "add_device" | "long_emitter" | "window_polygon" => {}
            "swap_instances" | "mirror_about_axis" | "terminal_per_group" | "rewire_instance" => {}
            other => panic!("case {n}: no edit {other}"),
        }
    }
    out.lib = lib;
    out.record = record;
    out
}

// ------------------------------------------------------------------------------
// MOS mirrors and pairs
// ------------------------------------------------------------------------------

// two islands of each listed row exchange their roles, drawn and recorded alike
fn swap_islands(plan: &mut Plan, edit: &Table, n: &str) {
    let (first, second) = (int(edit, "first", n) as usize, int(edit, "second", n) as usize);
    for row in edit["rows"].as_array().unwrap() {
        plan.rows[row.as_integer().unwrap() as usize].islands.swap(first, second);
    }
}

fn island_key(edit: &Table, n: &str) -> (usize, usize) {
    (int(edit, "row", n) as usize, int(edit, "island", n) as usize)
}

// origin of an island's device cell in the top cell
fn island_at(lib: &Library, plan: &Plan, (row, island): (usize, usize)) -> Point {
    let top = lib.get(&plan.name).unwrap();
    top.instances.iter().find(|i| i.name == format!("M{row}_{island}")).unwrap().origin
}

// Activ rows of an island in the top cell
fn island_span(lib: &Library, plan: &Plan, key: (usize, usize)) -> (i64, i64) {
    let at = island_at(lib, plan, key);
    let extent = plan.rows[key.0].device.geometry().unwrap().extent;
    (at.y + extent.y0, at.y + extent.y1)
}

// centre x of a strip of an island, strips counted from the left
fn strip_x(lib: &Library, plan: &Plan, key: (usize, usize), strip: usize) -> i64 {
    island_at(lib, plan, key).x + plan.rows[key.0].device.strip_x(strip) + CNT_A / 2
}

fn shift_origin(record: &mut String, (col, row): (usize, usize), dx: i64, dy: i64, n: &str) {
    let key = format!("grid = [{col}, {row}]\norigin_nm = [");
    let start = record.find(&key).unwrap_or_else(|| panic!("case {n}: no finger ({col}, {row}) in the record")) + key.len();
    let end = start + record[start..].find(']').unwrap();
    let (x, y) = record[start..end].split_once(", ").unwrap();
    let moved = format!("{}, {}", x.parse::<i64>().unwrap() + dx, y.parse::<i64>().unwrap() + dy);
    record.replace_range(start..end, &moved);
}

fn top_drawn<'a>(lib: &'a mut Library, plan: &Plan) -> &'a mut Vec<Drawn> {
    &mut lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap().drawn
}

fn build_mos(case: &Case, plan: &Plan) -> Built {
    let n = &case.name;
    let mut plan = plan.clone();
    for edit in case.edits.iter().filter(|e| text(e, "op", n) == "swap_islands") {
        swap_islands(&mut plan, edit, n);
    }
    let mut lib = Library::default();
    let mut record = plan.build(&mut lib).unwrap_or_else(|e| panic!("case {n}: {e}"));
    let top = lib.get(&plan.name).unwrap();
    let placed = top.instances.iter().find(|i| i.name == "RING").unwrap();
    let ring_cell = lib.get(&placed.cell).unwrap();
    let local = ring_cell.drawn.iter().filter(|d| d.layer == ACTIV).map(|d| d.shape.bbox()).reduce(|a, b| a.union(&b)).unwrap();
    let ring_outer = local.shifted(placed.origin.x, placed.origin.y);
    let width = plan.ring_width;
    let ring = RingCell { name: ring_cell.name.clone(), sides: local.frame(width), inner: local.grown(-width) };
    let mut out = Built::new();

    for edit in &case.edits {
        if edit_ring(&mut lib, &ring, edit, n) || edit_files(&mut out, &mut record, edit, n) {
            continue;
        }
        match text(edit, "op", n).as_str() {
            // an island moved, and its fingers' recorded origins unless told otherwise
            "move_island" => {
                let key = island_key(edit, n);
                let (dx, dy) = (int(edit, "dx", n), int(edit, "dy", n));
                let top = lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap();
                let placed = top.instances.iter_mut().find(|i| i.name == format!("M{}_{}", key.0, key.1)).unwrap();
                placed.origin = Point::new(placed.origin.x + dx, placed.origin.y + dy);
                if edit.get("record").and_then(Value::as_bool).unwrap_or(true) {
                    let fingers = plan.rows[key.0].device.fingers;
                    for f in 0..fingers {
                        shift_origin(&mut record, (key.1 * fingers + f, key.0), dx, dy, n);
                    }
                }
            }

            "delete_island" => {
                let key = island_key(edit, n);
                let top = lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap();
                top.instances.retain(|i| i.name != format!("M{}_{}", key.0, key.1));
            }

            // the Via1 of a strip moved onto another of the Metal2 tracks
            // over the island, counted from the bottom
            "move_via" => {
                let key = island_key(edit, n);
                let x = strip_x(&lib, &plan, key, int(edit, "strip", n) as usize);
                let (y0, y1) = island_span(&lib, &plan, key);
                let drawn = top_drawn(&mut lib, &plan);
                let mut tracks: Vec<Rect> = drawn
                    .iter()
                    .filter(|d| d.layer == METAL2)
                    .map(|d| d.shape.bbox())
                    .filter(|r| r.x0 <= x && x <= r.x1 && y0 <= r.y0 && r.y1 <= y1)
                    .collect();
                tracks.sort_by_key(|r| r.y0);
                let on_strip = |d: &Drawn| d.layer == VIA1 && d.shape.bbox().centre().x == x && y0 <= d.shape.bbox().y0 && d.shape.bbox().y1 <= y1;
                let vias: Vec<usize> = (0..drawn.len()).filter(|&k| on_strip(&drawn[k])).collect();
                assert_eq!(vias.len(), 1, "case {n}: the strip has {} vias", vias.len());
                let to = tracks[int(edit, "track", n) as usize].centre().y;
                let via = &mut drawn[vias[0]];
                via.shape = via.shape.shifted(0, to - via.shape.bbox().centre().y);
            }

            // the Via1 from a gate head to its track removed
            "drop_gate_via" => {
                let key = island_key(edit, n);
                let x = strip_x(&lib, &plan, key, 1);
                let (y0, y1) = island_span(&lib, &plan, key);
                let below = plan.rows[key.0].head == Head::Below;
                let beyond = |r: &Rect| if below { r.y1 < y0 } else { r.y0 > y1 };
                let drawn = top_drawn(&mut lib, &plan);
                let before = drawn.len();
                drawn.retain(|d| !(d.layer == VIA1 && d.shape.bbox().centre().x == x && beyond(&d.shape.bbox())));
                assert_eq!(drawn.len() + 1, before, "case {n}: no single gate via");
            }

            // the gate head of an island wired to another of its row's gate
            // tracks, counted outwards from the Activ, by a Metal1 stub
            "gate_to_track" => {
                let key = island_key(edit, n);
                let x = strip_x(&lib, &plan, key, 1);
                let (y0, y1) = island_span(&lib, &plan, key);
                let row = &plan.rows[key.0];
                let (_, _, pad) = row.device.head(row.head).unwrap().unwrap();
                let at = island_at(&lib, &plan, key);
                let pad = pad.shifted(at.x, at.y);
                let below = row.head == Head::Below;
                let beyond = |r: &Rect| if below { r.y1 < y0 } else { r.y0 > y1 };
                let drawn = top_drawn(&mut lib, &plan);
                drawn.retain(|d| !(d.layer == VIA1 && d.shape.bbox().centre().x == x && beyond(&d.shape.bbox())));
                let mut tracks: Vec<Rect> = drawn
                    .iter()
                    .filter(|d| d.layer == METAL2)
                    .map(|d| d.shape.bbox())
                    .filter(|r| r.x0 <= x && x <= r.x1 && beyond(r))
                    .collect();
                tracks.sort_by_key(|r| if below { -r.y1 } else { r.y0 });
                let track = tracks[int(edit, "track", n) as usize];
                let half = (V1_A + 2 * V1_C1) / 2;
                let stub = Rect::new(x - half, pad.y0.min(track.y0), x + half, pad.y1.max(track.y1));
                drawn.push(Drawn { layer: METAL1, shape: Shape::Rect(stub) });
                let via = Rect::centred(x, track.centre().y, V1_A, V1_A).unwrap();
                drawn.push(Drawn { layer: VIA1, shape: Shape::Rect(via) });
            }

            // the Metal1 column from a mirror island's inner strip to the
            // cascode island above removed
            "delete_column" => {
                let island = int(edit, "island", n) as usize;
                let x = strip_x(&lib, &plan, (0, island), 1);
                let (_, low) = island_span(&lib, &plan, (0, island));
                let (high, _) = island_span(&lib, &plan, (1, island));
                let drawn = top_drawn(&mut lib, &plan);
                let before = drawn.len();
                drawn.retain(|d| !(d.layer == METAL1 && d.shape.bbox().centre().x == x && low <= d.shape.bbox().y0 && d.shape.bbox().y1 <= high));
                assert_eq!(drawn.len() + 1, before, "case {n}: no single column");
            }

            // the Metal1 from the ring's left side to the dummy comb of a row
            // removed
            "float_dummy" => {
                let row = int(edit, "row", n) as usize;
                let (y0, y1) = island_span(&lib, &plan, (row, 0));
                let middle = (y0 + y1) / 2;
                let drawn = top_drawn(&mut lib, &plan);
                let tie = (0..drawn.len())
                    .filter(|&k| drawn[k].layer == METAL1)
                    .filter(|&k| drawn[k].shape.bbox().x0 == ring_outer.x0 && drawn[k].shape.bbox().height() < width)
                    .min_by_key(|&k| (drawn[k].shape.bbox().centre().y - middle).abs())
                    .unwrap();
                drawn.remove(tie);
            }

            // the fingers of an island drawn `by` nm longer at each edge
            "long_gate" => {
                let key = island_key(edit, n);
                let by = int(edit, "by", n);
                let name = format!("M{}_{}", key.0, key.1);
                let top = lib.get(&plan.name).unwrap();
                let device = top.instances.iter().find(|i| i.name == name).unwrap().cell.clone();
                let mut long = lib.get(&device).unwrap().clone();
                long.name = format!("{device}_long");
                let activ: Vec<Rect> = long.drawn.iter().filter(|d| d.layer == ACTIV).map(|d| d.shape.bbox()).collect();
                for d in long.drawn.iter_mut().filter(|d| d.layer == GATPOLY) {
                    let r = d.shape.bbox();
                    if activ.iter().any(|a| a.overlaps(&r)) {
                        d.shape = Shape::Rect(Rect::new(r.x0 - by, r.y0, r.x1 + by, r.y1));
                    }
                }
                lib.add(long).unwrap();
                let top = lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap();
                top.instances.iter_mut().find(|i| i.name == name).unwrap().cell = format!("{device}_long");
            }

            // GatPoly across the Activ of a strip, `width` wide at its centre
            "poly_across" => {
                let key = island_key(edit, n);
                let x = strip_x(&lib, &plan, key, int(edit, "strip", n) as usize);
                let (y0, y1) = island_span(&lib, &plan, key);
                let half = int(edit, "width", n) / 2;
                let top = lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap();
                top.rect(GATPOLY, Rect::new(x - half, y0 - 200, x + half, y1 + 200));
            }

            // an island covered by the listed layers, `margin` beyond its Activ
            "cover_island" => {
                let key = island_key(edit, n);
                let (x0, x1) = (strip_x(&lib, &plan, key, 0), strip_x(&lib, &plan, key, plan.rows[key.0].device.fingers));
                let (y0, y1) = island_span(&lib, &plan, key);
                let cover = Rect::new(x0, y0, x1, y1).grown(int(edit, "margin", n));
                let top = lib.cells.iter_mut().find(|c| c.name == plan.name).unwrap();
                for name in edit["layers"].as_array().unwrap() {
                    top.rect(layer(name.as_str().unwrap()), cover);
                }
            }

            // every shape of a layer, in every cell, removed
            "drop_layer" => {
                let gone = layer(&text(edit, "layer", n));
                for cell in lib.cells.iter_mut() {
                    cell.drawn.retain(|d| d.layer != gone);
                }
            }

            "swap_islands" => {}
            other => panic!("case {n}: no edit {other}"),
        }
    }
    out.lib = lib;
    out.record = record;
    out
}

// Verdict of one case, as a line saying what happened
fn run(case: &Case, dir: &Path) -> Result<String, String> {
    let built = match &case.subject {
        Subject::Hbt(array) => build(case, array),
        Subject::Mos(plan) => build_mos(case, plan),
        Subject::Mim(array) => build_mim(case, array),
    };
    let cell = case.cell();
    let gds_path = dir.join(format!("{cell}.gds"));
    let record_path = dir.join(format!("{cell}.toml"));
    let mut lib = gds::library(&built.lib, cell).unwrap();
    edit_gds(case, &mut lib);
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
    if built.delete_record {
        std::fs::remove_file(&record_path).unwrap();
    }

    let (lines, passed) = check::report(cell, &gds_path, &record_path);
    let all = lines.join("\n");
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(pair) = words.windows(2).find(|w| w[0] == w[1] && w[0].chars().all(char::is_alphabetic)) {
            return Err(format!("'{}' is doubled in\n{line}", pair[0]));
        }
    }
    if case.expect_pass {
        return if passed { Ok("passes".into()) } else { Err(format!("expected a pass, got\n{all}")) };
    }
    let wanted = format!("altis check {cell}: {}: ", case.check);

    // a part of the failing check that holds keeps its own pass
    if !case.holds.is_empty() {
        let kept = format!("{wanted}pass: ");
        if !lines.iter().any(|l| l.starts_with(&kept) && l.contains(&case.holds)) {
            return Err(format!("expected '{}' to pass within the failing {}, got\n{all}", case.holds, case.check));
        }
    }
    let hit = lines.iter().find(|l| l.starts_with(&wanted) && !l.contains(": pass: ") && l.contains(&case.says));
    match hit {
        Some(line) if !passed => Ok(format!("fails as expected\n    {line}")),
        _ => Err(format!("expected {} to fail with '{}', got\n{all}", case.check, case.says)),
    }
}

// ------------------------------------------------------------------------------
// MIM arrays
// ------------------------------------------------------------------------------

fn mim_layer(name: &str) -> Layer {
    match name {
        "MIM" => MIM,
        "Vmim" => VMIM,
        "Metal4" => METAL4,
        "Via4" => VIA4,
        "Metal5" => METAL5,
        "TopVia1" => TOPVIA1,
        "TopMetal1" => TOPMETAL1,
        other => layer(other),
    }
}

// MIM of a grid position in the built cell's coordinates
fn mim_rect(array: &CapArray, lib: &Library, (col, row): (usize, usize)) -> Rect {
    let top = lib.get(&array.name).unwrap();
    let placed = top.instances.iter().find(|i| i.name == format!("C{col}_{row}")).unwrap();
    Rect::new(placed.origin.x, placed.origin.y, placed.origin.x + array.w, placed.origin.y + array.l)
}

fn build_mim(case: &Case, array: &CapArray) -> Built {
    let n = &case.name;
    let mut lib = Library::default();
    array.build(&mut lib).unwrap_or_else(|e| panic!("case {n}: {e}"));
    let mut record = array.placement().unwrap();
    let top = lib.get(&array.name).unwrap();
    let placed = top.instances.iter().find(|i| i.name == "RING").unwrap();
    let ring_cell = lib.get(&placed.cell).unwrap();
    let local = ring_cell.drawn.iter().filter(|d| d.layer == ACTIV).map(|d| d.shape.bbox()).reduce(|a, b| a.union(&b)).unwrap();
    let ring = RingCell { name: ring_cell.name.clone(), sides: local.frame(array.ring_width), inner: local.grown(-array.ring_width) };
    let mut out = Built::new();

    for edit in &case.edits {
        if edit_ring(&mut lib, &ring, edit, n) || edit_files(&mut out, &mut record, edit, n) {
            continue;
        }
        match text(edit, "op", n).as_str() {
            // a unit moved, and its recorded origin unless told otherwise
            "move_mim" => {
                let (col, row) = grid_of(edit, "grid");
                let (dx, dy) = (int(edit, "dx", n), int(edit, "dy", n));
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                let unit = top.instances.iter_mut().find(|i| i.name == format!("C{col}_{row}")).unwrap();
                unit.origin = Point::new(unit.origin.x + dx, unit.origin.y + dy);
                if edit.get("record").and_then(Value::as_bool).unwrap_or(true) {
                    shift_origin(&mut record, (col, row), dx, dy, n);
                }
            }

            // every shape of a layer in the array cell that meets a unit's
            // MIM grown by `margin` removed
            "drop_at" => {
                let gone = mim_layer(&text(edit, "layer", n));
                let area = mim_rect(array, &lib, grid_of(edit, "grid")).grown(int(edit, "margin", n));
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                let before = top.drawn.len();
                top.drawn.retain(|d| !(d.layer == gone && d.shape.bbox().overlaps(&area)));
                assert!(top.drawn.len() < before, "case {n}: nothing on that layer at the unit");
            }

            // the Via4 cuts of one unit moved under the unit `to` of the
            // same row, onto the first unit's wire
            "via_under" => {
                let from = mim_rect(array, &lib, grid_of(edit, "grid"));
                let to = mim_rect(array, &lib, grid_of(edit, "to"));
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                let mut moved = 0;
                for d in top.drawn.iter_mut().filter(|d| d.layer == VIA4 && from.holds(&d.shape.bbox())) {
                    d.shape = d.shape.shifted(to.x0 - from.x0, 0);
                    moved += 1;
                }
                assert!(moved > 0, "case {n}: the unit has no Via4");
            }

            // a rectangle added on a layer, given about a unit's MIM
            "add_at" => {
                let mim = mim_rect(array, &lib, grid_of(edit, "grid"));
                let r = rect_of(edit, "rect").shifted(mim.x0, mim.y0);
                lib.cells.iter_mut().find(|c| c.name == array.name).unwrap().rect(mim_layer(&text(edit, "layer", n)), r);
            }

            // the unit cell of one position swapped for a copy without its Vmim
            "unit_without_vmim" => {
                let (col, row) = grid_of(edit, "grid");
                let top = lib.get(&array.name).unwrap();
                let device = top.instances.iter().find(|i| i.name == format!("C{col}_{row}")).unwrap().cell.clone();
                let mut bare = lib.get(&device).unwrap().clone();
                bare.name = format!("{device}_bare");
                bare.drawn.retain(|d| d.layer != VMIM);
                lib.add(bare).unwrap();
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                top.instances.iter_mut().find(|i| i.name == format!("C{col}_{row}")).unwrap().cell = format!("{device}_bare");
            }

            // two pins of the cell exchange their names
            "swap_pins" => {
                let (a, b) = (text(edit, "first", n), text(edit, "second", n));
                let top = lib.cells.iter_mut().find(|c| c.name == array.name).unwrap();
                for pin in top.pins.iter_mut() {
                    if pin.name == a {
                        pin.name = b.clone();
                    } else if pin.name == b {
                        pin.name = a.clone();
                    }
                }
            }

            // every shape of a layer, in every cell, removed
            "drop_layer" => {
                let gone = mim_layer(&text(edit, "layer", n));
                for cell in lib.cells.iter_mut() {
                    cell.drawn.retain(|d| d.layer != gone);
                }
            }
            other => panic!("case {n}: no edit {other}"),
        }
    }
    out.lib = lib;
    out.record = record;
    out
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
