// ==============================================================================
// xor.rs: layer-by-layer XOR of drawn cells against GDS cells
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::geom::Point;
use crate::tech::Layer;

pub type Polygons = BTreeMap<Layer, Vec<Vec<Point>>>;
pub type Texts = Vec<(Layer, Point, String)>;

pub fn from_shapes(shapes: &[crate::geom::Drawn]) -> Polygons {
    let mut out = Polygons::new();
    for d in shapes {
        out.entry(d.layer).or_default().push(d.shape.points());
    }
    out
}

// shapes with references expanded
pub fn from_gds(path: &Path, cell: &str) -> Result<Polygons, String> {
    Ok(read_gds(path, cell)?.0)
}

pub fn read_gds(path: &Path, cell: &str) -> Result<(Polygons, Texts), String> {
    let drawing = crate::gds::read(path, cell, None)?;
    let texts = drawing.texts.into_iter().map(|t| (t.layer, t.at, t.string)).collect();
    Ok((drawing.polygons, texts))
}

// interiors on one scan line
fn intervals(polygons: &[Vec<Point>], y: f64) -> Vec<(f64, f64)> {
    let mut spans: Vec<(f64, f64)> = Vec::new();
    for poly in polygons {
        let mut xs: Vec<f64> = Vec::new();
        for i in 0..poly.len() {
            let (p, q) = (poly[i], poly[(i + 1) % poly.len()]);
            let (py, qy) = (p.y as f64, q.y as f64);
            if (py < y) != (qy < y) {
                xs.push(p.x as f64 + (y - py) * (q.x - p.x) as f64 / (qy - py));
            }
        }
        xs.sort_by(|a, b| a.partial_cmp(b).unwrap());
        for pair in xs.chunks(2) {
            if pair.len() == 2 {
                spans.push((pair[0], pair[1]));
            }
        }
    }
    spans.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let mut merged: Vec<(f64, f64)> = Vec::new();
    for s in spans {
        match merged.last_mut() {
            Some(last) if s.0 <= last.1 => last.1 = last.1.max(s.1),
            _ => merged.push(s),
        }
    }
    merged
}

fn covered(spans: &[(f64, f64)], x: f64) -> bool {
    spans.iter().any(|s| s.0 <= x && x < s.1)
}

// symmetric difference length
fn difference(a: &[(f64, f64)], b: &[(f64, f64)]) -> f64 {
    let mut cuts: Vec<f64> = a.iter().chain(b.iter()).flat_map(|s| [s.0, s.1]).collect();
    cuts.sort_by(|p, q| p.partial_cmp(q).unwrap());
    cuts.windows(2)
        .filter(|w| w[1] > w[0])
        .filter(|w| {
            let mid = 0.5 * (w[0] + w[1]);
            covered(a, mid) != covered(b, mid)
        })
        .map(|w| w[1] - w[0])
        .sum()
}

// XOR area in nm2 of one layer. Vertices lie on the 5 nm grid, so lines at
// the middle of every grid row meet any difference of non-zero area.
pub fn xor_area(a: &[Vec<Point>], b: &[Vec<Point>]) -> f64 {
    let ys = a.iter().chain(b.iter()).flat_map(|p| p.iter().map(|q| q.y));
    let (lo, hi) = match (ys.clone().min(), ys.max()) {
        (Some(lo), Some(hi)) => (lo, hi),
        _ => return 0.0,
    };
    let step = crate::geom::GRID;
    let mut area = 0.0;
    let mut y = lo;
    while y < hi {
        let mid = y as f64 + 0.5 * step as f64;
        area += difference(&intervals(a, mid), &intervals(b, mid)) * step as f64;
        y += step;
    }
    area
}

// A layer missing on one side counts whole.
pub fn compare(ours: &Polygons, reference: &Polygons, layers: &[Layer]) -> Vec<(Layer, f64)> {
    let empty: Vec<Vec<Point>> = Vec::new();
    layers
        .iter()
        .map(|l| (*l, xor_area(ours.get(l).unwrap_or(&empty), reference.get(l).unwrap_or(&empty))))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Rect, Shape};

    fn square(x: i64, y: i64, side: i64) -> Vec<Point> {
        Shape::Rect(Rect::new(x, y, x + side, y + side)).points()
    }

    #[test]
    fn equal_regions_drawn_differently() {
        let whole = vec![square(0, 0, 100)];
        let halves = vec![
            Shape::Rect(Rect::new(0, 0, 50, 100)).points(),
            Shape::Rect(Rect::new(40, 0, 100, 100)).points(),
        ];
        assert_eq!(xor_area(&whole, &halves), 0.0);
    }

    #[test]
    fn one_grid_step_shows() {
        let a = vec![square(0, 0, 100)];
        let b = vec![square(5, 0, 100)];
        assert_eq!(xor_area(&a, &b), 1000.0);
        assert_eq!(xor_area(&b, &a), 1000.0);
    }

    #[test]
    fn diagonal_edge_half_cell() {
        let a = vec![vec![Point::new(0, 0), Point::new(10, 0), Point::new(10, 10), Point::new(0, 10)]];
        let b = vec![vec![Point::new(0, 0), Point::new(10, 0), Point::new(10, 10), Point::new(5, 10), Point::new(0, 5)]];
        assert!((xor_area(&a, &b) - 12.5).abs() < 1e-9);
    }

    #[test]
    fn missing_gds_fails() {
        assert!(from_gds(Path::new("tests/cases/no_such.gds"), "npn13G2").is_err());
    }
}
