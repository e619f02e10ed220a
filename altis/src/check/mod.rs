// ==============================================================================
// check/mod.rs: nets, ring check, report and entry of altis check
// ==============================================================================

pub mod layout;
pub mod mim;
pub mod mos;
pub mod npn;
pub mod record;
pub mod region;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::geom::{Rect, GRID};
use crate::tech::sg13g2::*;
use crate::tech::Layer;
use layout::Flat;
use record::{Kind, Record};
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
// Nets
// ------------------------------------------------------------------------------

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
        self.net_on(METAL1, area, what)
    }

    fn net_on(&mut self, metal: Layer, area: &Rect, what: &str) -> Result<Net, String> {
        let hits: Vec<usize> =
            (0..self.shapes.len()).filter(|&k| self.shapes[k].0 == metal && self.shapes[k].1.overlaps(area)).collect();
        let mut roots: Vec<usize> = hits.into_iter().map(|k| self.root(k)).collect();
        roots.sort();
        roots.dedup();
        let layer = lef_name(metal).unwrap_or("metal");
        match roots.as_slice() {
            [] => Err(format!("{what} has no {layer}")),
            [root] => match self.names.get(root) {
                None => Ok(Net { root: *root, name: None }),
                Some(names) if names.len() == 1 => Ok(Net { root: *root, name: names.iter().next().cloned() }),
                Some(names) => Err(format!("{what} is on a net of pins {}", names.iter().cloned().collect::<Vec<_>>().join(" and "))),
            },
            _ => Err(format!("{what} meets {} separate {layer} nets", roots.len())),
        }
    }

    fn name_at(&mut self, area: &Rect, what: &str) -> Result<Option<String>, String> {
        self.net_at(area, what).map(|net| net.name)
    }

    fn name_on(&mut self, metal: Layer, area: &Rect, what: &str) -> Result<Option<String>, String> {
        self.net_on(metal, area, what).map(|net| net.name)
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
// Shared by the device checks
// ------------------------------------------------------------------------------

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

// ------------------------------------------------------------------------------
// Ring
// ------------------------------------------------------------------------------

// Stretches from `from` to `to` left without a contact, each as its start
// and end, in order
fn stretches(spans: &mut [(i64, i64)], from: i64, to: i64) -> Vec<(i64, i64)> {
    spans.sort();
    let mut at = from;
    let mut out = Vec::new();
    for &(a, b) in spans.iter() {
        if a > at && at < to {
            out.push((at, a.min(to)));
        }
        at = at.max(b);
    }
    if to > at {
        out.push((at, to));
    }
    out
}

// Longest of the stretches, as its length and start
fn longest(stretches: &[(i64, i64)], from: i64) -> (i64, i64) {
    stretches.iter().map(|&(a, b)| (b - a, a)).fold((0, from), |worst, s| if s.0 > worst.0 { s } else { worst })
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

// Sides of a ring as deep as the tie covers them along the whole hole. Each
// band runs the full outer length, so that a corner square lies in the two
// bands that meet there.
struct Sides {
    inner: Rect,
    outer: Rect,
    bands: [Rect; 4],
}

#[derive(Debug, PartialEq)]
struct Run {
    from: i64,
    to: i64,
    along_x: bool,
    tied: (bool, bool),
}

impl Sides {
    fn of(inner: &Rect, activ: &Region) -> Option<Sides> {
        let [bottom, top, left, right] = activ.side_depths(inner);
        if [bottom, top, left, right].contains(&0) {
            return None;
        }
        let i = *inner;
        let o = Rect::new(i.x0 - left, i.y0 - bottom, i.x1 + right, i.y1 + top);
        let bands = [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, o.y0, i.x0, o.y1),
            Rect::new(i.x1, o.y0, o.x1, o.y1),
        ];
        Some(Sides { inner: i, outer: o, bands })
    }

    // lower-left, lower-right, upper-left, upper-right
    fn corners(&self) -> [Rect; 4] {
        let (i, o) = (self.inner, self.outer);
        [
            Rect::new(o.x0, o.y0, i.x0, i.y0),
            Rect::new(i.x1, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, i.x0, o.y1),
            Rect::new(i.x1, i.y1, o.x1, o.y1),
        ]
    }

    // Run of a side along its axis, between the corner squares at its ends,
    // with whether each end is tied. A corner square that holds a whole tied
    // contact is tied by the row of the crossing side, so the run starts at
    // its edge. An empty corner is reached from the centre line of the
    // crossing side, as the two rows then share it.
    fn run(&self, side: usize, tied: [bool; 4]) -> Run {
        let (i, o) = (self.inner, self.outer);
        let [low_left, low_right, high_left, high_right] = tied;
        let end = |tied: bool, edge: i64, middle: i64| if tied { edge } else { middle };
        let (low, high) = match side {
            0 => (low_left, low_right),
            1 => (high_left, high_right),
            2 => (low_left, high_left),
            _ => (low_right, high_right),
        };
        let (from, to) = match side {
            0 | 1 => (end(low, i.x0, (o.x0 + i.x0) / 2), end(high, i.x1, (i.x1 + o.x1) / 2)),
            _ => (end(low, i.y0, (o.y0 + i.y0) / 2), end(high, i.y1, (i.y1 + o.y1) / 2)),
        };
        Run { from, to, along_x: side < 2, tied: (low, high) }
    }
}

// Every contact of a side under the ring's tie and Metal1, and no stretch
// of a side's run without one. Every tied contact centred in a side's band
// counts, in as many rows as the side holds, projected onto the side.
fn contact_rows(out: &mut Outcome, tie: &str, sides: &Sides, activ: &Region, metal: Option<&Region>, contacts: &[Rect]) {
    let tied = |c: &Rect| activ.covers(c) && metal.is_none_or(|m| m.covers(c));
    let corners = sides.corners();
    let held = corners.map(|corner| contacts.iter().any(|c| tied(c) && corner.holds(c)));
    let limit = 2 * CONTACT_SPACING_LIMIT;
    let mut ring_contacts = BTreeSet::new();
    let mut bare_sides = 0;
    for (k, (side, band)) in SIDES.iter().zip(sides.bands).enumerate() {
        let mine: Vec<&Rect> = contacts.iter().filter(|c| c.overlaps(&band)).collect();
        let run = sides.run(k, held);
        let (from, to) = (run.from, run.to);
        let mut spans: Vec<(i64, i64)> = mine
            .iter()
            .filter(|c| centred_in(&band, c) && tied(c))
            .map(|c| if run.along_x { (c.x0, c.x1) } else { (c.y0, c.y1) })
            .filter(|&(a, b)| a < to && from < b)
            .collect();
        let count = spans.len();
        let all = stretches(&mut spans, from, to);

        // a stretch that reaches a tied corner square is a lead
        let lead_at = |s: &(i64, i64)| (s.0 == from && run.tied.0) || (s.1 == to && run.tied.1);
        let (leads, gaps): (Vec<(i64, i64)>, Vec<(i64, i64)>) = if count == 0 { (Vec::new(), all) } else { all.into_iter().partition(lead_at) };
        let axis = if run.along_x { "x" } else { "y" };
        let (gap, at) = longest(&gaps, from);
        let (lead, lead_from) = longest(&leads, from);
        if gap > limit {
            out.fail(format!(
                "{side} side: {} nm without a contact from {axis} = {} nm, limit Cnt.b + {GRID} nm = {CONTACT_SPACING_LIMIT} nm",
                gap as f64 / 2.0,
                at as f64 / 2.0
            ));
        }
        if lead > limit {
            out.fail(format!(
                "{side} side: {} nm without a contact next to a corner square from {axis} = {} nm, limit Cnt.b + {GRID} nm = {CONTACT_SPACING_LIMIT} nm",
                lead as f64 / 2.0,
                lead_from as f64 / 2.0
            ));
        }
        if gap <= limit && lead <= limit {
            let ends = if lead > 0 { format!(", {} nm next to a corner square", lead as f64 / 2.0) } else { String::new() };
            out.pass(format!("{side} side: {count} contacts, longest stretch {} nm{ends}", gap as f64 / 2.0));
        }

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

fn centred_in(band: &Rect, c: &Rect) -> bool {
    let (x, y) = (c.x0 + c.x1, c.y0 + c.y1);
    2 * band.x0 <= x && x <= 2 * band.x1 && 2 * band.y0 <= y && y <= 2 * band.y1
}

// A substrate tie inside an n-well ties the well, not the substrate
fn no_well_under(out: &mut Outcome, tie: &str, sides: Option<&Sides>, activ: &Region, nwell: &Region) {
    let welled = activ.intersect(nwell);
    let total = welled.total_area();
    if total == 0 {
        out.pass(format!("no part of the ring's {tie} lies in NWell"));
        return;
    }
    let um2 = |area: i64| format!("{:.3} um2", area as f64 / 4e6);
    let mut named = false;
    let bands: &[Rect] = sides.map_or(&[], |s| &s.bands);
    for (side, band) in SIDES.iter().zip(bands) {
        let area = welled.intersect(&Region::from_rects(&[*band])).total_area();
        if area > 0 {
            named = true;
            out.fail(format!("{side} side: {} of the ring's {tie} lies in NWell, where it ties no substrate", um2(area)));
        }
    }
    if !named {
        out.fail(format!("{} of the ring's {tie} lies in NWell, where it ties no substrate", um2(total)));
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
    let nwell = Region::from_rects(&doubled(NWELL));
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
        let tie_region = activ.part(&ring.part);
        let sides = ring.inner.and_then(|inner| Sides::of(&inner, &tie_region));
        match (&ring.inner, &sides) {
            (Some(_), Some(found)) => {
                let own_metal = metal_loop.as_ref().map(|m| metal.part(&m.part));
                contact_rows(&mut out, tie, found, &tie_region, own_metal.as_ref(), &doubled(CONT));
            }
            (Some(_), None) => out.fail(format!("a side of the ring of {tie} does not run the whole length of the hole")),
            (None, _) => out.fail(format!("the ring of {tie} has no hole around the {noun}s")),
        }
        if !well {
            no_well_under(&mut out, tie, sides.as_ref(), &tie_region, &nwell);
        }
    }

    // well under the tie and the devices
    if let (true, Some(ring)) = (well, &activ_loop) {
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
        Kind::Hbt => vec![EMWIND, TRANS, CONT, ACTIV, PSD, NWELL],
        Kind::Mos => vec![GATPOLY, CONT, ACTIV, PSD, NWELL, THICKGATEOX],
        Kind::Mim => vec![MIM, VMIM, CONT, ACTIV, PSD, NWELL],
    };
    layers.extend(METALS.iter().map(|m| m.0));
    layers.extend(VIAS.iter().map(|v| v.0));
    let flat = layout::read(gds, cell, &layers)?;
    let mut nets = Nets::build(&flat);
    let mut mirror = None;
    let (noun, centres, units, centroid) = match record.kind {
        Kind::Hbt => {
            let (found, mut faults) = npn::find(&flat, &mut nets)?;
            faults.extend(nets.faults());
            let centres: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
            ("instance", centres, npn::units(&record, &found, &faults), npn::centroid(&record, &found))
        }
        Kind::Mos => {
            let outputs: BTreeSet<String> = record.instances.iter().filter(|u| u.unit.is_some()).map(|u| u.terminal.clone()).collect();
            let (found, mut faults) = mos::find(&flat, &mut nets, &outputs)?;
            faults.extend(nets.faults());
            let centres: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
            ("finger", centres, mos::units(&record, &found, &faults), mos::centroid(&record, &found))
        }
        Kind::Mim => {
            let (found, mut faults) = mim::find(&flat, &mut nets)?;
            faults.extend(nets.faults());
            let centres: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
            mirror = mim::mirror(&record, &flat, &found);
            ("unit", centres, mim::units(&record, &found, &faults), mim::centroid(&record, &found))
        }
    };
    let ring = ring(&record, &flat, &centres, noun, &mut nets);
    let mut outcomes = vec![units, centroid, ring];
    outcomes.extend(mirror);
    Ok(outcomes)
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
        let found = stretches(&mut spans, 150, 700);
        assert_eq!(found, [(260, 300), (460, 640)]);
        assert_eq!(longest(&found, 150), (180, 460));
        let mut spans = vec![(100, 260), (300, 460)];
        let found = stretches(&mut spans, 0, 900);
        assert_eq!(found, [(0, 100), (260, 300), (460, 900)]);
        assert_eq!(longest(&found, 0), (440, 460));
        assert_eq!(stretches(&mut [], 0, 900), [(0, 900)]);
        assert_eq!(longest(&[], 0), (0, 0));

        // the longer first and last, in both orders
        assert_eq!(longest(&[(0, 300), (400, 500)], 0), (300, 0));
        assert_eq!(longest(&[(0, 100), (400, 700)], 0), (300, 400));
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

    // a 600 nm frame around a 10 by 8 um hole, its corners tied or empty
    #[test]
    fn side_runs_end_at_tied_corners() {
        let activ = Region::from_rects(&Rect::new(0, 0, 11200, 9200).frame(600));
        let sides = Sides::of(&Rect::new(600, 600, 10600, 8600), &activ).unwrap();
        let run = |from, to, along_x, tied| Run { from, to, along_x, tied };
        assert_eq!(sides.run(0, [true; 4]), run(600, 10600, true, (true, true)));
        assert_eq!(sides.run(1, [true, true, false, true]), run(300, 10600, true, (false, true)));
        assert_eq!(sides.run(2, [false, true, true, true]), run(300, 8600, false, (false, true)));
        assert_eq!(sides.run(3, [true, true, true, false]), run(600, 8900, false, (true, false)));
        assert!(Sides::of(&Rect::new(600, 600, 11300, 8600), &activ).is_none());
    }

    #[test]
    fn touching_needs_a_shared_edge() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(touching(&a, &Rect::new(100, 50, 200, 150)));
        assert!(!touching(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!touching(&a, &Rect::new(105, 0, 200, 100)));
    }
}
