// ==============================================================================
// check/mos.rs: MOS fingers from their gates, traced to the pins
// ==============================================================================

use std::collections::{BTreeMap, BTreeSet};

use super::layout::Flat;
use super::record::Record;
use super::region::Region;
use super::{centred, nm, on, Net, Nets, Outcome, ARRAY};
use crate::geom::Rect;
use crate::tech::sg13g2::{ACTIV, CONT, GATPOLY, NWELL, PSD, THICKGATEOX};
use crate::tech::Layer;

// Centres are doubled, as for the emitter windows. The inner strip lies
// between the two fingers of an island.
#[derive(Clone, Debug)]
pub struct Finger {
    pub centre: (i64, i64),
    pub size: (i64, i64),
    pub model: Result<String, String>,
    pub head_above: Result<bool, String>,
    pub gate: Result<Net, String>,
    pub inner: Result<Net, String>,
    pub outer: Result<Net, String>,
    pub source: Result<Net, String>,
    pub drain: Result<Net, String>,
    pub terminal: Result<String, String>,
    pub series: bool,
}

// parts of a region, by cell
struct Parts {
    region: Region,
    parts: Vec<Vec<usize>>,
    of: BTreeMap<usize, usize>,
}

impl Parts {
    fn new(region: Region) -> Parts {
        let parts = region.components();
        let of = parts.iter().enumerate().flat_map(|(p, cells)| cells.iter().map(move |&c| (c, p))).collect();
        Parts { region, parts, of }
    }

    // part wholly under a rectangle
    fn under(&self, r: &Rect) -> Option<usize> {
        if !self.region.covers(r) {
            return None;
        }
        self.region.cell_at(r.x0, r.y0).and_then(|c| self.of.get(&c).copied())
    }

    fn bbox(&self, part: usize) -> Option<Rect> {
        self.region.bbox(self.parts[part].iter().copied())
    }
}

fn doubled_centre(r: &Rect) -> (i64, i64) {
    (r.x0 + r.x1, r.y0 + r.y1)
}

// one net for all contacts
fn terminal_net(nets: &mut Nets, contacts: &[Rect], what: &str) -> Result<Net, String> {
    let first = contacts.first().ok_or_else(|| format!("{what} has no contact"))?;
    let net = nets.net_at(first, what)?;
    for c in &contacts[1..] {
        if nets.net_at(c, what)?.root != net.root {
            return Err(format!("{what} contacts lie on different nets"));
        }
    }
    Ok(net)
}

// layer that marks the model
struct Mark<'a> {
    region: Region,
    rects: &'a [Rect],
}

impl<'a> Mark<'a> {
    fn new(flat: &'a Flat, layer: Layer) -> Mark<'a> {
        Mark { region: Region::from_rects(flat.on(layer)), rects: flat.on(layer) }
    }

    // covers, and meets at all
    fn over(&self, gate: &Rect) -> (bool, bool) {
        (self.region.covers(gate), self.rects.iter().any(|r| r.overlaps(gate)))
    }
}

// A pmos gate lies under pSD and in NWell, an nmos gate under neither, and
// an hv gate in ThickGateOx
fn model(marks: &[Mark; 3], gate: &Rect) -> Result<String, String> {
    let [implant, well, oxide] = marks;
    let polarity = match (implant.over(gate), well.over(gate)) {
        ((true, _), (true, _)) => "pmos",
        ((false, false), (false, false)) => "nmos",
        (under_implant, in_well) => {
            let how = |(covered, met): (bool, bool), on: &str, layer: &str| match (covered, met) {
                (true, _) => format!("{on} {layer}"),
                (false, true) => format!("partly {on} {layer}"),
                (false, false) => format!("outside {layer}"),
            };
            return Err(format!(
                "gate lies {} and {}, as neither nmos nor pmos",
                how(under_implant, "under", "pSD"),
                how(in_well, "in", "NWell")
            ));
        }
    };
    let flavour = match oxide.over(gate) {
        (true, _) => "hv",
        (false, false) => "lv",
        (false, true) => return Err("gate lies partly in ThickGateOx".into()),
    };
    Ok(format!("sg13_{flavour}_{polarity}"))
}

// head above, from the gate contacts
fn head_side(gate: &Rect, contacts: &[Rect]) -> Result<bool, String> {
    if contacts.is_empty() {
        return Err("gate has no contact".into());
    }
    let above = contacts.iter().filter(|c| c.y0 >= gate.y1).count();
    let below = contacts.iter().filter(|c| c.y1 <= gate.y0).count();
    match (above, below) {
        (a, 0) if a == contacts.len() => Ok(true),
        (0, b) if b == contacts.len() => Ok(false),
        _ => Err(format!(
            "gate contacts lie {above} above, {below} below and {} beside the Activ",
            contacts.len() - above - below
        )),
    }
}

// ------------------------------------------------------------------------------
// Fingers found in the layout
// ------------------------------------------------------------------------------

// Every island of Activ holds two fingers on one inner strip between them,
// each with its outer strip beyond. Islands of other counts are reported
// rather than guessed at, as no strip is then shared by both fingers.
pub fn find(flat: &Flat, nets: &mut Nets, outputs: &BTreeSet<String>) -> Result<(Vec<Finger>, Vec<String>), String> {
    let activ = Parts::new(Region::from_rects(flat.on(ACTIV)));
    let poly = Parts::new(Region::from_rects(flat.on(GATPOLY)));
    let gates = activ.region.intersect(&poly.region);
    let gate_parts = gates.components();
    if gate_parts.is_empty() {
        return Err("the cell holds no gate, no GatPoly over Activ".into());
    }
    let mut faults = Vec::new();
    let mut by_island: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for part in &gate_parts {
        let Some(r) = gates.bbox(part.iter().copied()) else { continue };
        if gates.area(part) != r.width() * r.height() {
            faults.push(format!("the gate around {} is not a rectangle", nm(doubled_centre(&r))));
            continue;
        }
        match activ.under(&r) {
            Some(island) => by_island.entry(island).or_default().push(r),
            None => faults.push(format!("the gate at {} lies on no Activ", nm(doubled_centre(&r)))),
        }
    }

    let contacts = flat.on(CONT);
    let on_activ = |c: &Rect| flat.on(ACTIV).iter().any(|a| a.overlaps(c));
    let marks = [Mark::new(flat, PSD), Mark::new(flat, NWELL), Mark::new(flat, THICKGATEOX)];
    let mut out = Vec::new();
    for (island, mut members) in by_island {
        members.sort_by_key(|r| (r.x0, r.y0));
        let bbox = activ.bbox(island).unwrap_or(members[0]);
        let in_strip = |lo: i64, hi: i64| -> Vec<Rect> {
            contacts.iter().filter(|c| lo <= c.x0 && c.x1 <= hi && activ.under(c) == Some(island)).copied().collect()
        };
        let strips: Option<[Vec<Rect>; 3]> = match members.as_slice() {
            [left, right] => Some([in_strip(bbox.x0, left.x0), in_strip(left.x1, right.x0), in_strip(right.x1, bbox.x1)]),
            _ => None,
        };
        for (k, gate) in members.iter().enumerate() {
            let head = poly.under(gate);
            let on_head: Vec<Rect> =
                contacts.iter().filter(|c| !on_activ(c) && head.is_some() && poly.under(c) == head).copied().collect();
            let (inner, outer) = match &strips {
                Some([left, middle, right]) => {
                    let outer = if k == 0 { left } else { right };
                    (terminal_net(nets, middle, "inner strip"), terminal_net(nets, outer, "outer strip"))
                }
                None => {
                    let e = format!(
                        "the Activ island around {} holds {} gates, and the checks read islands of two fingers",
                        nm(doubled_centre(&bbox)),
                        members.len()
                    );
                    (Err(e.clone()), Err(e))
                }
            };
            out.push(Finger {
                centre: doubled_centre(gate),
                size: (gate.width(), gate.height()),
                model: model(&marks, gate),
                head_above: head_side(gate, &on_head),
                gate: terminal_net(nets, &on_head, "gate"),
                inner,
                outer,
                source: Err("not traced".into()),
                drain: Err("not traced".into()),
                terminal: Err("not traced".into()),
                series: false,
            });
        }
    }
    trace(&mut out, outputs);
    Ok((out, faults))
}

// The inner strip is the drain when it is on a pin, and also when neither
// strip is, as for a mirror finger under its cascode. A cascode finger has
// its inner strip on a net without a pin and its outer strip on an output,
// which is then its drain.
fn assign(inner: &Result<Net, String>, outer: &Result<Net, String>, outputs: &BTreeSet<String>) -> (Result<Net, String>, Result<Net, String>) {
    let output = |net: &Result<Net, String>| matches!(net, Ok(Net { name: Some(n), .. }) if outputs.contains(n));
    match inner {
        Ok(Net { name: None, .. }) if output(outer) => (outer.clone(), inner.clone()),
        _ => (inner.clone(), outer.clone()),
    }
}

// A drain on a pin gives that pin. A drain on a net without one is followed
// through the fingers whose source is on that net, one series device, to the
// pin of their drains.
fn trace(fingers: &mut [Finger], outputs: &BTreeSet<String>) {
    for f in fingers.iter_mut() {
        (f.drain, f.source) = assign(&f.inner, &f.outer, outputs);
    }
    let drains: Vec<Result<Net, String>> = fingers.iter().map(|f| f.drain.clone()).collect();
    let sources: Vec<Option<usize>> = fingers.iter().map(|f| f.source.as_ref().ok().map(|n| n.root)).collect();
    let centres: Vec<(i64, i64)> = fingers.iter().map(|f| f.centre).collect();
    for (k, f) in fingers.iter_mut().enumerate() {
        (f.terminal, f.series) = match &drains[k] {
            Err(e) => (Err(e.clone()), false),
            Ok(Net { name: Some(pin), .. }) => (Ok(pin.clone()), false),
            Ok(Net { root, name: None }) => (through(k, *root, &drains, &sources, &centres), true),
        };
    }
}

fn through(k: usize, root: usize, drains: &[Result<Net, String>], sources: &[Option<usize>], centres: &[(i64, i64)]) -> Result<String, String> {
    let shorted = |j: usize| matches!(&drains[j], Ok(d) if d.root == root);
    let above: Vec<usize> = (0..drains.len()).filter(|&j| j != k && sources[j] == Some(root) && !shorted(j)).collect();
    if above.is_empty() {
        return Err("drain on a net with no pin, and no finger has its source on it".into());
    }
    let mut pins = BTreeSet::new();
    for j in above {
        match &drains[j] {
            Ok(Net { name: Some(pin), .. }) => {
                pins.insert(pin.clone());
            }
            _ => return Err(format!("drain reaches no pin through the finger at {}", nm(centres[j]))),
        }
    }
    match pins.len() {
        1 => Ok(pins.into_iter().next().unwrap_or_default()),
        _ => Err(format!("drain reaches {} through the fingers above it", pins.into_iter().collect::<Vec<_>>().join(" and "))),
    }
}

fn pin_of(net: &Result<Net, String>) -> Result<Option<String>, String> {
    net.as_ref().map(|n| n.name.clone()).map_err(Clone::clone)
}

fn level(series: bool) -> &'static str {
    if series {
        "series"
    } else {
        "output"
    }
}

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

pub fn units(record: &Record, found: &[Finger], faults: &[String]) -> Outcome {
    let mut out = Outcome::new("units");
    for fault in faults {
        out.fail(fault.clone());
    }
    let rail = &record.ground;
    for u in &record.instances {
        let at = (2 * u.origin.0, 2 * u.origin.1);
        let Some(f) = found.iter().find(|f| f.centre == at) else {
            out.fail(format!("recorded finger {:?} has no gate at {}", u.grid, nm(at)));
            continue;
        };
        let here = format!("finger {:?} at {}", u.grid, nm(at));
        let (l, w) = u.gate.unwrap_or_default();
        if f.size != (l, w) {
            out.fail(format!("{here}: gate {} by {} nm, the record gives {l} by {w} nm", f.size.0, f.size.1));
        }
        match &f.model {
            Ok(model) if *model == record.device => {}
            Ok(model) => out.fail(format!("{here}: gate drawn as {model}, the record gives {}", record.device)),
            Err(e) => out.fail(format!("{here}: {e}")),
        }
        let orientation = if u.mirrored { "MX" } else { "R0" };
        match &f.head_above {
            Ok(above) if *above == u.mirrored => {}
            Ok(above) => {
                let (side, as_at) = if *above { ("above", "MX") } else { ("below", "R0") };
                out.fail(format!("{here}: gate head {side} the Activ as at {as_at}, the record gives {orientation}"));
            }
            Err(e) => out.fail(format!("{here}: {e}")),
        }
        match &f.terminal {
            Ok(t) if *t == u.terminal => {}
            Ok(t) => out.fail(format!("{here}: drain reaches {t}, the record gives {}", u.terminal)),
            Err(e) => out.fail(format!("{here}: {e}")),
        }

        let gate_net = u.gate_net.clone().unwrap_or_default();
        let gate = pin_of(&f.gate);
        if gate != Ok(Some(gate_net.clone())) {
            out.fail(format!("{here}: {}, the record gives {gate_net}", on("gate", &gate)));
        }

        // dummy sources, device sources
        let told = |net: &Result<Net, String>| matches!((net, &f.terminal), (Err(a), Err(b)) if a == b);
        if u.unit.is_none() {
            let source = pin_of(&f.source);
            if source != Ok(Some(rail.clone())) && !told(&f.source) {
                out.fail(format!("{here}: dummy {}, not on {rail}", on("source", &source)));
            }
            continue;
        }
        match (&f.source, &f.drain) {
            (Ok(s), Ok(d)) if s.root == d.root => out.fail(format!("{here}: source and drain on one net")),
            (Ok(Net { name: Some(_), .. }), _) => {}
            (Ok(s), _) => {
                let fed = found.iter().any(|g| g.centre != f.centre && matches!(&g.drain, Ok(d) if d.root == s.root));
                if !fed {
                    out.fail(format!("{here}: source on a net with no pin, and no finger has its drain on it"));
                }
            }
            (Err(_), _) if told(&f.source) => {}
            (Err(e), _) => out.fail(format!("{here}: {e}")),
        }
    }
    for f in found {
        if !record.instances.iter().any(|u| (2 * u.origin.0, 2 * u.origin.1) == f.centre) {
            out.fail(format!("gate at {} is not in the record", nm(f.centre)));
        }
    }

    // Fingers in parallel share their gate and source pins. Nets without a
    // pin are not told apart, since a cascode column may carry its own.
    let mut parallel: BTreeMap<(String, bool), [BTreeSet<String>; 2]> = BTreeMap::new();
    for f in found {
        let Ok(t) = &f.terminal else { continue };
        if t == rail {
            continue;
        }
        let seen = parallel.entry((t.clone(), f.series)).or_default();
        for (k, net) in [&f.gate, &f.source].into_iter().enumerate() {
            if let Ok(Net { name, .. }) = net {
                seen[k].insert(name.clone().unwrap_or_else(|| "no pin".into()));
            }
        }
    }
    for ((terminal, series), [gates, sources]) in &parallel {
        for (what, names) in [("gates", gates), ("sources", sources)] {
            if names.len() > 1 {
                let names = names.iter().cloned().collect::<Vec<_>>().join(" and ");
                out.fail(format!("fingers of the {} level on {terminal} have {what} on {names}", level(*series)));
            }
        }
    }
    if out.lines.is_empty() {
        out.pass(format!(
            "{} fingers at their recorded origins and orientations, {} gates of their recorded sizes on their recorded nets, drains reaching their recorded terminals",
            found.len(),
            record.device
        ));
    }
    out
}

// Doubled middle of the outermost points, as a sum of the two
fn middle(points: impl Iterator<Item = (i64, i64)> + Clone) -> Option<(i64, i64)> {
    let xs = points.clone().map(|p| p.0);
    let ys = points.map(|p| p.1);
    Some((xs.clone().min()? + xs.max()?, ys.clone().min()? + ys.max()?))
}

// Each group about the middle of the outermost fingers that reach a pin
// other than the rail, which dummies at the row ends do not move. Where
// fingers stack in series, the fingers directly on the pins and those
// under them are each held about their own middle as well, since the
// current of a mirror is set by the lower ones alone.
pub fn centroid(record: &Record, found: &[Finger]) -> Outcome {
    let mut out = Outcome::new("centroid");
    let rail = &record.ground;
    let active: Vec<&Finger> = found.iter().filter(|f| matches!(&f.terminal, Ok(t) if t != rail)).collect();
    let Some(centre) = middle(active.iter().map(|f| f.centre)) else {
        out.fail(format!("no finger reaches a pin other than {rail}"));
        return out;
    };
    let stacked = active.iter().any(|f| f.series);
    for (g, &size) in record.groups.iter().enumerate() {
        let terminals: BTreeSet<&str> =
            record.instances.iter().filter(|u| u.group == Some(g)).map(|u| u.terminal.as_str()).collect();
        let names = terminals.iter().copied().collect::<Vec<_>>().join(" and ");
        let members: Vec<&Finger> =
            active.iter().copied().filter(|f| matches!(&f.terminal, Ok(t) if terminals.contains(t.as_str()))).collect();
        let centres: Vec<(i64, i64)> = members.iter().map(|f| f.centre).collect();
        centred(&format!("group {g} on {names}"), "finger", &centres, size * record.instances_per_unit, centre, ARRAY, &mut out);
        if !stacked {
            continue;
        }
        for series in [false, true] {
            let Some(level_centre) = middle(active.iter().filter(|f| f.series == series).map(|f| f.centre)) else {
                continue;
            };
            let mine: Vec<(i64, i64)> = members.iter().filter(|f| f.series == series).map(|f| f.centre).collect();
            let what = format!("group {g} on {names}, {} level", level(series));
            let about = format!("the middle of the {} level", level(series));
            centred(&what, "finger", &mine, mine.len(), level_centre, &about, &mut out);
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::Line;

    fn net(root: usize, name: Option<&str>) -> Result<Net, String> {
        Ok(Net { root, name: name.map(String::from) })
    }

    // a finger at doubled x on the given gate, inner and outer strip nets
    fn finger(x: i64, gate: Result<Net, String>, inner: Result<Net, String>, outer: Result<Net, String>) -> Finger {
        Finger {
            centre: (x, 0),
            size: (2000, 2000),
            model: Ok("sg13_lv_pmos".into()),
            head_above: Ok(false),
            gate,
            inner,
            outer,
            source: Err("not traced".into()),
            drain: Err("not traced".into()),
            terminal: Err("not traced".into()),
            series: false,
        }
    }

    fn outputs(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    // mirror finger under a cascode finger on D0, and a pair finger beside
    #[test]
    fn drain_without_pin_follows_one_series_finger() {
        let mut fingers = vec![
            finger(0, net(1, Some("G")), net(10, None), net(2, Some("VDD"))),
            finger(0, net(3, Some("GC")), net(10, None), net(4, Some("D0"))),
            finger(2, net(5, Some("INP")), net(6, Some("DA")), net(7, Some("TAIL"))),
        ];
        trace(&mut fingers, &outputs(&["D0", "DA"]));
        assert_eq!((fingers[0].terminal.clone(), fingers[0].series), (Ok("D0".into()), true));
        assert_eq!((fingers[1].terminal.clone(), fingers[1].series), (Ok("D0".into()), false));
        assert_eq!(fingers[1].source, net(10, None));
        assert_eq!((fingers[2].terminal.clone(), fingers[2].source.clone()), (Ok("DA".into()), net(7, Some("TAIL"))));
    }

    // two fingers above on different outputs, in both orders, and none above
    #[test]
    fn series_fingers_on_two_pins_or_none_fail() {
        for (first, second) in [("D0", "D1"), ("D1", "D0")] {
            let mut fingers = vec![
                finger(0, net(1, Some("G")), net(10, None), net(2, Some("VDD"))),
                finger(2, net(3, Some("GC")), net(10, None), net(4, Some(first))),
                finger(4, net(3, Some("GC")), net(10, None), net(5, Some(second))),
            ];
            trace(&mut fingers, &outputs(&["D0", "D1"]));
            assert_eq!(fingers[0].terminal, Err("drain reaches D0 and D1 through the fingers above it".into()));
        }
        let mut alone = vec![finger(0, net(1, Some("G")), net(10, None), net(2, Some("VDD")))];
        trace(&mut alone, &outputs(&["D0"]));
        assert!(alone[0].terminal.as_ref().unwrap_err().contains("no finger has its source on it"));

        // a cascode whose outer strip lost its output is no series device
        let mut cut = vec![
            finger(0, net(1, Some("G")), net(10, None), net(2, Some("VDD"))),
            finger(2, net(3, Some("GC")), net(10, None), net(11, None)),
        ];
        trace(&mut cut, &outputs(&["D0"]));
        assert!(cut[0].terminal.as_ref().unwrap_err().contains("no finger has its source on it"));
        assert!(cut[1].terminal.as_ref().unwrap_err().contains("no finger has its source on it"));
    }

    // Two fingers of unit 0 on D0 at x = 0 and 100 nm, and a dummy at 200 nm
    fn record() -> Record {
        let mut text = String::from(
            "cell = \"a\"\nprimitive = \"MosPair\"\ndevice = \"sg13_lv_pmos\"\norigin = \"gate centre\"\n\
             ground = \"VDD\"\ngroups = [1]\ninstances = 2\ngrid = [3, 1]\npitch_nm = [100, 0]\n\
             ring_kind = \"nwell\"\nring_width_nm = 600\n",
        );
        for (x, (unit, terminal, gate)) in [("0", "D0", "G"), ("0", "D0", "G"), ("\"dummy\"", "VDD", "VDD")].iter().enumerate() {
            text.push_str(&format!(
                "\n[[instance]]\ngrid = [{x}, 0]\norigin_nm = [{}, 0]\norientation = \"R0\"\ngate_nm = [2000, 2000]\n\
                 gate_net = \"{gate}\"\nunit = {unit}\ngroup = {unit}\nterminal = \"{terminal}\"\nrule = \"row\"\n",
                100 * x
            ));
        }
        crate::check::record::parse(&text, "a").unwrap()
    }

    // the two fingers with the given gates and outer strips, and the dummy
    fn judged(gates: [Option<&str>; 2], outers: [Result<Net, String>; 2], dummy_gate: Option<&str>) -> Vec<Line> {
        let [first, second] = outers;
        let mut fingers = vec![
            finger(0, net(1, gates[0]), net(3, Some("D0")), first),
            finger(200, net(2, gates[1]), net(3, Some("D0")), second),
            finger(400, net(4, dummy_gate), net(5, Some("VDD")), net(5, Some("VDD"))),
        ];
        trace(&mut fingers, &outputs(&["D0"]));
        units(&record(), &fingers, &[]).lines
    }

    fn failures(lines: &[Line]) -> Vec<&str> {
        lines.iter().filter(|l| !l.passed).map(|l| l.text.as_str()).collect()
    }

    #[test]
    fn fingers_off_or_shorted_or_unlike_fail() {
        let vdd = || net(5, Some("VDD"));
        let good = judged([Some("G"), Some("G")], [vdd(), vdd()], Some("VDD"));
        assert_eq!(failures(&good), Vec::<&str>::new(), "{good:?}");

        let off = judged([Some("VDD"), Some("G")], [vdd(), vdd()], Some("VDD"));
        assert_eq!(
            failures(&off),
            ["finger (0, 0) at (0, 0): gate on VDD, the record gives G", "fingers of the output level on D0 have gates on G and VDD"]
        );

        let shorted = judged([Some("G"), Some("G")], [vdd(), net(3, Some("D0"))], Some("VDD"));
        assert_eq!(
            failures(&shorted),
            ["finger (1, 0) at (100, 0): source and drain on one net", "fingers of the output level on D0 have sources on D0 and VDD"]
        );

        // either finger the odd one
        for (gates, odd) in [([Some("G"), Some("H")], "(1, 0) at (100, 0)"), ([Some("H"), Some("G")], "(0, 0) at (0, 0)")] {
            let unlike = judged(gates, [vdd(), vdd()], Some("VDD"));
            let wrong = format!("finger {odd}: gate on H, the record gives G");
            assert_eq!(failures(&unlike), [wrong.as_str(), "fingers of the output level on D0 have gates on G and H"]);
        }
        let tail = judged([Some("G"), Some("G")], [vdd(), net(6, Some("TAIL"))], Some("VDD"));
        assert_eq!(failures(&tail), ["fingers of the output level on D0 have sources on TAIL and VDD"]);

        let floating = judged([None, Some("G")], [vdd(), vdd()], Some("G"));
        assert_eq!(
            failures(&floating),
            [
                "finger (0, 0) at (0, 0): gate on no pin, the record gives G",
                "finger (2, 0) at (200, 0): gate on G, the record gives VDD",
                "fingers of the output level on D0 have gates on G and no pin"
            ]
        );
    }

    // the gate at (0, 0) to (1000, 2000) under the given layers
    fn drawn_as(layers: &[(Layer, Rect)]) -> Result<String, String> {
        let mut flat = Flat::default();
        for &(layer, r) in layers {
            flat.shapes.entry(layer).or_default().push(r);
        }
        let marks = [Mark::new(&flat, PSD), Mark::new(&flat, NWELL), Mark::new(&flat, THICKGATEOX)];
        model(&marks, &Rect::new(0, 0, 1000, 2000))
    }

    #[test]
    fn model_from_implant_well_and_oxide() {
        let over = Rect::new(-400, -400, 1400, 2400);
        let half = Rect::new(500, -400, 1400, 2400);
        assert_eq!(drawn_as(&[]), Ok("sg13_lv_nmos".into()));
        assert_eq!(drawn_as(&[(PSD, over), (NWELL, over)]), Ok("sg13_lv_pmos".into()));
        assert_eq!(drawn_as(&[(PSD, over), (NWELL, over), (THICKGATEOX, over)]), Ok("sg13_hv_pmos".into()));
        assert_eq!(drawn_as(&[(THICKGATEOX, over)]), Ok("sg13_hv_nmos".into()));

        // each layer alone, or over half the gate, in either place
        assert_eq!(drawn_as(&[(PSD, over)]), Err("gate lies under pSD and outside NWell, as neither nmos nor pmos".into()));
        assert_eq!(drawn_as(&[(NWELL, over)]), Err("gate lies outside pSD and in NWell, as neither nmos nor pmos".into()));
        assert_eq!(drawn_as(&[(PSD, half), (NWELL, over)]), Err("gate lies partly under pSD and in NWell, as neither nmos nor pmos".into()));
        assert_eq!(drawn_as(&[(PSD, over), (NWELL, half)]), Err("gate lies under pSD and partly in NWell, as neither nmos nor pmos".into()));
        assert_eq!(drawn_as(&[(THICKGATEOX, half)]), Err("gate lies partly in ThickGateOx".into()));
    }

    #[test]
    fn head_side_from_the_gate_contacts() {
        let gate = Rect::new(0, 0, 2000, 2000);
        let below = Rect::new(100, -300, 260, -140);
        let above = Rect::new(100, 2140, 260, 2300);
        let beside = Rect::new(2100, 500, 2260, 660);
        assert_eq!(head_side(&gate, &[below, below]), Ok(false));
        assert_eq!(head_side(&gate, &[above]), Ok(true));
        for contacts in [[below, above], [above, below]] {
            assert!(head_side(&gate, &contacts).unwrap_err().contains("1 above, 1 below and 0 beside"));
        }
        assert!(head_side(&gate, &[below, beside]).unwrap_err().contains("1 beside"));
        assert!(head_side(&gate, &[]).is_err());
    }

    // the outermost points set the middle, whatever their order
    #[test]
    fn middle_of_the_outermost() {
        let points = [(-100, 40), (300, -20), (20, 0)];
        assert_eq!(middle(points.iter().copied()), Some((200, 20)));
        assert_eq!(middle(points.iter().rev().copied()), Some((200, 20)));
        assert_eq!(middle(std::iter::empty()), None);
    }
}
