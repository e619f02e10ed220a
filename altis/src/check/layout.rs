// ==============================================================================
// layout.rs: flat shapes and texts read from a GDS file
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::gds;
use crate::geom::Rect;
use crate::tech::Layer;

pub use crate::gds::Text;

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

// Flat view of `cell` on the given layers; shapes on other layers are not read
pub fn read(path: &Path, cell: &str, layers: &[Layer]) -> Result<Flat, String> {
    let drawing = gds::read(path, cell, Some(layers))?;
    let mut flat = Flat { texts: drawing.texts, ..Default::default() };
    for (layer, polygons) in drawing.polygons {
        for polygon in polygons {
            let points: Vec<(i64, i64)> = polygon.iter().map(|p| (p.x, p.y)).collect();
            let rects = rectangles(&points)
                .map_err(|e| format!("cell {cell}, layer {}/{}: {e}", layer.number, layer.datatype))?;
            flat.shapes.entry(layer).or_default().extend(rects);
        }
    }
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

}
