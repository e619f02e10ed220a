// ==============================================================================
// check/mim.rs: MIM units from their MIM plates
// ==============================================================================

use std::collections::BTreeSet;

use super::layout::Flat;
use super::record::Record;
use super::region::Region;
use super::{centred, nm, on, Nets, Outcome, ARRAY};
use crate::geom::Rect;
use crate::tech::sg13g2::{METAL4, METAL5, MIM, TOPMETAL1, TOPVIA1, VIA3, VIA4, VMIM};
use crate::tech::Layer;

// Coordinates are doubled, so that every MIM centre is a whole number
#[derive(Clone, Debug)]
pub struct Found {
    pub centre: (i64, i64),
    size: (i64, i64),
    bottom: Result<Option<String>, String>,
    top: Result<Option<String>, String>,
}

// Layers of the network that a second side must mirror
const MIRRORED: [(Layer, &str); 8] = [
    (MIM,       "MIM"),
    (VMIM,      "Vmim"),
    (TOPMETAL1, "TopMetal1"),
    (TOPVIA1,   "TopVia1"),
    (METAL5,    "Metal5"),
    (VIA4,      "Via4"),
    (METAL4,    "Metal4"),
    (VIA3,      "Via3"),
];

// Units from their MIM plates, the bottom plate being the Metal5 under the
// MIM and the top plate the TopMetal1 over its Vmim cuts
pub fn find(flat: &Flat, nets: &mut Nets) -> Result<(Vec<Found>, Vec<String>), String> {
    let pieces = flat.on(MIM);
    if pieces.is_empty() {
        return Err("the cell holds no MIM".into());
    }
    let mut faults = Vec::new();
    let plates = Region::from_rects(pieces);
    let mut out = Vec::new();
    for part in plates.components() {
        let Some(mim) = plates.bbox(part.iter().copied()) else { continue };
        let centre = (mim.x0 + mim.x1, mim.y0 + mim.y1);
        if plates.area(&part) != mim.width() * mim.height() {
            faults.push(format!("the MIM around {} is not a rectangle", nm(centre)));
            continue;
        }
        let cuts: Vec<Rect> = flat.on(VMIM).iter().filter(|c| mim.holds(c)).copied().collect();
        let top = match cuts.split_first() {
            None => Err("top plate has no Vmim cut".to_string()),
            Some((first, rest)) => {
                let name = nets.name_on(TOPMETAL1, first, "top plate");
                match rest.iter().find(|c| nets.name_on(TOPMETAL1, c, "top plate") != name) {
                    Some(_) => Err("top plate cuts lie on different nets".to_string()),
                    None => name,
                }
            }
        };
        out.push(Found { centre, size: (mim.width(), mim.height()), bottom: nets.name_on(METAL5, &mim, "bottom plate"), top });
    }
    Ok((out, faults))
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

pub fn units(record: &Record, found: &[Found], faults: &[String]) -> Outcome {
    let mut out = Outcome::new("units");
    for fault in faults {
        out.fail(fault.clone());
    }
    for u in &record.instances {
        let at = (2 * u.origin.0, 2 * u.origin.1);
        let Some(f) = found.iter().find(|f| f.centre == at) else {
            out.fail(format!("recorded unit {:?} has no MIM centred at {}", u.grid, nm(at)));
            continue;
        };
        let here = format!("unit {:?} at {}", u.grid, nm(at));
        let size = u.mim.unwrap_or(record.window);
        if f.size != size {
            out.fail(format!("{here}: MIM {} by {} nm, the record gives {} by {} nm", f.size.0, f.size.1, size.0, size.1));
        }
        if f.bottom != Ok(Some(u.terminal.clone())) {
            out.fail(format!("{here}: {}, the record gives {}", on("bottom plate", &f.bottom), u.terminal));
        }
        let top = u.top.clone().unwrap_or_default();
        if f.top != Ok(Some(top.clone())) {
            out.fail(format!("{here}: {}, the record gives {top}", on("top plate", &f.top)));
        }
    }
    for f in found {
        if !record.instances.iter().any(|u| (2 * u.origin.0, 2 * u.origin.1) == f.centre) {
            out.fail(format!("MIM at {} is not in the record", nm(f.centre)));
        }
    }
    if out.lines.is_empty() {
        out.pass(format!(
            "{} units and dummies at their recorded centres and sizes, units {} by {} nm, with both plates on their recorded terminals",
            found.len(),
            record.window.0,
            record.window.1
        ));
    }
    out
}

// Sum of the outermost doubled centres, the form that `centred` takes
fn middle(points: &[(i64, i64)]) -> Option<(i64, i64)> {
    let xs = points.iter().map(|p| p.0);
    let ys = points.iter().map(|p| p.1);
    Some((xs.clone().min()? + xs.max()?, ys.clone().min()? + ys.max()?))
}

// Each side's centre is taken from the dummy ring: x from the dummies of
// the outer rows that stand over the side's columns, y from the dummies of
// the outer columns beside its rows, corners left out. An array without
// dummies falls back on the middle of the side's outermost wired units.
fn side_centre(record: &Record, found: &[Found], side: usize, axis: i64) -> Option<(i64, i64)> {
    let side_of = |c: (i64, i64)| usize::from(record.sides == 2 && 2 * c.0 > axis);
    let all: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
    let (x_lo, x_hi) = (all.iter().map(|c| c.0).min()?, all.iter().map(|c| c.0).max()?);
    let (y_lo, y_hi) = (all.iter().map(|c| c.1).min()?, all.iter().map(|c| c.1).max()?);
    let dummies: Vec<(i64, i64)> = found
        .iter()
        .filter(|f| f.bottom == Ok(Some(record.ground.clone())))
        .map(|f| f.centre)
        .filter(|&c| side_of(c) == side)
        .collect();
    let rows: Vec<(i64, i64)> =
        dummies.iter().copied().filter(|c| (c.1 == y_lo || c.1 == y_hi) && c.0 != x_lo && c.0 != x_hi).collect();
    let cols: Vec<(i64, i64)> =
        dummies.iter().copied().filter(|c| (c.0 == x_lo || c.0 == x_hi) && c.1 != y_lo && c.1 != y_hi).collect();
    if let (Some(x), Some(y)) = (middle(&rows), middle(&cols)) {
        return Some((x.0, y.1));
    }
    let wired: Vec<(i64, i64)> = found
        .iter()
        .filter(|f| matches!(&f.bottom, Ok(Some(n)) if *n != record.ground))
        .map(|f| f.centre)
        .filter(|&c| side_of(c) == side)
        .collect();
    middle(&wired)
}

// Every group about the centre of its own side; with two sides, the axis
// halfway between the outermost MIMs parts them
pub fn centroid(record: &Record, found: &[Found]) -> Outcome {
    let mut out = Outcome::new("centroid");
    let all: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
    let Some((axis, _)) = middle(&all) else {
        out.fail("no MIM is a unit".into());
        return out;
    };
    let side_of = |c: (i64, i64)| usize::from(record.sides == 2 && 2 * c.0 > axis);
    let per_side = record.groups.len() / record.sides;
    for (g, &size) in record.groups.iter().enumerate() {
        let side = g / per_side.max(1);
        let terminals: BTreeSet<&str> =
            record.instances.iter().filter(|u| u.group == Some(g)).map(|u| u.terminal.as_str()).collect();
        let members: Vec<(i64, i64)> = found
            .iter()
            .filter(|f| matches!(&f.bottom, Ok(Some(n)) if terminals.contains(n.as_str())))
            .map(|f| f.centre)
            .collect();
        let stray = members.iter().filter(|&&c| side_of(c) != side).count();
        if stray > 0 {
            out.fail(format!("group {g}: {stray} of its units lie on the other side of the axis"));
            continue;
        }
        let Some(centre) = side_centre(record, found, side, axis) else {
            out.fail(format!("group {g}: side {side} has no wired unit"));
            continue;
        };
        let about = if record.sides == 2 { format!("the centre of side {side}") } else { ARRAY.to_string() };
        centred(&format!("group {g}"), "unit", &members, size, centre, &about, &mut out);
    }
    out
}

// The drawn network of side 1 is the mirror image of side 0's about the axis
// halfway between the outermost MIMs, layer by layer; pins and the ring are
// not part of it
pub fn mirror(record: &Record, flat: &Flat, found: &[Found]) -> Option<Outcome> {
    if record.sides != 2 {
        return None;
    }
    let mut out = Outcome::new("mirror");
    let all: Vec<(i64, i64)> = found.iter().map(|f| f.centre).collect();
    let Some((axis, _)) = middle(&all) else {
        out.fail("no MIM is a unit".into());
        return Some(out);
    };
    for (layer, name) in MIRRORED {
        let doubled: Vec<Rect> = flat.on(layer).iter().map(|r| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1)).collect();
        let flipped: Vec<Rect> = doubled.iter().map(|r| Rect::new(axis - r.x1, r.y0, axis - r.x0, r.y1)).collect();
        let (drawn, image) = (Region::from_rects(&doubled), Region::from_rects(&flipped));
        let odd = drawn.subtract(&image).total_area() + image.subtract(&drawn).total_area();
        if odd > 0 {
            out.fail(format!("{name} is no mirror image about x = {:.1} nm, {:.3} um2 differ", axis as f64 / 4.0, odd as f64 / 4e6));
        }
    }

    // each net of side 0 has its twin at the mirror image of its units
    let flip = |c: (i64, i64)| (axis - c.0, c.1);
    let on = |name: &str, top: bool| -> BTreeSet<(i64, i64)> {
        found
            .iter()
            .filter(|f| if top { &f.top } else { &f.bottom } == &Ok(Some(name.to_string())))
            .map(|f| f.centre)
            .collect()
    };
    let tops: BTreeSet<&str> = record.instances.iter().filter_map(|i| i.top.as_deref()).collect();
    for (a, b) in &record.twins {
        let top = tops.contains(a.as_str());
        let image: BTreeSet<(i64, i64)> = on(a, top).into_iter().map(flip).collect();
        let twin = on(b, top);
        if image.is_empty() || image != twin {
            out.fail(format!("{b} is not on the mirror image of the units on {a}"));
        }
    }
    if out.lines.is_empty() {
        out.pass(format!(
            "{} layers and {} twin nets of side 1 are the mirror image of side 0",
            MIRRORED.len(),
            record.twins.len()
        ));
    }
    Some(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::record::parse;

    // One unit a side at x = 0 and 30000 nm, each with a dummy outside it
    fn record() -> Record {
        let mut text = String::from(
            "cell = \"a\"\nprimitive = \"CapArray\"\ndevice = \"cap_cmim\"\norigin = \"MIM centre\"\nground = \"VSS\"\n\
             groups = [1, 1]\ninstances = 1\ngrid = [4, 1]\npitch_nm = [15000, 0]\nring_kind = \"psub\"\n\
             ring_width_nm = 600\nsides = 2\nunit_nm = [1000, 1000]\ntwins = [[\"BP\", \"BN\"], [\"TP\", \"TN\"]]\n",
        );
        for (x, (unit, terminal, top)) in
            [("\"dummy\"", "VSS", "VSS"), ("0", "BP", "TP"), ("1", "BN", "TN"), ("\"dummy\"", "VSS", "VSS")].iter().enumerate()
        {
            text.push_str(&format!(
                "\n[[instance]]\ngrid = [{x}, 0]\norigin_nm = [{}, 0]\norientation = \"R0\"\nmim_nm = [1000, 1000]\n\
                 top = \"{top}\"\nunit = {unit}\ngroup = {unit}\nterminal = \"{terminal}\"\nrule = \"row\"\n",
                15000 * x as i64 - 15000
            ));
        }
        parse(&text, "a").unwrap()
    }

    fn unit(x: i64, bottom: &str, top: &str) -> Found {
        Found { centre: (2 * x, 0), size: (1000, 1000), bottom: Ok(Some(bottom.into())), top: Ok(Some(top.into())) }
    }

    fn units(shift: [i64; 2]) -> Vec<Found> {
        vec![unit(-15000, "VSS", "VSS"), unit(shift[0], "BP", "TP"), unit(15000 + shift[1], "BN", "TN"), unit(30000, "VSS", "VSS")]
    }

    #[test]
    fn sides_centred_on_their_own_units() {
        let out = centroid(&record(), &units([0, 0]));
        assert!(out.passed(), "{:?}", out.lines);
        assert!(out.lines[1].text.contains("off the centre of side 1"), "{}", out.lines[1].text);
    }

    // The middle unit of three a side moved: 15 nm moves the group 5 nm,
    // at the limit, and 20 nm past it, on either side
    #[test]
    fn middle_unit_moved_on_either_side() {
        let mut rec = record();
        rec.groups = vec![3, 3];
        for side in 0..2 {
            for (by, verdict) in [(15, true), (20, false)] {
                let mut found = units([0, 0]);
                let (mid, last) = if side == 0 { (2500, 5000) } else { (12500, 10000) };
                let (bottom, top) = if side == 0 { ("BP", "TP") } else { ("BN", "TN") };
                found.push(unit(mid + by, bottom, top));
                found.push(unit(last, bottom, top));
                let twin = if side == 0 { (12500, 10000, "BN", "TN") } else { (2500, 5000, "BP", "TP") };
                found.push(unit(twin.0, twin.2, twin.3));
                found.push(unit(twin.1, twin.2, twin.3));
                let out = centroid(&rec, &found);
                let line = &out.lines[side];
                assert_eq!(line.passed, verdict, "side {side}, {by} nm: {}", line.text);
                assert!(out.lines[1 - side].passed, "{}", out.lines[1 - side].text);
            }
        }
    }

    #[test]
    fn group_across_the_axis_fails() {
        let mut found = units([0, 0]);
        found[2].bottom = Ok(Some("BP".into()));
        let out = centroid(&record(), &found);
        assert!(out.lines.iter().any(|l| !l.passed && l.text.contains("group 0: 1 of its units lie on the other side")), "{:?}", out.lines);
    }

    // One side of two by two units in a ring of twelve dummies on a 1000 nm
    // pitch, the units at (1..2, 1..2); `shear` moves the upper row
    fn ringed(shear: i64) -> Vec<Found> {
        let mut out = Vec::new();
        for row in 0..4i64 {
            for col in 0..4i64 {
                let active = (1..3).contains(&row) && (1..3).contains(&col);
                let x = 1000 * col + if active && row == 2 { shear } else { 0 };
                let mut f = unit(x, if active { "B" } else { "VSS" }, if active { "T" } else { "VSS" });
                f.centre.1 = 2 * 1000 * row;
                out.push(f);
            }
        }
        out
    }

    // The upper row moved 100 nm moves the group 50 nm from the centre of
    // the dummy ring, though the wired units alone stay symmetric about
    // their own middle
    #[test]
    fn sheared_row_against_the_dummy_ring() {
        let mut rec = record();
        rec.sides = 1;
        rec.groups = vec![4];
        for i in rec.instances.iter_mut().filter(|i| i.unit.is_some()) {
            i.terminal = "B".into();
            i.group = Some(0);
        }
        assert!(centroid(&rec, &ringed(0)).passed());
        let out = centroid(&rec, &ringed(100));
        assert!(out.lines[0].text.starts_with("group 0 centroid is 50.0 nm in x"), "{}", out.lines[0].text);
        let out = centroid(&rec, &ringed(-100));
        assert!(out.lines[0].text.starts_with("group 0 centroid is -50.0 nm in x"), "{}", out.lines[0].text);
    }

    // BN placed where BP's twin should not be: the layers still mirror
    #[test]
    fn twin_on_another_unit_fails() {
        let rec = record();
        let mims = [(MIM, Rect::new(-500, -500, 500, 500)), (MIM, Rect::new(14500, -500, 15500, 500))];
        let mut found = units([0, 0]);
        found.push(unit(5000, "BQ", "TP"));
        found.push(unit(10000, "BN2", "TN"));
        assert!(mirror(&rec, &flat(&mims), &found).unwrap().passed());
        found[2].bottom = Ok(Some("BN2".into()));
        found[5].bottom = Ok(Some("BN".into()));
        let out = mirror(&rec, &flat(&mims), &found).unwrap();
        assert!(!out.passed());
        assert!(out.lines.iter().any(|l| l.text == "BN is not on the mirror image of the units on BP"), "{:?}", out.lines);
    }

    fn flat(rects: &[(Layer, Rect)]) -> Flat {
        let mut f = Flat::default();
        for (layer, r) in rects {
            f.shapes.entry(*layer).or_default().push(*r);
        }
        f
    }

    #[test]
    fn mirror_of_wires_both_ways() {
        let rec = record();
        let found = units([0, 0]);
        let mims = [(MIM, Rect::new(-500, -500, 500, 500)), (MIM, Rect::new(14500, -500, 15500, 500))];
        let wires = [(METAL4, Rect::new(-3000, 0, 200, 300)), (METAL4, Rect::new(14800, 0, 18000, 300))];
        let good: Vec<(Layer, Rect)> = mims.iter().chain(wires.iter()).copied().collect();
        assert!(mirror(&rec, &flat(&good), &found).unwrap().passed());
        for extra in [Rect::new(-3000, 1000, 0, 1300), Rect::new(15000, 1000, 18000, 1300)] {
            let mut drawn = good.clone();
            drawn.push((METAL4, extra));
            let out = mirror(&rec, &flat(&drawn), &found).unwrap();
            assert!(!out.passed());
            assert!(out.lines[0].text.starts_with("Metal4 is no mirror image about x = 7500.0 nm, 1.800 um2 differ"), "{}", out.lines[0].text);
        }
        let mut single = rec.clone();
        single.sides = 1;
        assert!(mirror(&single, &flat(&good), &found).is_none());
    }
}
