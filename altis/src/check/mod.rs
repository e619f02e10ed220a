// ==============================================================================
// check/mod.rs: units, centroid and ring checks from the GDS
// ==============================================================================

pub mod layout;
pub mod record;
pub mod region;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::geom::{Rect, GRID};
use crate::tech::sg13g2::*;
use crate::tech::Layer;
use layout::Flat;
use record::Record;
use region::Region;

pub const CENTROID_LIMIT_NM: f64 = 5.0;
pub const CONTACT_SPACING_LIMIT: i64 = CNT_B + GRID;

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub check: &'static str,
    pub passed: bool,
    pub lines: Vec<String>,
}

// ------------------------------------------------------------------------------
// Units found in the layout
// ------------------------------------------------------------------------------

// Coordinates are doubled, so that every window centre is a whole number
#[derive(Clone, Debug)]
struct Found {
    centre: (i64, i64),
    collector: Result<Option<String>, String>,
    base: Result<Option<String>, String>,
    emitter: Result<Option<String>, String>,
}

fn touching(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

// Metal and via shapes joined into nets, each named by the pins on it
struct Nets {
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    names: BTreeMap<usize, BTreeSet<String>>,
    loose: Vec<String>,
}

impl Nets {
    fn root(&mut self, k: usize) -> usize {
        let mut r = k;
        while self.parent[r] != r {
            r = self.parent[r];
        }
        let mut k = k;
        while self.parent[k] != r {
            let next = self.parent[k];
            self.parent[k] = r;
            k = next;
        }
        r
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra != rb {
            self.parent[ra] = rb;
        }
    }

    fn build(flat: &Flat) -> Nets {
        let mut shapes = Vec::new();
        for (metal, _, _) in METALS {
            shapes.extend(flat.on(metal).iter().map(|r| (metal, *r)));
        }
        for (via, _, _) in VIAS {
            shapes.extend(flat.on(via).iter().map(|r| (via, *r)));
        }
        let mut nets = Nets { parent: (0..shapes.len()).collect(), shapes, names: BTreeMap::new(), loose: Vec::new() };

        let n = nets.shapes.len();
        for a in 0..n {
            for b in a + 1..n {
                let (la, ra) = nets.shapes[a];
                let (lb, rb) = nets.shapes[b];
                let joined = if la == lb {
                    METALS.iter().any(|m| m.0 == la) && touching(&ra, &rb)
                } else {
                    let via_between = |via: Layer, metal: Layer| VIAS.iter().any(|v| v.0 == via && (v.1 == metal || v.2 == metal));
                    (via_between(la, lb) || via_between(lb, la)) && ra.overlaps(&rb)
                };
                if joined {
                    nets.join(a, b);
                }
            }
        }

        // pins by their text
        for text in &flat.texts {
            let Some(metal) = METALS.iter().find(|m| m.0 == text.layer || m.1 == text.layer).map(|m| m.0) else {
                continue;
            };
            let p = text.at;
            let under = (0..n).find(|&k| {
                let (l, r) = nets.shapes[k];
                l == metal && r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1
            });
            let Some(k) = under else {
                let metal = lef_name(metal).unwrap_or("metal");
                nets.loose.push(format!("pin {} at ({}, {}) lies on no {metal}", text.string, p.x, p.y));
                continue;
            };
            let root = nets.root(k);
            nets.names.entry(root).or_default().insert(text.string.clone());
        }
        nets
    }

    // pin name of the net of every Metal1 shape that meets `area`
    fn name_at(&mut self, area: &Rect, what: &str) -> Result<Option<String>, String> {
        let hits: Vec<usize> =
            (0..self.shapes.len()).filter(|&k| self.shapes[k].0 == METAL1 && self.shapes[k].1.overlaps(area)).collect();
        let mut roots: Vec<usize> = hits.into_iter().map(|k| self.root(k)).collect();
        roots.sort();
        roots.dedup();
        match roots.as_slice() {
            [] => Err(format!("{what} has no Metal1")),
            [root] => match self.names.get(root) {
                None => Ok(None),
                Some(names) if names.len() == 1 => Ok(names.iter().next().cloned()),
                Some(names) => Err(format!("{what} is on a net of pins {}", names.iter().cloned().collect::<Vec<_>>().join(" and "))),
            },
            _ => Err(format!("{what} meets {} separate Metal1 nets", roots.len())),
        }
    }

    // loose pins, then pins that share a net
    fn faults(&self) -> Vec<String> {
        let shorts = self
            .names
            .values()
            .filter(|names| names.len() > 1)
            .map(|names| format!("pins {} are one net", names.iter().cloned().collect::<Vec<_>>().join(" and ")));
        self.loose.iter().cloned().chain(shorts).collect()
    }
}

fn find_units(flat: &Flat, nets: &mut Nets) -> Result<Vec<Found>, String> {
    let mut out = Vec::new();
    for window in flat.on(EMWIND) {
        let centre = (window.x0 + window.x1, window.y0 + window.y1);
        let inside = |r: &Rect| 2 * r.x0 <= centre.0 && centre.0 <= 2 * r.x1 && 2 * r.y0 <= centre.1 && centre.1 <= 2 * r.y1;
        let device = flat
            .on(TRANS)
            .iter()
            .find(|r| inside(r))
            .ok_or_else(|| format!("the emitter window at ({}, {}) has no TRANS around it", centre.0 / 2, centre.1 / 2))?;
        let contacts = |above: bool| -> Vec<Rect> {
            flat.on(CONT)
                .iter()
                .filter(|c| c.x0 >= device.x0 && c.x1 <= device.x1 && c.y0 >= device.y0 && c.y1 <= device.y1)
                .filter(|c| if above { c.y0 >= window.y1 } else { c.y1 <= window.y0 })
                .copied()
                .collect()
        };
        let terminal = |nets: &mut Nets, rects: Vec<Rect>, what: &str| -> Result<Option<String>, String> {
            let first = *rects.first().ok_or_else(|| format!("{what} has no contact"))?;
            let name = nets.name_at(&first, what)?;
            for r in &rects[1..] {
                if nets.name_at(r, what)? != name {
                    return Err(format!("{what} contacts lie on different nets"));
                }
            }
            Ok(name)
        };
        out.push(Found {
            centre,
            collector: terminal(nets, contacts(true), "collector"),
            base: terminal(nets, contacts(false), "base"),
            emitter: nets.name_at(window, "emitter"),
        });
    }
    if out.is_empty() {
        return Err("the cell holds no emitter window".into());
    }
    Ok(out)
}

fn nm(doubled: (i64, i64)) -> String {
    let half = |v: i64| if v % 2 == 0 { format!("{}", v / 2) } else { format!("{:.1}", v as f64 / 2.0) };
    format!("({}, {})", half(doubled.0), half(doubled.1))
}

fn on(name: &Result<Option<String>, String>) -> String {
    match name {
        Ok(Some(n)) => format!("on {n}"),
        Ok(None) => "on no pin".into(),
        Err(e) => e.clone(),
    }
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

fn units(record: &Record, found: &[Found], wiring: &[String]) -> Outcome {
    let mut lines: Vec<String> = wiring.to_vec();
    for u in &record.instances {
        let at = (2 * u.origin.0, 2 * u.origin.1);
        let Some(f) = found.iter().find(|f| f.centre == at) else {
            lines.push(format!("recorded instance {:?} has no emitter window at {}", u.grid, nm(at)));
            continue;
        };
        let want = Ok(Some(u.terminal.clone()));
        for (what, got) in [("collector", &f.collector), ("base", &f.base)] {
            if *got != want {
                lines.push(format!("instance {:?} at {}: {what} {}, the record gives {}", u.grid, nm(at), on(got), u.terminal));
            }
        }
        if f.emitter != Ok(Some(record.ground.clone())) {
            lines.push(format!("instance {:?} at {}: emitter {}, not on {}", u.grid, nm(at), on(&f.emitter), record.ground));
        }
    }
    for f in found {
        if !record.instances.iter().any(|u| (2 * u.origin.0, 2 * u.origin.1) == f.centre) {
            lines.push(format!("emitter window at {} is not in the record", nm(f.centre)));
        }
    }
    let passed = lines.is_empty();
    if passed {
        lines.push(format!("{} instances at their recorded origins and on their recorded terminals", found.len()));
    }
    Outcome { check: "units", passed, lines }
}

// Offset in nm of the mean of doubled centres from the array centre, given
// as the sum of the outermost doubled centres
fn offset(members: &[(i64, i64)], centre: (i64, i64)) -> (f64, f64) {
    let n = members.len() as f64;
    let off = |sum: i64, mid: i64| (sum as f64 / n - mid as f64 / 2.0) / 2.0;
    (off(members.iter().map(|m| m.0).sum(), centre.0), off(members.iter().map(|m| m.1).sum(), centre.1))
}

// Members of a set are the instances that its terminals reach in the layout
fn centred(what: &str, members: &[(i64, i64)], size: usize, centre: (i64, i64), lines: &mut Vec<String>) -> bool {
    if members.is_empty() {
        lines.push(format!("{what}: no instance is wired to its terminals"));
        return false;
    }
    let (dx, dy) = offset(members, centre);
    let count = if members.len() == size { String::new() } else { format!(" ({} of {size} instances found)", members.len()) };
    if dx.abs() > CENTROID_LIMIT_NM || dy.abs() > CENTROID_LIMIT_NM {
        lines.push(format!(
            "{what} centroid is {dx:.1} nm in x and {dy:.1} nm in y off the array centre{count}, limit {CENTROID_LIMIT_NM} nm"
        ));
        false
    } else if !count.is_empty() {
        lines.push(format!("{what}{count}"));
        false
    } else {
        lines.push(format!("{what} of {size} instances: centroid {dx:.1} nm, {dy:.1} nm off the array centre"));
        true
    }
}

// Every group, and every unit of several instances, about the middle of the
// outermost emitter windows
fn centroid(record: &Record, found: &[Found]) -> Outcome {
    let xs = found.iter().map(|f| f.centre.0);
    let ys = found.iter().map(|f| f.centre.1);
    let centre = (xs.clone().min().unwrap() + xs.max().unwrap(), ys.clone().min().unwrap() + ys.max().unwrap());
    let reached = |terminals: &BTreeSet<&str>| -> Vec<(i64, i64)> {
        found.iter().filter(|f| matches!(&f.collector, Ok(Some(n)) if terminals.contains(n.as_str()))).map(|f| f.centre).collect()
    };
    let per_unit = record.instances_per_unit;
    let mut lines = Vec::new();
    let mut passed = true;
    for (g, &size) in record.groups.iter().enumerate() {
        let terminals: BTreeSet<&str> =
            record.instances.iter().filter(|u| u.group == Some(g)).map(|u| u.terminal.as_str()).collect();
        passed &= centred(&format!("group {g}"), &reached(&terminals), size * per_unit, centre, &mut lines);
    }
    if per_unit > 1 {
        let units: BTreeSet<(usize, &str)> =
            record.instances.iter().filter_map(|i| i.unit.map(|u| (u, i.terminal.as_str()))).collect();
        for (u, terminal) in units {
            let what = format!("unit {u} on {terminal}");
            passed &= centred(&what, &reached(&BTreeSet::from([terminal])), per_unit, centre, &mut lines);
        }
    }
    Outcome { check: "centroid", passed, lines }
}

// Stretches of the centre line from `from` to `to` left without a contact
fn longest_stretch(spans: &mut [(i64, i64)], from: i64, to: i64) -> (i64, i64) {
    spans.sort();
    let mut at = from;
    let mut worst = (0, from);
    for &(a, b) in spans.iter() {
        if a > at && a - at > worst.0 {
            worst = (a - at, at);
        }
        at = at.max(b);
    }
    if to > at && to - at > worst.0 {
        worst = (to - at, at);
    }
    worst
}

// Width in nm of the widest closed ring around the doubled unit centres,
// in grid steps below `under`
// A point of the region on a closed band at least `width` nm wide around
// the doubled unit centres, if there is one. The region is eroded by a square
// one grid step narrower, so that a band exactly that wide keeps some area.
fn ring_point(region: &Region, units: &[(i64, i64)], width: i64) -> Option<(i64, i64)> {
    let square = 2 * (width - GRID);
    let anchors: Vec<(i64, i64)> = units.iter().map(|&(x, y)| (x - square / 2, y - square / 2)).collect();
    let eroded = region.erode(square);
    let part = eroded.components().into_iter().find(|part| eroded.encloses(part, &anchors))?;
    let corner = eroded.bbox(part.iter().copied().take(1))?;
    Some((corner.x0 + square / 2 + 1, corner.y0 + square / 2 + 1))
}

fn widest_ring(region: &Region, units: &[(i64, i64)], under: i64) -> Option<i64> {
    let closed = |w: i64| ring_point(region, units, w).is_some();
    let (mut low, mut high) = (2 * GRID, under - GRID);
    if high < low || !closed(low) {
        return None;
    }
    while low < high {
        let mid = low + ((high - low) / GRID + 1) / 2 * GRID;
        if closed(mid) {
            low = mid;
        } else {
            high = mid - GRID;
        }
    }
    Some(low)
}

fn ring(record: &Record, flat: &Flat, found: &[Found]) -> Outcome {
    let doubled = |layer: Layer| -> Vec<Rect> {
        flat.on(layer).iter().map(|r| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1)).collect()
    };
    let width = record.ring_width;
    let units: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
    let mut lines = Vec::new();
    let mut passed = true;

    let activ = Region::from_rects(&doubled(ACTIV)).intersect(&Region::from_rects(&doubled(PSD)));
    let metal = Region::from_rects(&doubled(METAL1));
    let mut diffusion_ring = None;
    for (name, region) in [("Activ under pSD", &activ), ("Metal1", &metal)] {
        match ring_point(region, &units, width) {
            Some(point) => {
                if name == "Activ under pSD" {
                    diffusion_ring = Some(point);
                }
                lines.push(format!("{name} closes a ring at least {width} nm wide around {} instances", units.len()));
            }
            None => {
                passed = false;
                let cause = match widest_ring(region, &units, width) {
                    Some(w) => format!("the widest closed one is {w} nm wide"),
                    None => "none is closed".into(),
                };
                lines.push(format!("{name} forms no closed ring {width} nm wide around the {} instances; {cause}", units.len()));
            }
        }
    }

    // contact row along the centre line of each side
    if let Some((x, y)) = diffusion_ring {
        let part = activ.component_at(x, y).unwrap_or_default();
        let outer = activ.bbox(part.iter().copied());
        let inner = activ.hole_around(&part, units[0].0, units[0].1);
        if let (Some(outer), Some(inner)) = (outer, inner) {
            let (left, right) = ((outer.x0 + inner.x0) / 2, (inner.x1 + outer.x1) / 2);
            let (bottom, top) = ((outer.y0 + inner.y0) / 2, (inner.y1 + outer.y1) / 2);
            let contacts = doubled(CONT);
            let limit = 2 * CONTACT_SPACING_LIMIT;
            for (side, line, along_x) in [("bottom", bottom, true), ("top", top, true), ("left", left, false), ("right", right, false)] {
                let mut spans: Vec<(i64, i64)> = contacts
                    .iter()
                    .filter(|c| if along_x { c.y0 < line && line < c.y1 } else { c.x0 < line && line < c.x1 })
                    .map(|c| if along_x { (c.x0, c.x1) } else { (c.y0, c.y1) })
                    .collect();
                let (from, to) = if along_x { (left, right) } else { (bottom, top) };
                let count = spans.len();
                let (stretch, at) = longest_stretch(&mut spans, from, to);
                if stretch > limit {
                    passed = false;
                    let axis = if along_x { "x" } else { "y" };
                    lines.push(format!(
                        "{side} side: {} nm without a contact from {axis} = {} nm, limit Cnt.b + {GRID} nm = {CONTACT_SPACING_LIMIT} nm",
                        stretch as f64 / 2.0,
                        at as f64 / 2.0
                    ));
                } else {
                    lines.push(format!("{side} side: {count} contacts, longest stretch {} nm", stretch as f64 / 2.0));
                }
            }
        } else {
            passed = false;
            lines.push("the ring of Activ under pSD has no hole around the units".into());
        }
    }
    Outcome { check: "ring", passed, lines }
}

// ------------------------------------------------------------------------------
// Entry
// ------------------------------------------------------------------------------

pub fn run(cell: &str, gds: &Path, record: &Path) -> Result<Vec<Outcome>, String> {
    let record = record::read(record, cell)?;
    let mut layers = vec![EMWIND, TRANS, CONT, ACTIV, PSD];
    layers.extend(METALS.iter().map(|m| m.0));
    layers.extend(VIAS.iter().map(|v| v.0));
    let flat = layout::read(gds, cell, &layers)?;
    let mut nets = Nets::build(&flat);
    let found = find_units(&flat, &mut nets)?;
    Ok(vec![units(&record, &found, &nets.faults()), centroid(&record, &found), ring(&record, &flat, &found)])
}

// Report lines and whether every check passed
pub fn report(cell: &str, gds: &Path, record: &Path) -> (Vec<String>, bool) {
    match run(cell, gds, record) {
        Err(e) => (vec![format!("altis check {cell}: input: {}", e.replace('\n', " "))], false),
        Ok(outcomes) => {
            let mut out = Vec::new();
            for o in &outcomes {
                let verdict = if o.passed { "pass" } else { "FAIL" };
                for line in &o.lines {
                    let line = line.replace('\n', " ");
                    out.push(format!("altis check {cell}: {}: {verdict}: {line}", o.check));
                }
            }
            let all = outcomes.iter().all(|o| o.passed);
            (out, all)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stretches_from_corner_to_corner() {
        let mut spans = vec![(300, 460), (100, 260), (640, 800)];
        assert_eq!(longest_stretch(&mut spans, 150, 700), (180, 460));
        let mut spans = vec![(100, 260), (300, 460)];
        assert_eq!(longest_stretch(&mut spans, 0, 900), (440, 460));
        assert_eq!(longest_stretch(&mut [], 0, 900), (900, 0));
    }

    // four doubled centres about (0, 0), given as the sum of the outermost
    #[test]
    fn units_short_of_instances_or_off_centre_fail() {
        let square = [(-2900, -2900), (2900, 2900), (-2900, 2900), (2900, -2900)];
        let mut lines = Vec::new();
        assert!(centred("unit 0", &square, 4, (0, 0), &mut lines));
        assert!(!centred("unit 0", &square[..3], 4, (0, 0), &mut lines));
        assert!(lines[1].contains("(3 of 4 instances found)"), "{}", lines[1]);
        assert!(!centred("unit 0", &[], 4, (0, 0), &mut lines));
        assert!(lines[2].contains("no instance"), "{}", lines[2]);

        // one instance a column over, in both directions
        for (shift, want) in [(5800, 1450.0), (-5800, -1450.0)] {
            let mut moved = square;
            moved[0].0 += 2 * shift;
            assert_eq!(offset(&moved, (0, 0)), (want, 0.0));
        }
    }

    #[test]
    fn touching_needs_a_shared_edge() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(touching(&a, &Rect::new(100, 50, 200, 150)));
        assert!(!touching(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!touching(&a, &Rect::new(105, 0, 200, 100)));
    }
}
