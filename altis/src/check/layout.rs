// ==============================================================================
// layout.rs: flat shapes and texts read from a GDS file
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::geom::{Point, Rect};
use crate::tech::Layer;

const MAX_DEPTH: usize = 32;

#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub layer: Layer,
    pub string: String,
    pub at: Point,
}

// Every boundary of the cell and its children, cut into rectangles
#[derive(Clone, Debug, Default)]
pub struct Flat {
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub texts: Vec<Text>,
}

impl Flat {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }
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

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.reflect { -y } else { y };
        let (x, y) = match self.turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    fn then(&self, outer: &Transform) -> Transform {
        // inner applied first, then outer
        let (dx, dy) = outer.apply(self.dx, self.dy);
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

// Rectangles of a Manhattan polygon, cut into vertical slabs
pub fn rectangles(points: &[(i64, i64)]) -> Result<Vec<Rect>, String> {
    let mut pts: Vec<(i64, i64)> = points.to_vec();
    if pts.len() > 1 && pts.first() == pts.last() {
        pts.pop();
    }
    if pts.len() < 4 {
        return Err(format!("a boundary of {} points is not a polygon", pts.len()));
    }
    let edges: Vec<((i64, i64), (i64, i64))> = (0..pts.len()).map(|i| (pts[i], pts[(i + 1) % pts.len()])).collect();
    if edges.iter().any(|(a, b)| a.0 != b.0 && a.1 != b.1) {
        return Err(format!("a boundary near ({}, {}) is not Manhattan", pts[0].0, pts[0].1));
    }
    let mut xs: Vec<i64> = pts.iter().map(|p| p.0).collect();
    xs.sort();
    xs.dedup();
    let mut out = Vec::new();
    for slab in xs.windows(2) {
        let (x0, x1) = (slab[0], slab[1]);
        let mut ys: Vec<i64> = edges
            .iter()
            .filter(|(a, b)| a.1 == b.1 && a.0.min(b.0) <= x0 && a.0.max(b.0) >= x1)
            .map(|(a, _)| a.1)
            .collect();
        ys.sort();
        if ys.len() % 2 != 0 {
            return Err(format!("a boundary near ({x0}, {}) crosses itself", ys.first().copied().unwrap_or(0)));
        }
        for pair in ys.chunks(2) {
            if pair[1] > pair[0] {
                out.push(Rect::new(x0, pair[0], x1, pair[1]));
            }
        }
    }
    Ok(out)
}

fn walk(
    structs: &BTreeMap<&str, &GdsStruct>,
    layers: &[Layer],
    name: &str,
    t: Transform,
    depth: usize,
    flat: &mut Flat,
) -> Result<(), String> {
    if depth > MAX_DEPTH {
        return Err(format!("the hierarchy below {name} is deeper than {MAX_DEPTH} levels or refers to itself"));
    }
    let s = structs.get(name).ok_or_else(|| format!("cell {name} is referenced but not defined"))?;
    for element in &s.elems {
        match element {
            GdsElement::GdsBoundary(b) if layers.contains(&Layer::new(b.layer, b.datatype)) => {
                let pts: Vec<(i64, i64)> = b.xy.iter().map(|p| t.apply(p.x as i64, p.y as i64)).collect();
                let layer = Layer::new(b.layer, b.datatype);
                let rects = rectangles(&pts).map_err(|e| format!("cell {name}, layer {}/{}: {e}", b.layer, b.datatype))?;
                flat.shapes.entry(layer).or_default().extend(rects);
            }
            GdsElement::GdsBox(b) if layers.contains(&Layer::new(b.layer, b.boxtype)) => {
                let pts: Vec<(i64, i64)> = b.xy.iter().map(|p| t.apply(p.x as i64, p.y as i64)).collect();
                let rects = rectangles(&pts).map_err(|e| format!("cell {name}, box on {}: {e}", b.layer))?;
                flat.shapes.entry(Layer::new(b.layer, b.boxtype)).or_default().extend(rects);
            }
            GdsElement::GdsTextElem(x) => {
                let (px, py) = t.apply(x.xy.x as i64, x.xy.y as i64);
                flat.texts.push(Text {
                    layer: Layer::new(x.layer, x.texttype),
                    string: x.string.clone(),
                    at: Point::new(px, py),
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
            GdsElement::GdsPath(p) if layers.contains(&Layer::new(p.layer, p.datatype)) => {
                return Err(format!("cell {name}: a path on layer {}/{} is not read", p.layer, p.datatype));
            }
            GdsElement::GdsBoundary(_) | GdsElement::GdsBox(_) | GdsElement::GdsPath(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

// Flat view of `cell` on the given layers, from a GDS file with a 1 nm
// database unit. Shapes on other layers are not read.
pub fn read(path: &Path, cell: &str, layers: &[Layer]) -> Result<Flat, String> {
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
    let mut flat = Flat::default();
    walk(&structs, layers, cell, Transform::IDENTITY, 0, &mut flat)?;
    Ok(flat)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(|r| r.width() * r.height()).sum()
    }

    #[test]
    fn l_shape_cut_into_slabs() {
        let l = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 400), (0, 400), (0, 0)];
        let rects = rectangles(&l).unwrap();
        assert_eq!(area(&rects), 300 * 100 + 100 * 300);
        assert_eq!(rects.len(), 2);
    }

    #[test]
    fn ring_polygon_keeps_its_hole() {
        // outer and inner loops joined by a cut line, as KLayout writes them
        let ring = [(0, 0), (1000, 0), (1000, 1000), (0, 1000), (0, 100), (100, 100), (100, 900), (900, 900), (900, 100), (0, 100)];
        let rects = rectangles(&ring).unwrap();
        assert_eq!(area(&rects), 1000 * 1000 - 800 * 800);
    }

    #[test]
    fn bad_polygons_fail() {
        assert!(rectangles(&[(0, 0), (100, 50), (0, 100), (0, 0)]).is_err());
        assert!(rectangles(&[(0, 0), (100, 0), (0, 0)]).is_err());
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
        let flat = read(&path, "top", &[Layer::new(1, 0)]).unwrap();
        let mut got = flat.on(Layer::new(1, 0)).to_vec();
        got.sort_by_key(|r| (r.x0, r.y0));
        let want = [
            Rect::new(0, 5000, 100, 5050),
            Rect::new(500, 5000, 600, 5050),
            Rect::new(950, 0, 1000, 100),
            Rect::new(3000, -50, 3100, 0),
        ];
        assert_eq!(got, want);

        // a path on a layer that is read is refused; elsewhere it is passed by
        assert!(read(&path, "top", &[Layer::new(2, 0)]).unwrap_err().contains("path"));
        std::fs::remove_dir_all(path.parent().unwrap()).ok();
    }

    #[test]
    fn scaled_or_skew_references_are_refused() {
        for (s, cause) in [(strans(false, 0.0, Some(2.0)), "magnified"), (strans(false, 45.0, None), "turned")] {
            let path = written(cause, vec![sref(0, 0, s)]);
            let err = read(&path, "top", &[Layer::new(1, 0)]).unwrap_err();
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
        let (x, y) = turn.apply(10, 20);
        assert_eq!(both.apply(10, 20), mirror.apply(x, y));
        let (x, y) = mirror.apply(7, -3);
        assert_eq!(mirror.then(&turn).apply(7, -3), turn.apply(x, y));
    }
}
