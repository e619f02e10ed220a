// ==============================================================================
// gds.rs: GDS writer and reader
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::cell::{Cell, Library};
use crate::geom::{Point, Rect};
use crate::tech::{sg13g2, Layer};

// Fixed stamp, so that a rebuilt GDS is equal byte for byte
const STAMP: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let cx = i32::try_from(x).map_err(|_| format!("x = {x} nm is out of GDS range"))?;
    let cy = i32::try_from(y).map_err(|_| format!("y = {y} nm is out of GDS range"))?;
    Ok(GdsPoint::new(cx, cy))
}

fn write_struct(cell: &Cell) -> Result<GdsStruct, String> {
    let stamp = GdsDateTime::from(&STAMP);
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = GdsDateTimes { modified: stamp.clone(), accessed: stamp };

    for d in &cell.drawn {
        if !d.shape.on_grid() {
            return Err(format!("cell {}: shape off the 5 nm grid on layer {:?}", cell.name, d.layer));
        }
        let pts = d.shape.points();
        let mut xy = pts.iter().map(|p| point(p.x, p.y)).collect::<Result<Vec<_>, _>>()?;
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: d.layer.number,
            datatype: d.layer.datatype,
            xy,
            ..Default::default()
        }));
    }

    for pin in &cell.pins {
        let pin_layer = sg13g2::pin_layer(pin.layer)
            .ok_or_else(|| format!("cell {}: pin {} is not on a routing metal", cell.name, pin.name))?;
        let r = pin.rect;
        let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
            .iter()
            .map(|&(x, y)| point(x, y))
            .collect::<Result<Vec<_>, _>>()?;
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: pin_layer.number,
            datatype: pin_layer.datatype,
            xy,
            ..Default::default()
        }));
        let c = r.centre();
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: pin_layer.number,
            texttype: pin_layer.datatype,
            xy: point(c.x, c.y)?,
            ..Default::default()
        }));
    }

    for label in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: point(label.at.x, label.at.y)?,
            ..Default::default()
        }));
    }

    for inst in &cell.instances {
        let (reflected, angle) = inst.orientation.gds();
        let strans = (reflected || angle != 0.0)
            .then(|| GdsStrans { reflected, angle: (angle != 0.0).then_some(angle), ..Default::default() });
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: point(inst.origin.x, inst.origin.y)?,
            strans,
            ..Default::default()
        }));
    }
    Ok(s)
}

pub fn library(lib: &Library, top: &str) -> Result<GdsLibrary, String> {
    let stamp = GdsDateTime::from(&STAMP);
    let mut gds = GdsLibrary::new(top);
    gds.dates = GdsDateTimes { modified: stamp.clone(), accessed: stamp };
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for cell in lib.closure(top)? {
        gds.structs.push(write_struct(cell)?);
    }
    Ok(gds)
}

pub fn write(lib: &Library, top: &str, path: &Path) -> Result<(), String> {
    let gds = library(lib, top)?;
    gds.save(path).map_err(|e| format!("writing {}: {e}", path.display()))
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

const MAX_DEPTH: usize = 32;

#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub layer: Layer,
    pub string: String,
    pub at: Point,
}

// polygons per layer, without the closing point
#[derive(Clone, Debug, Default)]
pub struct Drawing {
    pub polygons: BTreeMap<Layer, Vec<Vec<Point>>>,
    pub texts: Vec<Text>,
}

fn closed_off(mut points: Vec<Point>) -> Vec<Point> {
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    points
}

// reflection about x first, then quarter turns, then the shift
#[derive(Clone, Copy, Debug)]
struct Transform {
    reflect: bool,
    turns: u8,
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform { reflect: false, turns: 0, dx: 0, dy: 0 };

    fn apply(&self, x: i64, y: i64) -> Point {
        let y = if self.reflect { -y } else { y };
        let (x, y) = match self.turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        Point::new(x + self.dx, y + self.dy)
    }

    fn then(&self, outer: &Transform) -> Transform {
        // inner applied first, then outer
        let Point { x: dx, y: dy } = outer.apply(self.dx, self.dy);
        let turns_inner = if outer.reflect { (4 - self.turns) % 4 } else { self.turns };
        Transform { reflect: self.reflect ^ outer.reflect, turns: (turns_inner + outer.turns) % 4, dx, dy }
    }

    fn from_strans(strans: &Option<GdsStrans>, at: &GdsPoint) -> Result<Transform, String> {
        let mut t = Transform { dx: at.x as i64, dy: at.y as i64, ..Transform::IDENTITY };
        if let Some(s) = strans {
            if s.abs_mag || s.abs_angle {
                return Err("a reference with absolute magnification or angle is not read".into());
            }
            if let Some(mag) = s.mag {
                if (mag - 1.0).abs() > 1e-12 {
                    return Err(format!("a reference magnified by {mag} is not read"));
                }
            }
            let angle = s.angle.unwrap_or(0.0);
            let quarter = angle / 90.0;
            if (quarter - quarter.round()).abs() > 1e-9 {
                return Err(format!("a reference turned by {angle} degrees is not read"));
            }
            t.turns = (quarter.round() as i64).rem_euclid(4) as u8;
            t.reflect = s.reflected;
        }
        Ok(t)
    }
}

// Outline of a Manhattan path, one rectangle a segment. Flush ends (type 0)
// stop at the end points and square ends (type 2) run half the width past
// them. Each segment runs half the width past a bend, which squares the
// corner as the GDS outline of a right-angle bend is drawn.
fn path_outline(path: &GdsPath) -> Result<Vec<Rect>, String> {
    let square = match path.path_type.unwrap_or(0) {
        0 => false,
        2 => true,
        1 => return Err("round ends".into()),
        4 => return Err("custom end extensions".into()),
        other => return Err(format!("path type {other}")),
    };
    let width = path.width.unwrap_or(0) as i64;
    if width <= 0 {
        return Err(format!("a width of {width} nm"));
    }
    if width % 2 != 0 {
        return Err(format!("an odd width of {width} nm, which puts its edges off the 1 nm grid"));
    }
    let half = width / 2;

    // repeated points dropped, and a point midway along a straight run
    let mut points: Vec<(i64, i64)> = Vec::new();
    for p in &path.xy {
        let at = (p.x as i64, p.y as i64);
        if points.last() == Some(&at) {
            continue;
        }
        if let [.., a, b] = points[..] {
            let straight = (b.0 - a.0) * (at.1 - b.1) == (b.1 - a.1) * (at.0 - b.0);
            let onward = (b.0 - a.0) * (at.0 - b.0) + (b.1 - a.1) * (at.1 - b.1) > 0;
            if straight && onward {
                points.pop();
            }
        }
        points.push(at);
    }
    if points.len() < 2 {
        return Err("a single point".into());
    }
    let segments: Vec<((i64, i64), (i64, i64))> = points.windows(2).map(|w| (w[0], w[1])).collect();
    for (k, &(a, b)) in segments.iter().enumerate() {
        if a.0 != b.0 && a.1 != b.1 {
            return Err(format!("a segment from ({}, {}) to ({}, {}) that is not Manhattan", a.0, a.1, b.0, b.1));
        }
        if let Some(&(_, c)) = segments.get(k + 1) {
            let forward = (b.0 - a.0).signum() * (c.0 - b.0).signum() + (b.1 - a.1).signum() * (c.1 - b.1).signum();
            if forward < 0 {
                return Err(format!("a segment that turns back at ({}, {})", b.0, b.1));
            }
        }
    }

    // KLayout cuts the corners of a leg shorter than the width in ways that
    // depend on its neighbours, so such a leg of a bent path is refused
    let last = segments.len() - 1;
    if last > 0 {
        if let Some(&(a, b)) = segments.iter().find(|&&(a, b)| (b.0 - a.0).abs() + (b.1 - a.1).abs() < width) {
            let length = (b.0 - a.0).abs() + (b.1 - a.1).abs();
            return Err(format!("a leg of {length} nm from ({}, {}), shorter than the {width} nm width, in a bent path", a.0, a.1));
        }
    }
    let mut out = Vec::new();
    for (k, &(a, b)) in segments.iter().enumerate() {
        let start = if k > 0 || square { half } else { 0 };
        let stop = if k < last || square { half } else { 0 };
        let (dx, dy) = ((b.0 - a.0).signum(), (b.1 - a.1).signum());
        let (x0, y0) = (a.0 - dx * start, a.1 - dy * start);
        let (x1, y1) = (b.0 + dx * stop, b.1 + dy * stop);
        let r = if dy == 0 {
            Rect::new(x0.min(x1), a.1 - half, x0.max(x1), a.1 + half)
        } else {
            Rect::new(a.0 - half, y0.min(y1), a.0 + half, y0.max(y1))
        };
        out.push(r);
    }
    Ok(out)
}

fn walk(
    structs: &BTreeMap<&str, &GdsStruct>,
    layers: Option<&[Layer]>,
    name: &str,
    t: Transform,
    depth: usize,
    flat: &mut Drawing,
) -> Result<(), String> {
    if depth > MAX_DEPTH {
        return Err(format!("the hierarchy below {name} is deeper than {MAX_DEPTH} levels or refers to itself"));
    }
    let wanted = |layer: Layer| layers.is_none_or(|list| list.contains(&layer));
    let s = structs.get(name).ok_or_else(|| format!("cell {name} is referenced but not defined"))?;
    for element in &s.elems {
        match element {
            GdsElement::GdsBoundary(b) if wanted(Layer::new(b.layer, b.datatype)) => {
                let pts = b.xy.iter().map(|p| t.apply(p.x as i64, p.y as i64)).collect();
                flat.polygons.entry(Layer::new(b.layer, b.datatype)).or_default().push(closed_off(pts));
            }
            GdsElement::GdsBox(b) if wanted(Layer::new(b.layer, b.boxtype)) => {
                let pts = b.xy.iter().map(|p| t.apply(p.x as i64, p.y as i64)).collect();
                flat.polygons.entry(Layer::new(b.layer, b.boxtype)).or_default().push(closed_off(pts));
            }
            GdsElement::GdsTextElem(x) => {
                let at = t.apply(x.xy.x as i64, x.xy.y as i64);
                flat.texts.push(Text {
                    layer: Layer::new(x.layer, x.texttype),
                    string: x.string.clone(),
                    at,
                });
            }
            GdsElement::GdsStructRef(r) => {
                let inner = Transform::from_strans(&r.strans, &r.xy).map_err(|e| format!("cell {name}: {e}"))?;
                walk(structs, layers, &r.name, inner.then(&t), depth + 1, flat)?;
            }
            GdsElement::GdsArrayRef(a) => {
                if a.cols <= 0 || a.rows <= 0 {
                    return Err(format!("cell {name}: array of {} by {} references", a.cols, a.rows));
                }
                let [origin, col_end, row_end] = &a.xy;
                let step = |end: &GdsPoint, n: i16| {
                    ((end.x as i64 - origin.x as i64) / n as i64, (end.y as i64 - origin.y as i64) / n as i64)
                };
                let (cx, cy) = step(col_end, a.cols);
                let (rx, ry) = step(row_end, a.rows);
                for row in 0..a.rows as i64 {
                    for col in 0..a.cols as i64 {
                        let at = GdsPoint::new(
                            (origin.x as i64 + col * cx + row * rx) as i32,
                            (origin.y as i64 + col * cy + row * ry) as i32,
                        );
                        let inner = Transform::from_strans(&a.strans, &at).map_err(|e| format!("cell {name}: {e}"))?;
                        walk(structs, layers, &a.name, inner.then(&t), depth + 1, flat)?;
                    }
                }
            }
            GdsElement::GdsPath(p) if wanted(Layer::new(p.layer, p.datatype)) => {
                let outline = path_outline(p)
                    .map_err(|cause| format!("cell {name}: a path on layer {}/{} is not read: {cause}", p.layer, p.datatype))?;
                for r in outline {
                    let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)];
                    let pts = corners.iter().map(|&(x, y)| t.apply(x, y)).collect();
                    flat.polygons.entry(Layer::new(p.layer, p.datatype)).or_default().push(pts);
                }
            }
            GdsElement::GdsBoundary(_) | GdsElement::GdsBox(_) | GdsElement::GdsPath(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

// Polygons and texts of `cell` with its references expanded, from a GDS file
// with a 1 nm database unit. Given a list of layers, other layers are not read.
pub fn read(path: &Path, cell: &str, layers: Option<&[Layer]>) -> Result<Drawing, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read GDS {}: {e}", path.display()))?;
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(&bytes))
        .map_err(|_| format!("GDS {} is garbled: the reader stopped", path.display()))?;
    let lib = parsed.map_err(|e| format!("GDS {} is garbled: {e}", path.display()))?;
    if (lib.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(format!("GDS {} has a database unit of {} m, not 1 nm", path.display(), lib.units.db_unit()));
    }
    let structs: BTreeMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    if !structs.contains_key(cell) {
        return Err(format!("GDS {} holds no cell {cell}", path.display()));
    }
    let mut drawing = Drawing::default();
    walk(&structs, layers, cell, Transform::IDENTITY, 0, &mut drawing)?;
    Ok(drawing)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;

    fn bbox(points: &[Point]) -> Rect {
        let xs = points.iter().map(|p| p.x);
        let ys = points.iter().map(|p| p.y);
        Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
    }

    fn boundary(layer: i16, r: Rect) -> GdsElement {
        let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
            .iter()
            .map(|&(x, y)| GdsPoint::new(x as i32, y as i32))
            .collect();
        GdsElement::GdsBoundary(gds21::GdsBoundary { layer, datatype: 0, xy, ..Default::default() })
    }

    fn strans(reflected: bool, angle: f64, mag: Option<f64>) -> Option<GdsStrans> {
        Some(GdsStrans { reflected, abs_mag: false, abs_angle: false, mag, angle: Some(angle) })
    }

    // child rectangle placed turned, mirrored and arrayed
    fn written(tag: &str, top_elems: Vec<GdsElement>) -> std::path::PathBuf {
        let mut lib = GdsLibrary::new("t");
        let mut child = GdsStruct::new("child");
        child.elems.push(boundary(1, Rect::new(0, 0, 100, 50)));
        child.elems.push(GdsElement::GdsPath(gds21::GdsPath { layer: 2, datatype: 0, ..Default::default() }));
        let mut top = GdsStruct::new("top");
        top.elems = top_elems;
        lib.structs.push(child);
        lib.structs.push(top);
        let dir = std::env::temp_dir().join(format!("altis_layout_{}_{tag}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("t.gds");
        lib.save(&path).unwrap();
        path
    }

    fn sref(x: i32, y: i32, s: Option<GdsStrans>) -> GdsElement {
        GdsElement::GdsStructRef(gds21::GdsStructRef { name: "child".into(), xy: GdsPoint::new(x, y), strans: s, ..Default::default() })
    }

    #[test]
    fn references_turned_mirrored_and_arrayed() {
        let aref = GdsElement::GdsArrayRef(gds21::GdsArrayRef {
            name: "child".into(),
            xy: [GdsPoint::new(0, 5000), GdsPoint::new(1000, 5000), GdsPoint::new(0, 5000)],
            cols: 2,
            rows: 1,
            strans: None,
            ..Default::default()
        });
        let path = written("placed", vec![sref(1000, 0, strans(false, 90.0, None)), sref(3000, 0, strans(true, 0.0, None)), aref]);
        let flat = read(&path, "top", Some(&[Layer::new(1, 0)])).unwrap();
        let mut got: Vec<Rect> = flat.polygons[&Layer::new(1, 0)].iter().map(|p| bbox(p)).collect();
        got.sort_by_key(|r| (r.x0, r.y0));
        let want = [
            Rect::new(0, 5000, 100, 5050),
            Rect::new(500, 5000, 600, 5050),
            Rect::new(950, 0, 1000, 100),
            Rect::new(3000, -50, 3100, 0),
        ];
        assert_eq!(got, want);

        // a path on a layer that is read is refused; elsewhere it is passed by
        assert!(read(&path, "top", Some(&[Layer::new(2, 0)])).unwrap_err().contains("path"));
        std::fs::remove_dir_all(path.parent().unwrap()).ok();
    }

    fn path(points: &[(i32, i32)], width: i32, path_type: i16) -> GdsElement {
        GdsElement::GdsPath(gds21::GdsPath {
            layer: 10,
            datatype: 0,
            xy: points.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(),
            width: Some(width),
            path_type: Some(path_type),
            ..Default::default()
        })
    }

    fn area(polygons: &[Vec<Point>]) -> i64 {
        let rects: Vec<Rect> = polygons.iter().map(|p| bbox(p)).collect();
        let region = crate::check::region::Region::from_rects(&rects);
        region.total_area()
    }

    // An L of flush ends, a bar of square ends and the L placed turned
    #[test]
    fn manhattan_paths_read_as_their_outline() {
        let l = path(&[(0, 0), (1000, 0), (1000, 500)], 200, 0);
        let bar = path(&[(0, 2000), (500, 2000), (500, 2000), (1000, 2000)], 200, 2);
        let stub = path(&[(0, 4000), (50, 4000)], 200, 0);
        let path_file = written("paths", vec![l.clone(), bar, stub]);
        let flat = read(&path_file, "top", Some(&[Layer::new(10, 0)])).unwrap();
        let polygons = &flat.polygons[&Layer::new(10, 0)];
        assert_eq!(area(&polygons[..2]), 1100 * 200 + 400 * 200);
        assert_eq!(bbox(&polygons[0]).union(&bbox(&polygons[1])), Rect::new(0, -100, 1100, 500));
        assert_eq!(polygons.len(), 4, "the straight bar with a middle and a repeated point is one rectangle");
        assert_eq!(bbox(&polygons[2]), Rect::new(-100, 1900, 1100, 2100));
        assert_eq!(bbox(&polygons[3]), Rect::new(0, 3900, 50, 4100));
        std::fs::remove_dir_all(path_file.parent().unwrap()).ok();

        let mut lib = GdsLibrary::new("t");
        let mut child = GdsStruct::new("child");
        child.elems.push(l);
        let mut top = GdsStruct::new("top");
        top.elems.push(GdsElement::GdsStructRef(gds21::GdsStructRef {
            name: "child".into(),
            xy: GdsPoint::new(5000, 0),
            strans: strans(false, 90.0, None),
            ..Default::default()
        }));
        lib.structs.push(child);
        lib.structs.push(top);
        let dir = std::env::temp_dir().join(format!("altis_layout_{}_turned_path", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        lib.save(dir.join("t.gds")).unwrap();
        let flat = read(&dir.join("t.gds"), "top", Some(&[Layer::new(10, 0)])).unwrap();
        let polygons = &flat.polygons[&Layer::new(10, 0)];
        assert_eq!(bbox(&polygons[0]).union(&bbox(&polygons[1])), Rect::new(4500, 0, 5100, 1100));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn other_paths_are_refused_with_their_cause() {
        let cases = [
            (path(&[(0, 0), (1000, 0)], 200, 1), "round ends"),
            (path(&[(0, 0), (1000, 0)], 200, 4), "custom end extensions"),
            (path(&[(0, 0), (1000, 0)], 200, 3), "path type 3"),
            (path(&[(0, 0), (1000, 500)], 200, 0), "not Manhattan"),
            (path(&[(0, 0), (1000, 0)], 205, 0), "odd width of 205 nm"),
            (path(&[(0, 0), (1000, 0)], 0, 0), "a width of 0 nm"),
            (path(&[(0, 0), (1000, 0)], -200, 0), "a width of -200 nm"),
            (path(&[(0, 0), (0, 0)], 200, 0), "a single point"),
            (path(&[(0, 0), (1000, 0), (500, 0)], 200, 0), "turns back at (1000, 0)"),
            (path(&[(0, 0), (1000, 0), (1000, 50)], 200, 0), "a leg of 50 nm from (1000, 0), shorter than the 200 nm width"),
            (path(&[(0, 0), (0, 150), (1000, 150)], 200, 2), "a leg of 150 nm from (0, 0)"),
        ];
        for (k, (element, cause)) in cases.into_iter().enumerate() {
            let file = written(&format!("refused_{k}"), vec![element]);
            let err = read(&file, "top", Some(&[Layer::new(10, 0)])).unwrap_err();
            assert!(err.contains("cell top: a path on layer 10/0 is not read: ") && err.contains(cause), "{err}");
            std::fs::remove_dir_all(file.parent().unwrap()).ok();
        }
    }

    #[test]
    fn scaled_or_skew_references_are_refused() {
        for (s, cause) in [(strans(false, 0.0, Some(2.0)), "magnified"), (strans(false, 45.0, None), "turned")] {
            let path = written(cause, vec![sref(0, 0, s)]);
            let err = read(&path, "top", Some(&[Layer::new(1, 0)])).unwrap_err();
            assert!(err.contains(cause), "{err}");
            std::fs::remove_dir_all(path.parent().unwrap()).ok();
        }
    }

    #[test]
    fn transforms_compose() {
        let turn = Transform { reflect: false, turns: 1, dx: 100, dy: 0 };
        let mirror = Transform { reflect: true, turns: 0, dx: 0, dy: 50 };
        // turn first, then mirror
        let both = turn.then(&mirror);
        let p = turn.apply(10, 20);
        assert_eq!(both.apply(10, 20), mirror.apply(p.x, p.y));
        let p = mirror.apply(7, -3);
        assert_eq!(mirror.then(&turn).apply(7, -3), turn.apply(p.x, p.y));
    }
}
