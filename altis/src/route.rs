// ==============================================================================
// route.rs: wires, via stacks and contact arrays of assembled cells
// ==============================================================================

use crate::cell::Cell;
use crate::geom::{Point, Rect, GRID};
use crate::tech::sg13g2::*;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum End {
    Flush,
    Square,
}

// Cut rules of one via layer: width, space, space in one direction of a
// large array and the size above which that applies, and the enclosure by
// the metal below and above
#[derive(Clone, Copy, Debug)]
struct Cut {
    layer: Layer,
    name: &'static str,
    size: i64,
    space: i64,
    array_space: i64,
    array_over: usize,
    below: i64,
    above: i64,
}

const CUTS: [Cut; 6] = [
    Cut { layer: VIA1,    name: "Via1",    size: V1_A,  space: V1_B,  array_space: VN_B1, array_over: 3, below: V1_C1, above: VN_C1 },
    Cut { layer: VIA2,    name: "Via2",    size: VN_A,  space: VN_B,  array_space: VN_B1, array_over: 3, below: VN_C1, above: VN_C1 },
    Cut { layer: VIA3,    name: "Via3",    size: VN_A,  space: VN_B,  array_space: VN_B1, array_over: 3, below: VN_C1, above: VN_C1 },
    Cut { layer: VIA4,    name: "Via4",    size: VN_A,  space: VN_B,  array_space: VN_B1, array_over: 3, below: VN_C1, above: VN_C1 },
    Cut { layer: TOPVIA1, name: "TopVia1", size: TV1_A, space: TV1_B, array_space: TV1_B, array_over: 0, below: TV1_C, above: TV1_D },
    Cut { layer: TOPVIA2, name: "TopVia2", size: TV2_A, space: TV2_B, array_space: TV2_B, array_over: 0, below: TV2_C, above: TV2_D },
];

const CONTACT: Cut =
    Cut { layer: CONT, name: "Cont", size: CNT_A, space: CNT_B, array_space: CNT_B1, array_over: 4, below: CNT_C, above: M1_C1 };

fn min_width(metal: Layer) -> i64 {
    match metal {
        m if m == METAL1 => M1_A,
        m if m == TOPMETAL1 => TM1_A,
        m if m == TOPMETAL2 => TM2_A,
        _ => MN_A,
    }
}

fn level(metal: Layer) -> Result<usize, String> {
    METALS.iter().position(|m| m.0 == metal).ok_or_else(|| format!("layer {metal:?} is no routing metal"))
}

fn metal_name(metal: Layer) -> &'static str {
    lef_name(metal).unwrap_or("metal")
}

// ------------------------------------------------------------------------------
// Wires
// ------------------------------------------------------------------------------

// A Manhattan wire on one metal, a rectangle a segment. Every segment runs
// half the width past a bend, so corners are square; square ends do the same
// at both ends of the wire.
pub fn route(cell: &mut Cell, metal: Layer, width: i64, points: &[Point], end: End) -> Result<(), String> {
    let name = metal_name(metal);
    level(metal)?;
    if width < min_width(metal) {
        return Err(format!("a {name} wire {width} nm wide is under the {} nm of its width rule", min_width(metal)));
    }
    if width % (2 * GRID) != 0 {
        return Err(format!("a {name} wire {width} nm wide has no centre line on the {GRID} nm grid"));
    }
    if points.len() < 2 {
        return Err(format!("a {name} wire needs two points or more"));
    }
    if let Some(p) = points.iter().find(|p| p.x % GRID != 0 || p.y % GRID != 0) {
        return Err(format!("{name} wire point ({}, {}) is off the {GRID} nm grid", p.x, p.y));
    }
    let half = width / 2;
    let last = points.len() - 2;
    for (k, pair) in points.windows(2).enumerate() {
        let (a, b) = (pair[0], pair[1]);
        if a == b {
            return Err(format!("{name} wire repeats the point ({}, {})", a.x, a.y));
        }
        if a.x != b.x && a.y != b.y {
            return Err(format!("{name} wire from ({}, {}) to ({}, {}) is not Manhattan", a.x, a.y, b.x, b.y));
        }
        let start = if k > 0 || end == End::Square { half } else { 0 };
        let stop = if k < last || end == End::Square { half } else { 0 };
        let r = if a.y == b.y {
            let (x0, x1, s0, s1) = if a.x < b.x { (a.x, b.x, start, stop) } else { (b.x, a.x, stop, start) };
            Rect::new(x0 - s0, a.y - half, x1 + s1, a.y + half)
        } else {
            let (y0, y1, s0, s1) = if a.y < b.y { (a.y, b.y, start, stop) } else { (b.y, a.y, stop, start) };
            Rect::new(a.x - half, y0 - s0, a.x + half, y1 + s1)
        };
        cell.rect(metal, r);
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Cut arrays
// ------------------------------------------------------------------------------

// As many cuts as fit `length` with `enclosure` at both ends, and the first
// cut's offset, floored to the grid
fn fit(length: i64, cut: &Cut, space: i64, enclosure: i64) -> (usize, i64) {
    let room = length - 2 * enclosure;
    if room < cut.size {
        return (0, 0);
    }
    let n = (room + space) / (cut.size + space);
    let span = n * cut.size + (n - 1) * space;
    (n as usize, enclosure + (room - span) / (2 * GRID) * GRID)
}

// Cuts of one layer centred in `pad`. An array larger than `array_over` in
// both directions keeps the wider space along x.
fn cut_array(cell: &mut Cell, cut: &Cut, pad: Rect) -> Result<usize, String> {
    let enclosure = cut.below.max(cut.above);
    let (mut nx, mut x0) = fit(pad.width(), cut, cut.space, enclosure);
    let (ny, y0) = fit(pad.height(), cut, cut.space, enclosure);
    let mut space_x = cut.space;
    if nx > cut.array_over && ny > cut.array_over && cut.array_over > 0 {
        space_x = cut.array_space;
        (nx, x0) = fit(pad.width(), cut, space_x, enclosure);
    }
    if nx == 0 || ny == 0 {
        return Err(format!(
            "a {} by {} nm pad holds no {} of {} nm with {} nm of enclosure",
            pad.width(),
            pad.height(),
            cut.name,
            cut.size,
            enclosure
        ));
    }
    for j in 0..ny as i64 {
        for i in 0..nx as i64 {
            let x = pad.x0 + x0 + i * (cut.size + space_x);
            let y = pad.y0 + y0 + j * (cut.size + cut.space);
            cell.rect(cut.layer, Rect::new(x, y, x + cut.size, y + cut.size));
        }
    }
    Ok(nx * ny)
}

// Two metals joined over `pad`, with the pad drawn on every metal from the
// lower to the upper and the cuts of every level between; the number of cuts
// of each level, lowest first
pub fn via_stack(cell: &mut Cell, lower: Layer, upper: Layer, pad: Rect) -> Result<Vec<usize>, String> {
    let (from, to) = (level(lower)?, level(upper)?);
    if from >= to {
        return Err(format!("a via stack runs up, and {} is not below {}", metal_name(lower), metal_name(upper)));
    }
    if !pad.on_grid() {
        return Err("a via stack pad is off the grid".into());
    }
    for (metal, _, name) in &METALS[from..=to] {
        let least = min_width(*metal);
        if pad.width() < least || pad.height() < least {
            return Err(format!("a {} by {} nm pad is under the {least} nm of {name}", pad.width(), pad.height()));
        }
    }
    let mut counts = Vec::new();
    for cut in &CUTS[from..to] {
        counts.push(cut_array(cell, cut, pad)?);
    }
    for (metal, _, _) in &METALS[from..=to] {
        cell.rect(*metal, pad);
    }
    Ok(counts)
}

// Contacts from Activ or GatPoly under `pad` up to a Metal1 pad; the caller
// draws the Activ or GatPoly
pub fn contacts(cell: &mut Cell, pad: Rect) -> Result<usize, String> {
    if !pad.on_grid() {
        return Err("a contact pad is off the grid".into());
    }
    let count = cut_array(cell, &CONTACT, pad)?;
    cell.rect(METAL1, pad);
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.drawn.iter().filter(|d| d.layer == layer).map(|d| d.shape.bbox()).collect()
    }

    // an L of 400 nm Metal2 from (0, 0) over to (2000, 0) and up to (2000, 1000)
    #[test]
    fn bend_and_ends() {
        let mut c = Cell::new("w");
        route(&mut c, METAL2, 400, &[Point::new(0, 0), Point::new(2000, 0), Point::new(2000, 1000)], End::Flush).unwrap();
        assert_eq!(rects(&c, METAL2), [Rect::new(0, -200, 2200, 200), Rect::new(1800, -200, 2200, 1000)]);
        let mut c = Cell::new("w");
        route(&mut c, METAL2, 400, &[Point::new(2000, 1000), Point::new(2000, 0), Point::new(0, 0)], End::Square).unwrap();
        assert_eq!(rects(&c, METAL2), [Rect::new(1800, -200, 2200, 1200), Rect::new(-200, -200, 2200, 200)]);
    }

    #[test]
    fn bad_wires_fail() {
        let mut c = Cell::new("w");
        let p = |x, y| Point::new(x, y);
        let cases: [(Layer, i64, Vec<Point>, &str); 7] = [
            (METAL2, 190, vec![p(0, 0), p(1000, 0)], "under the 200 nm"),
            (METAL1, 155, vec![p(0, 0), p(1000, 0)], "under the 160 nm"),
            (METAL2, 205, vec![p(0, 0), p(1000, 0)], "no centre line"),
            (METAL2, 200, vec![p(0, 0)], "two points"),
            (METAL2, 200, vec![p(0, 0), p(1000, 500)], "not Manhattan"),
            (METAL2, 200, vec![p(0, 0), p(0, 0)], "repeats"),
            (ACTIV, 200, vec![p(0, 0), p(1000, 0)], "no routing metal"),
        ];
        for (layer, width, points, says) in cases {
            let err = route(&mut c, layer, width, &points, End::Flush).unwrap_err();
            assert!(err.contains(says), "{err}");
        }
        assert!(route(&mut c, TOPMETAL1, 1600, &[p(0, 0), p(5000, 0)], End::Flush).unwrap_err().contains("1640"));
    }

    // 2 um pad: (1900 + 220) / 410 = 5 Via1 a side, so the wider space goes
    // along x and (1900 + 290) / 480 = 4 fit there. The 4 span 1630 nm and
    // start 50 + 135 nm in, the 5 span 1830 nm and start 50 + 35 nm in.
    #[test]
    fn two_micron_pad_by_hand() {
        let mut c = Cell::new("s");
        let counts = via_stack(&mut c, METAL1, TOPMETAL2, Rect::new(0, 0, 2000, 2000)).unwrap();
        assert_eq!(counts, [20, 20, 20, 20, 1, 1]);
        let vias = rects(&c, VIA1);
        let xs: std::collections::BTreeSet<i64> = vias.iter().map(|r| r.x0).collect();
        let ys: std::collections::BTreeSet<i64> = vias.iter().map(|r| r.y0).collect();
        assert_eq!(xs.into_iter().collect::<Vec<_>>(), [185, 665, 1145, 1625]);
        assert_eq!(ys.into_iter().collect::<Vec<_>>(), [85, 495, 905, 1315, 1725]);
        let mut p = Cell::new("p");
        assert_eq!(contacts(&mut p, Rect::new(0, 0, 2000, 2000)).unwrap(), 30);
    }

    // three by three keeps the plain space, four by three too
    #[test]
    fn wider_space_only_past_the_array_size() {
        for (side, count) in [(1330, 9), (1740, 16)] {
            let mut c = Cell::new("s");
            let counts = via_stack(&mut c, METAL2, METAL3, Rect::new(0, 0, side, side)).unwrap();
            assert_eq!(counts, [count], "{side} nm pad");
        }
        let mut c = Cell::new("s");
        assert_eq!(via_stack(&mut c, METAL2, METAL3, Rect::new(0, 0, 1740, 1330)).unwrap(), [12]);
        let mut c = Cell::new("s");
        assert_eq!(via_stack(&mut c, METAL2, METAL3, Rect::new(0, 0, 1330, 1740)).unwrap(), [12]);
    }

    #[test]
    fn bad_stacks_fail() {
        let mut c = Cell::new("s");
        assert!(via_stack(&mut c, METAL3, METAL2, Rect::new(0, 0, 1000, 1000)).unwrap_err().contains("runs up"));
        assert!(via_stack(&mut c, METAL2, METAL2, Rect::new(0, 0, 1000, 1000)).unwrap_err().contains("runs up"));
        assert!(via_stack(&mut c, METAL2, METAL3, Rect::new(0, 0, 280, 1000)).unwrap_err().contains("holds no Via2"));
        assert!(via_stack(&mut c, METAL4, TOPMETAL1, Rect::new(0, 0, 1000, 1000)).unwrap_err().contains("1640"));
        assert!(via_stack(&mut c, ACTIV, METAL2, Rect::new(0, 0, 1000, 1000)).unwrap_err().contains("no routing metal"));
        assert!(via_stack(&mut c, METAL1, METAL2, Rect::new(0, 0, 1002, 1000)).unwrap_err().contains("off the grid"));
        assert!(contacts(&mut c, Rect::new(0, 0, 250, 250)).unwrap_err().contains("holds no Cont"));
    }
}
