// ==============================================================================
// check/mod.rs: units, centroid and ring checks from the GDS
// ==============================================================================

pub mod layout;
pub mod mos;
pub mod record;
pub mod region;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::geom::{Rect, GRID};
use crate::tech::sg13g2::*;
use crate::tech::Layer;
use layout::Flat;
use record::{Kind, Record, ORIENTATIONS};
use region::Region;

pub const CENTROID_LIMIT_NM: f64 = 5.0;
pub const CONTACT_SPACING_LIMIT: i64 = CNT_B + GRID;
const ARRAY: &str = "the array centre";

#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub passed: bool,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub check: &'static str,
    pub lines: Vec<Line>,
}

impl Outcome {
    fn new(check: &'static str) -> Outcome {
        Outcome { check, lines: Vec::new() }
    }

    fn pass(&mut self, text: String) {
        self.lines.push(Line { passed: true, text });
    }

    fn fail(&mut self, text: String) {
        self.lines.push(Line { passed: false, text });
    }

    pub fn passed(&self) -> bool {
        self.lines.iter().all(|l| l.passed)
    }
}

// ------------------------------------------------------------------------------
// Units found in the layout
// ------------------------------------------------------------------------------

// Coordinates are doubled, so that every window centre is a whole number.
// The quarter turn is read from the side of the window that the collector
// contacts lie on, up for R0.
#[derive(Clone, Debug)]
struct Found {
    centre: (i64, i64),
    size: (i64, i64),
    turns: Result<u8, String>,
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
#[derive(Clone, Debug, PartialEq)]
pub struct Net {
    pub root: usize,
    pub name: Option<String>,
}

pub struct Nets {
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
            let labelled = |m: &&(Layer, Layer, &str)| {
                m.0 == text.layer || m.1 == text.layer || text.layer == Layer::new(m.0.number, LABEL_DATATYPE)
            };
            let Some(metal) = METALS.iter().find(labelled).map(|m| m.0) else {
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

    // Net of every Metal1 shape that meets `area`, with its pin name
    fn net_at(&mut self, area: &Rect, what: &str) -> Result<Net, String> {
        let hits: Vec<usize> =
            (0..self.shapes.len()).filter(|&k| self.shapes[k].0 == METAL1 && self.shapes[k].1.overlaps(area)).collect();
        let mut roots: Vec<usize> = hits.into_iter().map(|k| self.root(k)).collect();
        roots.sort();
        roots.dedup();
        match roots.as_slice() {
            [] => Err(format!("{what} has no Metal1")),
            [root] => match self.names.get(root) {
                None => Ok(Net { root: *root, name: None }),
                Some(names) if names.len() == 1 => Ok(Net { root: *root, name: names.iter().next().cloned() }),
                Some(names) => Err(format!("{what} is on a net of pins {}", names.iter().cloned().collect::<Vec<_>>().join(" and "))),
            },
            _ => Err(format!("{what} meets {} separate Metal1 nets", roots.len())),
        }
    }

    fn name_at(&mut self, area: &Rect, what: &str) -> Result<Option<String>, String> {
        self.net_at(area, what).map(|net| net.name)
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

// Quarter turn from where the collector contacts lie about the doubled
// window centre
fn turns_of(centre: (i64, i64), collector: &[Rect], base: &[Rect]) -> Result<u8, String> {
    let side = |rects: &[Rect]| -> Option<u8> {
        let b = rects.iter().skip(1).fold(*rects.first()?, |b, r| b.union(r));
        let (dx, dy) = (b.x0 + b.x1 - centre.0, b.y0 + b.y1 - centre.1);
        Some(match (dx.abs() > dy.abs(), dx > 0, dy > 0) {
            (false, _, true) => 0,
            (true, false, _) => 1,
            (false, _, false) => 2,
            (true, true, _) => 3,
        })
    };
    let c = side(collector).ok_or("collector has no contact")?;
    let b = side(base).ok_or("base has no contact")?;
    if (c + 2) % 4 != b {
        return Err(format!("collector and base contacts are not on opposite sides of the emitter window ({} and {})", ORIENTATIONS[c as usize], ORIENTATIONS[b as usize]));
    }
    Ok(c)
}

// Devices found from their emitter windows, and the faults of the windows
// themselves. Touching pieces of window are one window; windows that overlap
// are two devices on one spot.
fn find_units(flat: &Flat, nets: &mut Nets) -> Result<(Vec<Found>, Vec<String>), String> {
    let pieces = flat.on(EMWIND);
    if pieces.is_empty() {
        return Err("the cell holds no emitter window".into());
    }
    let mut faults = Vec::new();
    for (k, a) in pieces.iter().enumerate() {
        if let Some(b) = pieces[k + 1..].iter().find(|b| a.overlaps(b)) {
            let (x, y) = (a.x0.max(b.x0), a.y0.max(b.y0));
            faults.push(format!("emitter windows overlap at ({x}, {y}), two devices on one spot"));
        }
    }

    let windows = Region::from_rects(pieces);
    let mut out = Vec::new();
    for part in windows.components() {
        let Some(window) = windows.bbox(part.iter().copied()) else { continue };
        let centre = (window.x0 + window.x1, window.y0 + window.y1);
        if windows.area(&part) != window.width() * window.height() {
            faults.push(format!("the emitter window around {} is not a rectangle", nm(centre)));
            continue;
        }
        let inside = |r: &Rect| 2 * r.x0 <= centre.0 && centre.0 <= 2 * r.x1 && 2 * r.y0 <= centre.1 && centre.1 <= 2 * r.y1;
        let Some(device) = flat.on(TRANS).iter().find(|r| inside(r)) else {
            faults.push(format!("the emitter window at {} has no TRANS around it", nm(centre)));
            continue;
        };
        let contacts: Vec<Rect> = flat
            .on(CONT)
            .iter()
            .filter(|c| c.x0 >= device.x0 && c.x1 <= device.x1 && c.y0 >= device.y0 && c.y1 <= device.y1)
            .copied()
            .collect();
        let (collector, base): (Vec<Rect>, Vec<Rect>) =
            contacts.into_iter().partition(|c| flat.on(ACTIV).iter().any(|a| a.overlaps(c)));
        let terminal = |nets: &mut Nets, rects: &[Rect], what: &str| -> Result<Option<String>, String> {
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
            size: (window.width(), window.height()),
            turns: turns_of(centre, &collector, &base),
            collector: terminal(nets, &collector, "collector"),
            base: terminal(nets, &base, "base"),
            emitter: nets.name_at(&window, "emitter"),
        });
    }
    Ok((out, faults))
}

fn nm(doubled: (i64, i64)) -> String {
    let half = |v: i64| if v % 2 == 0 { format!("{}", v / 2) } else { format!("{:.1}", v as f64 / 2.0) };
    format!("({}, {})", half(doubled.0), half(doubled.1))
}

// The errors of a terminal start with its name
fn on(what: &str, name: &Result<Option<String>, String>) -> String {
    match name {
        Ok(Some(n)) => format!("{what} on {n}"),
        Ok(None) => format!("{what} on no pin"),
        Err(e) => e.clone(),
    }
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

fn units(record: &Record, found: &[Found], faults: &[String]) -> Outcome {
    let mut out = Outcome::new("units");
    for fault in faults {
        out.fail(fault.clone());
    }
    let window = record.window;
    for u in &record.instances {
        let at = (2 * u.origin.0, 2 * u.origin.1);
        let Some(f) = found.iter().find(|f| f.centre == at) else {
            out.fail(format!("recorded instance {:?} has no emitter window at {}", u.grid, nm(at)));
            continue;
        };
        let here = format!("instance {:?} at {}", u.grid, nm(at));
        let orientation = ORIENTATIONS[u.turns as usize];
        let want = if u.turns % 2 == 0 { window } else { (window.1, window.0) };
        if f.size != want {
            out.fail(format!(
                "{here}: emitter window {} by {} nm, an {} at {orientation} has {} by {} nm",
                f.size.0, f.size.1, record.device, want.0, want.1
            ));
        }
        match &f.turns {
            Ok(t) if *t == u.turns => {}
            Ok(t) => out.fail(format!(
                "{here}: collector faces as at {}, the record gives {orientation}",
                ORIENTATIONS[*t as usize]
            )),
            Err(e) => out.fail(format!("{here}: {e}")),
        }
        let terminal = Ok(Some(u.terminal.clone()));
        for (what, got) in [("collector", &f.collector), ("base", &f.base)] {
            if *got != terminal {
                out.fail(format!("{here}: {}, the record gives {}", on(what, got), u.terminal));
            }
        }
        if f.emitter != Ok(Some(record.ground.clone())) {
            out.fail(format!("{here}: {}, not on {}", on("emitter", &f.emitter), record.ground));
        }
    }
    for f in found {
        if !record.instances.iter().any(|u| (2 * u.origin.0, 2 * u.origin.1) == f.centre) {
            out.fail(format!("emitter window at {} is not in the record", nm(f.centre)));
        }
    }
    if out.lines.is_empty() {
        out.pass(format!(
            "{} instances at their recorded origins and orientations, with {} windows, on their recorded terminals",
            found.len(),
            record.device
        ));
    }
    out
}

// Offset in nm of the mean of doubled centres from the array centre, given
// as the sum of the outermost doubled centres
fn offset(members: &[(i64, i64)], centre: (i64, i64)) -> (f64, f64) {
    let n = members.len() as f64;
    let off = |sum: i64, mid: i64| (sum as f64 / n - mid as f64 / 2.0) / 2.0;
    (off(members.iter().map(|m| m.0).sum(), centre.0), off(members.iter().map(|m| m.1).sum(), centre.1))
}

// Members of a set are the devices that its terminals reach in the layout
fn centred(what: &str, noun: &str, members: &[(i64, i64)], size: usize, centre: (i64, i64), about: &str, out: &mut Outcome) {
    if members.is_empty() {
        out.fail(format!("{what}: no {noun} is wired to its terminals"));
        return;
    }
    let (dx, dy) = offset(members, centre);
    let count = if members.len() == size { String::new() } else { format!(" ({} of {size} {noun}s found)", members.len()) };
    if dx.abs() > CENTROID_LIMIT_NM || dy.abs() > CENTROID_LIMIT_NM {
        out.fail(format!(
            "{what} centroid is {dx:.1} nm in x and {dy:.1} nm in y off {about}{count}, limit {CENTROID_LIMIT_NM} nm"
        ));
    } else if !count.is_empty() {
        out.fail(format!("{what}{count}"));
    } else {
        out.pass(format!("{what} of {size} {noun}s: centroid {dx:.1} nm, {dy:.1} nm off {about}"));
    }
}

// Every group, and every unit of several instances, about the middle of the
// outermost emitter windows
fn centroid(record: &Record, found: &[Found]) -> Outcome {
    let mut out = Outcome::new("centroid");
    let xs = found.iter().map(|f| f.centre.0);
    let ys = found.iter().map(|f| f.centre.1);
    let (Some(x0), Some(x1), Some(y0), Some(y1)) = (xs.clone().min(), xs.max(), ys.clone().min(), ys.max()) else {
        out.fail("no emitter window is a device".into());
        return out;
    };
    let centre = (x0 + x1, y0 + y1);
    let reached = |terminals: &BTreeSet<&str>| -> Vec<(i64, i64)> {
        found.iter().filter(|f| matches!(&f.collector, Ok(Some(n)) if terminals.contains(n.as_str()))).map(|f| f.centre).collect()
    };
    let per_unit = record.instances_per_unit;
    for (g, &size) in record.groups.iter().enumerate() {
        let terminals: BTreeSet<&str> =
            record.instances.iter().filter(|u| u.group == Some(g)).map(|u| u.terminal.as_str()).collect();
        centred(&format!("group {g}"), "instance", &reached(&terminals), size * per_unit, centre, ARRAY, &mut out);
    }
    if per_unit > 1 {
        let units: BTreeSet<(usize, &str)> =
            record.instances.iter().filter_map(|i| i.unit.map(|u| (u, i.terminal.as_str()))).collect();
        for (u, terminal) in units {
            let what = format!("unit {u} on {terminal}");
            centred(&what, "instance", &reached(&BTreeSet::from([terminal])), per_unit, centre, ARRAY, &mut out);
        }
    }
    out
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

// A closed band at least `width` nm wide around the doubled unit centres,
// found by eroding the region with a square one grid step narrower, so that
// a band exactly that wide keeps some area
struct Loop {
    point: (i64, i64),
    part: Vec<usize>,
    inner: Option<Rect>,
}

// Doubled point on the eroded band, if one encloses every unit
fn band_point(region: &Region, units: &[(i64, i64)], width: i64) -> Option<(i64, i64)> {
    let square = 2 * (width - GRID);
    let anchors: Vec<(i64, i64)> = units.iter().map(|&(x, y)| (x - square / 2, y - square / 2)).collect();
    let eroded = region.erode(square);
    let band = eroded.components().into_iter().find(|part| eroded.encloses(part, &anchors))?;
    let corner = eroded.bbox(band.iter().copied().take(1))?;
    Some((corner.x0 + square / 2 + 1, corner.y0 + square / 2 + 1))
}

fn ring_loop(region: &Region, units: &[(i64, i64)], width: i64) -> Option<Loop> {
    let point = band_point(region, units, width)?;
    let part = region.component_at(point.0, point.1)?;
    let inner = region.inner_box(&part);
    Some(Loop { point, part, inner })
}

// Width in nm of the widest closed ring around the doubled unit centres,
// in grid steps below `under`
fn widest_ring(region: &Region, units: &[(i64, i64)], under: i64) -> Option<i64> {
    let closed = |w: i64| band_point(region, units, w).is_some();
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

const SIDES: [&str; 4] = ["bottom", "top", "left", "right"];

// Contacts along the centre line of each side of the Activ loop, and every
// contact of a side under the ring's Activ and Metal1
fn contact_rows(out: &mut Outcome, tie: &str, inner: &Rect, activ: &Region, metal: Option<&Region>, contacts: &[Rect]) {
    let [bottom, top, left, right] = activ.side_depths(inner);
    if [bottom, top, left, right].contains(&0) {
        out.fail(format!("a side of the ring of {tie} does not run the whole length of the hole"));
        return;
    }
    let i = *inner;
    let (x0, x1, y0, y1) = (i.x0 - left, i.x1 + right, i.y0 - bottom, i.y1 + top);
    let lines = [(i.y0 - bottom / 2, true), (i.y1 + top / 2, true), (i.x0 - left / 2, false), (i.x1 + right / 2, false)];
    let bands = [
        Rect::new(x0, y0, x1, i.y0),
        Rect::new(x0, i.y1, x1, y1),
        Rect::new(x0, y0, i.x0, y1),
        Rect::new(i.x1, y0, x1, y1),
    ];
    let (from_x, to_x) = (lines[2].0, lines[3].0);
    let (from_y, to_y) = (lines[0].0, lines[1].0);
    let limit = 2 * CONTACT_SPACING_LIMIT;
    let mut ring_contacts = BTreeSet::new();
    let mut bare_sides = 0;
    for ((side, (line, along_x)), band) in SIDES.iter().zip(lines).zip(bands) {
        let mut spans: Vec<(i64, i64)> = contacts
            .iter()
            .filter(|c| if along_x { c.y0 < line && line < c.y1 } else { c.x0 < line && line < c.x1 })
            .map(|c| if along_x { (c.x0, c.x1) } else { (c.y0, c.y1) })
            .collect();
        let (from, to) = if along_x { (from_x, to_x) } else { (from_y, to_y) };
        let crossing = spans.len();
        let (stretch, at) = longest_stretch(&mut spans, from, to);
        if stretch > limit {
            let axis = if along_x { "x" } else { "y" };
            out.fail(format!(
                "{side} side: {} nm without a contact from {axis} = {} nm, limit Cnt.b + {GRID} nm = {CONTACT_SPACING_LIMIT} nm",
                stretch as f64 / 2.0,
                at as f64 / 2.0
            ));
        } else {
            out.pass(format!("{side} side: {crossing} contacts, longest stretch {} nm", stretch as f64 / 2.0));
        }

        let mine: Vec<&Rect> = contacts.iter().filter(|c| c.overlaps(&band)).collect();
        ring_contacts.extend(mine.iter().map(|c| (c.x0, c.y0)));
        let bare = mine.iter().filter(|c| !activ.covers(c)).count();
        if bare > 0 {
            bare_sides += 1;
            out.fail(format!("{side} side: {bare} of {} contacts not covered by the ring's {tie}", mine.len()));
        }
        if let Some(metal) = metal {
            let bare = mine.iter().filter(|c| !metal.covers(c)).count();
            if bare > 0 {
                bare_sides += 1;
                out.fail(format!("{side} side: {bare} of {} contacts not covered by the ring's Metal1", mine.len()));
            }
        }
    }
    if bare_sides == 0 && metal.is_some() {
        out.pass(format!("every one of {} ring contacts lies under the ring's {tie} and Metal1", ring_contacts.len()));
    }
}

// The substrate tie is Activ under pSD. The well tie is Activ without pSD,
// and its piece of NWell must also hold the devices, whose body it ties.
fn ring(record: &Record, flat: &Flat, centres: &[(i64, i64)], noun: &str, nets: &mut Nets) -> Outcome {
    let doubled = |layer: Layer| -> Vec<Rect> {
        flat.on(layer).iter().map(|r| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1)).collect()
    };
    let width = record.ring_width;
    let count = format!("{} {noun}s", centres.len());
    let mut out = Outcome::new("ring");

    let well = record.ring_kind == "nwell";
    let implant = Region::from_rects(&doubled(PSD));
    let all_activ = Region::from_rects(&doubled(ACTIV));
    let (tie, activ) = if well {
        ("Activ without pSD", all_activ.subtract(&implant))
    } else {
        ("Activ under pSD", all_activ.intersect(&implant))
    };
    let metal = Region::from_rects(&doubled(METAL1));
    let mut loops = Vec::new();
    for (name, region) in [(tie, &activ), ("Metal1", &metal)] {
        let found = ring_loop(region, centres, width);
        match &found {
            Some(_) => out.pass(format!("{name} closes a ring at least {width} nm wide around {count}")),
            None => {
                let cause = match widest_ring(region, centres, width) {
                    Some(w) => format!("the widest closed one is {w} nm wide"),
                    None => "none is closed".into(),
                };
                out.fail(format!("{name} forms no closed ring {width} nm wide around the {count}; {cause}"));
            }
        }
        loops.push(found);
    }
    let metal_loop = loops.pop().flatten();
    let activ_loop = loops.pop().flatten();

    // ring tied to ground
    let ground = &record.ground;
    if let Some(ring) = &metal_loop {
        let (x, y) = (ring.point.0.div_euclid(2), ring.point.1.div_euclid(2));
        let net = nets.name_at(&Rect::new(x, y, x + 1, y + 1), "the ring's Metal1");
        if net == Ok(Some(ground.clone())) {
            out.pass(format!("the ring's Metal1 is on {ground}"));
        } else {
            out.fail(format!("{}, not on {ground}", on("the ring's Metal1", &net)));
        }
    }

    // contact rows along the sides of the Activ loop
    if let Some(ring) = &activ_loop {
        match ring.inner {
            Some(inner) => {
                let own_metal = metal_loop.as_ref().map(|m| metal.part(&m.part));
                contact_rows(&mut out, tie, &inner, &activ.part(&ring.part), own_metal.as_ref(), &doubled(CONT));
            }
            None => out.fail(format!("the ring of {tie} has no hole around the {noun}s")),
        }
    }

    // well under the tie and the devices
    if let (true, Some(ring)) = (well, &activ_loop) {
        let nwell = Region::from_rects(&doubled(NWELL));
        let tie_region = activ.part(&ring.part);
        let outside = tie_region.total_area() - tie_region.intersect(&nwell).total_area();
        if outside == 0 {
            out.pass("the ring's Activ lies inside NWell".into());
        } else {
            out.fail(format!("{:.3} um2 of the ring's Activ lies outside NWell", outside as f64 / 4e6));
        }
        let held = nwell.component_at(ring.point.0, ring.point.1).map(|part| {
            let piece = nwell.part(&part);
            centres.iter().filter(|c| piece.contains(c.0, c.1)).count()
        });
        match held {
            Some(n) if n == centres.len() => out.pass(format!("the ring's NWell holds all {count}")),
            Some(n) => out.fail(format!("the ring's NWell holds {n} of the {count}, the others sit in a well the ring does not tie")),
            None => out.fail("the ring's Activ has no NWell under it".into()),
        }
    }
    out
}

// ------------------------------------------------------------------------------
// Entry
// ------------------------------------------------------------------------------

pub fn run(cell: &str, gds: &Path, record: &Path) -> Result<Vec<Outcome>, String> {
    let record = record::read(record, cell)?;
    let mut layers = match record.kind {
        Kind::Hbt => vec![EMWIND, TRANS, CONT, ACTIV, PSD],
        Kind::Mos => vec![GATPOLY, CONT, ACTIV, PSD, NWELL, THICKGATEOX],
    };
    layers.extend(METALS.iter().map(|m| m.0));
    layers.extend(VIAS.iter().map(|v| v.0));
    let flat = layout::read(gds, cell, &layers)?;
    let mut nets = Nets::build(&flat);
    match record.kind {
        Kind::Hbt => {
            let (found, mut faults) = find_units(&flat, &mut nets)?;
            faults.extend(nets.faults());
            let centres: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
            let units = units(&record, &found, &faults);
            let centroid = centroid(&record, &found);
            let ring = ring(&record, &flat, &centres, "instance", &mut nets);
            Ok(vec![units, centroid, ring])
        }
        Kind::Mos => {
            let outputs: BTreeSet<String> = record.instances.iter().filter(|u| u.unit.is_some()).map(|u| u.terminal.clone()).collect();
            let (found, mut faults) = mos::find(&flat, &mut nets, &outputs)?;
            faults.extend(nets.faults());
            let centres: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
            let units = mos::units(&record, &found, &faults);
            let centroid = mos::centroid(&record, &found);
            let ring = ring(&record, &flat, &centres, "finger", &mut nets);
            Ok(vec![units, centroid, ring])
        }
    }
}

// Report lines, each with its own verdict, and whether every check passed
pub fn report(cell: &str, gds: &Path, record: &Path) -> (Vec<String>, bool) {
    match run(cell, gds, record) {
        Err(e) => (vec![format!("altis check {cell}: input: {}", e.replace('\n', " "))], false),
        Ok(outcomes) => {
            let mut out = Vec::new();
            for o in &outcomes {
                for line in &o.lines {
                    let verdict = if line.passed { "pass" } else { "FAIL" };
                    out.push(format!("altis check {cell}: {}: {verdict}: {}", o.check, line.text.replace('\n', " ")));
                }
            }
            (out, outcomes.iter().all(Outcome::passed))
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
        let mut out = Outcome::new("centroid");
        centred("unit 0", "instance", &square, 4, (0, 0), ARRAY, &mut out);
        centred("unit 0", "instance", &square[..3], 4, (0, 0), ARRAY, &mut out);
        centred("unit 0", "instance", &[], 4, (0, 0), ARRAY, &mut out);
        let verdicts: Vec<bool> = out.lines.iter().map(|l| l.passed).collect();
        assert_eq!(verdicts, [true, false, false]);
        assert!(out.lines[1].text.contains("(3 of 4 instances found)"), "{}", out.lines[1].text);
        assert!(out.lines[2].text.contains("no instance"), "{}", out.lines[2].text);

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
