// ==============================================================================
// check/npn.rs: npn13G2 units from their emitter windows
// ==============================================================================

use std::collections::{BTreeMap, BTreeSet};

use super::layout::Flat;
use super::record::{Record, ORIENTATIONS};
use super::region::Region;
use super::{centred, nm, on, Nets, Outcome, ARRAY};
use crate::geom::Rect;
use crate::tech::sg13g2::{ACTIV, CONT, EMWIND, TRANS};

// Coordinates are doubled, so that every window centre is a whole number.
// The quarter turn is read from the side of the window that the collector
// contacts lie on, up for R0.
#[derive(Clone, Debug)]
pub struct Found {
    pub centre: (i64, i64),
    size: (i64, i64),
    turns: Result<u8, String>,
    collector: Result<Option<String>, String>,
    base: Result<Option<String>, String>,
    emitter: Result<Option<String>, String>,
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
pub fn find(flat: &Flat, nets: &mut Nets) -> Result<(Vec<Found>, Vec<String>), String> {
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

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

pub fn units(record: &Record, found: &[Found], faults: &[String]) -> Outcome {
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
        if f.emitter != Ok(Some(record.emitter.clone())) {
            out.fail(format!("{here}: {}, not on {}", on("emitter", &f.emitter), record.emitter));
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

// Every group, and every unit of several instances, about the middle of the
// outermost emitter windows
pub fn centroid(record: &Record, found: &[Found]) -> Outcome {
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
    // units that share a terminal are held together, as the layout cannot
    // tell them apart
    if per_unit > 1 {
        let mut units: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
        for i in &record.instances {
            if let Some(u) = i.unit {
                units.entry(i.terminal.as_str()).or_default().insert(u);
            }
        }
        let mut sets: Vec<(&str, BTreeSet<usize>)> = units.into_iter().collect();
        sets.sort_by_key(|(_, members)| members.first().copied());
        for (terminal, members) in sets {
            let names: Vec<String> = members.iter().map(|u| u.to_string()).collect();
            let what = match names.as_slice() {
                [one] => format!("unit {one} on {terminal}"),
                _ => format!("units {} on {terminal}", names.join(", ")),
            };
            let size = per_unit * members.len();
            centred(&what, "instance", &reached(&BTreeSet::from([terminal])), size, centre, ARRAY, &mut out);
        }
    }
    out
}

