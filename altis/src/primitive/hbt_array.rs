// ==============================================================================
// hbt_array.rs: npn13G2 common-centroid array with dummies and guard ring
// ==============================================================================

use crate::cell::{Cell, Library, PinUse};
use crate::device::npn13g2::{self, BASE_M1, COLLECTOR_M1, EMITTER_M1, EMITTER_M2, PITCH_X, PITCH_Y, TIE_OUTER};
use crate::geom::{Point, Rect};
use crate::primitive::centroid::{self, Slot};
use crate::primitive::guard_ring::{GuardRing, RingKind};
use crate::primitive::placement::{self, Entry, Header};
use crate::tech::sg13g2::*;

#[derive(Clone, Debug)]
pub struct HbtArray {
    pub name: String,
    pub cols: usize,
    pub rows: usize,
    pub instances: usize,
    pub groups: Vec<usize>,
    pub terminals: Vec<String>,
    pub ground: String,
    pub emitter: String,
    pub dummy_ring: usize,
    pub guard_ring_width: i64,
}

// One npn13G2 of the grid; dummies have no unit
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub col: usize,
    pub row: usize,
    pub origin: Point,
    pub unit: Option<usize>,
    pub group: Option<usize>,
    pub terminal: Option<String>,
    pub rule: String,
}

// Unit wiring about the emitter window centre, spaced from the device metal by
// the wide-line rules M1.e and Mn.e because the emitter pads are wide lines
const STRAP_WIDTH: i64 = 700;
const STRAP_M1: Rect = Rect {
    x0: EMITTER_M1.x1 + M1_E,
    y0: BASE_M1.y0,
    x1: EMITTER_M1.x1 + M1_E + STRAP_WIDTH,
    y1: COLLECTOR_M1.y1,
};
const NODE_VIA1_X: i64 = STRAP_M1.x0 + V1_C1;
const NODE_VIA1_Y: i64 = (COLLECTOR_M1.y0 + COLLECTOR_M1.y1 - V1_A) / 2;
const TRACK_WIDTH: i64 = 300;
const TRACK_PITCH: i64 = TRACK_WIDTH + MN_E;
const TRACK_FIRST_X: i64 = 1000;

// Kept under 0.39 um tall, so the pad itself is no wide line for Mn.e
const NODE_M2_HEIGHT: i64 = 260;

// One Metal3 track per active row in each column; six tracks end 2.8 um
// short of the next column's first
const MAX_ACTIVE_ROWS: usize = 6;

fn node_m2(tracks: usize) -> Rect {
    Rect {
        x0: NODE_VIA1_X - MN_C1,
        y0: EMITTER_M2.y1 + MN_E,
        x1: TRACK_FIRST_X + (tracks as i64 - 1) * TRACK_PITCH + VN_A / 2 + VN_C1,
        y1: EMITTER_M2.y1 + MN_E + NODE_M2_HEIGHT,
    }
}

// Space between the substrate ties and the guard ring, chosen so that the
// two pSD rings abut and leave no pSD notch
const RING_GAP: i64 = 2 * NPNG2_C;
const PIN_LENGTH: i64 = 600;
const PIN_REACH: i64 = 1000;

impl HbtArray {
    pub fn validate(&self) -> Result<(), String> {
        let units = self.terminals.len();
        if self.instances == 0 {
            return Err(format!("{}: a unit needs at least one instance", self.name));
        }
        if self.cols * self.rows != units * self.instances {
            return Err(format!(
                "{}: {} terminals of {} instances each do not fill the {}x{} grid; every active unit needs its own",
                self.name, units, self.instances, self.cols, self.rows
            ));
        }
        let grouped: usize = self.groups.iter().sum();
        if grouped != units {
            return Err(format!("{}: groups hold {grouped} units but there are {units}", self.name));
        }
        if self.rows > MAX_ACTIVE_ROWS {
            return Err(format!("{}: {} active rows, the track plan holds {MAX_ACTIVE_ROWS}", self.name, self.rows));
        }
        // Units of one group may share a terminal, and SPICE folds case, so
        // N1 and n1 are one net
        for (k, t) in self.terminals.iter().enumerate() {
            let folded = t.to_lowercase();
            if let Some(j) = self.terminals[..k].iter().position(|u| u.to_lowercase() == folded) {
                if self.terminals[j] != *t || self.group_of(j) != self.group_of(k) {
                    return Err(format!("{}: terminal {t} of unit {k} repeats that of unit {j} in another group or case", self.name));
                }
            }
        }
        let mut rails = vec![self.ground.to_lowercase()];
        if self.emitter != self.ground {
            rails.push(self.emitter.to_lowercase());
        }
        if rails.len() == 2 && rails[0] == rails[1] {
            return Err(format!("{}: emitter {} differs from the ground {} only in case", self.name, self.emitter, self.ground));
        }
        if self.terminals.iter().any(|t| rails.contains(&t.to_lowercase())) {
            return Err(format!("{}: a terminal equals the ground or the emitter", self.name));
        }
        Ok(())
    }

    pub fn grid(&self) -> (usize, usize) {
        (self.cols + 2 * self.dummy_ring, self.rows + 2 * self.dummy_ring)
    }

    // Terminal nets in order of first use, each once
    pub fn nets(&self) -> Vec<String> {
        let mut out: Vec<String> = Vec::new();
        for t in &self.terminals {
            if !out.contains(t) {
                out.push(t.clone());
            }
        }
        out
    }

    // matching group of a unit, groups taking units in order
    fn group_of(&self, unit: usize) -> Option<usize> {
        let mut end = 0;
        self.groups.iter().position(|&size| {
            end += size;
            unit < end
        })
    }

    // Units of one instance are placed by group and numbered along the grid.
    // Units of several instances are placed each as its own group of
    // point-symmetric pairs, and then taken into the matching groups in order.
    pub fn instances(&self) -> Result<Vec<Instance>, String> {
        self.validate()?;
        let single = self.instances == 1;
        let slots: Vec<Slot> = if single {
            centroid::assign(self.cols, self.rows, &self.groups)?
        } else {
            centroid::assign(self.cols, self.rows, &vec![self.instances; self.terminals.len()])?
        };
        let (nx, ny) = self.grid();
        let d = self.dummy_ring;
        let mut out = Vec::new();
        for row in 0..ny {
            for col in 0..nx {
                let origin = Point::new(col as i64 * PITCH_X, row as i64 * PITCH_Y);
                let inside = col >= d && col < d + self.cols && row >= d && row < d + self.rows;
                if !inside {
                    out.push(Instance { col, row, origin, unit: None, group: None, terminal: None, rule: "dummy ring".into() });
                    continue;
                }
                let (c, r) = (col - d, row - d);
                let slot = slots.iter().find(|s| s.col == c && s.row == r).ok_or("slot missing")?;
                let (unit, group) = if single {
                    (r * self.cols + c, slot.group)
                } else {
                    (slot.group, self.group_of(slot.group).ok_or("unit without a group")?)
                };
                out.push(Instance {
                    col,
                    row,
                    origin,
                    unit: Some(unit),
                    group: Some(group),
                    terminal: Some(self.terminals[unit].clone()),
                    rule: match slot.reflects {
                        Some((c, r)) => format!("point reflection of ({},{})", c + d, r + d),
                        None => slot.rule.clone(),
                    },
                });
            }
        }
        Ok(out)
    }

    fn tie_box(&self) -> Rect {
        let (nx, ny) = self.grid();
        Rect::new(
            TIE_OUTER.x0,
            TIE_OUTER.y0,
            (nx as i64 - 1) * PITCH_X + TIE_OUTER.x1,
            (ny as i64 - 1) * PITCH_Y + TIE_OUTER.y1,
        )
    }

    pub fn guard_ring(&self) -> Result<GuardRing, String> {
        GuardRing {
            kind: RingKind::Substrate,
            inner: self.tie_box().grown(RING_GAP),
            width: self.guard_ring_width,
            implant_margin: NPNG2_C,
        }
        .fitted()
    }

    // lower-left corner to the origin
    pub fn offset(&self) -> Result<Point, String> {
        let outer = self.guard_ring()?.outer().grown(NPNG2_C);
        Ok(Point::new(-outer.x0, -outer.y0))
    }

    pub fn placement(&self) -> Result<String, String> {
        self.record(&self.instances()?)
    }

    pub fn build(&self, lib: &mut Library) -> Result<(), String> {
        self.draw(lib, &self.instances()?)
    }

    // Placement record: every instance with its drawn origin (the emitter
    // window centre) in the built cell, its unit, group and terminal, and the
    // rule that placed it. Written as TOML by hand, so that its order is fixed.
    pub fn record(&self, instances: &[Instance]) -> Result<String, String> {
        let offset = self.offset()?;
        let ring = self.guard_ring()?;
        let header = Header {
            cell: &self.name,
            primitive: "HbtArray",
            source: "altis/src/primitive/hbt_array.rs",
            device: npn13g2::MODEL,
            origin: "emitter window centre",
            ground: &self.ground,
            groups: &self.groups,
            instances: self.instances,
            grid: self.grid(),
            pitch: (PITCH_X, PITCH_Y),
            ring_kind: ring.kind.tag(),
            ring_width: ring.width,
            extra: if self.emitter == self.ground { Vec::new() } else { vec![("emitter", placement::quote(&self.emitter))] },
        };
        let entries: Vec<Entry> = instances
            .iter()
            .map(|i| Entry {
                grid: (i.col, i.row),
                origin: Point::new(i.origin.x + offset.x, i.origin.y + offset.y),
                orientation: "R0",
                keys: Vec::new(),
                unit: i.unit,
                group: i.group,
                terminal: i.terminal.clone().unwrap_or_else(|| self.emitter.clone()),
                rule: i.rule.clone(),
            })
            .collect();
        Ok(placement::write(&header, &entries))
    }

    // A terminal of one instance is a Metal3 pin at the top; a terminal of
    // several is a Metal4 bus above the ring, joining its instances' tracks
    pub fn draw(&self, lib: &mut Library, instances: &[Instance]) -> Result<(), String> {
        lib.add(npn13g2::layout()?)?;

        let mut cell = Cell::new(&self.name);
        for net in self.nets() {
            cell.port(&net, PinUse::Analog);
        }
        let raised = self.emitter != self.ground;
        if raised {
            cell.port(&self.emitter, PinUse::Analog);
        }
        cell.port(&self.ground, PinUse::Ground);

        let ring = self.guard_ring()?;
        let (ring_cell, ring_at) = ring.build(lib)?;
        cell.place("RING", &ring_cell, ring_at, &[]);
        let outer = ring.outer();
        let top = outer.y1 + NPNG2_C + PIN_REACH;
        let gnd = self.ground.as_str();
        let emitter = self.emitter.as_str();

        // Instances and their collector-base straps. A dummy's strap goes
        // down to its emitter bar, so a dummy sits wholly on the emitter net.
        for i in instances {
            let (ox, oy) = (i.origin.x, i.origin.y);
            let name = format!("Q{}_{}", i.col, i.row);
            cell.rect(METAL1, STRAP_M1.shifted(ox, oy));
            match &i.terminal {
                Some(node) => cell.place(&name, npn13g2::CELL, i.origin, &[node, node, emitter, gnd]),
                None => {
                    cell.place(&name, npn13g2::CELL, i.origin, &[emitter, emitter, emitter, gnd]);
                    let via = Rect::centred(NODE_VIA1_X + V1_A / 2, 0, V1_A, V1_A)?;
                    cell.rect(VIA1, via.shifted(ox, oy));
                }
            }
        }

        // Emitter bars, one per grid row, tied at both ends to the ring or,
        // for an emitter net of its own, to a Metal3 strap over the ring
        let (_, ny) = self.grid();
        let ends = [outer.x0 + ring.width / 2, outer.x1 - ring.width / 2];
        for row in 0..ny {
            let oy = row as i64 * PITCH_Y;
            cell.rect(METAL2, Rect::new(outer.x0, oy + EMITTER_M2.y0, outer.x1, oy + EMITTER_M2.y1));
            for x in ends {
                for y in [-400, 400] {
                    let cut = Rect::centred(x, oy + y, V1_A, V1_A)?;
                    cell.rect(if raised { VIA2 } else { VIA1 }, cut);
                }
            }
        }
        if raised {
            let bottom = outer.y0;
            let last = (ny as i64 - 1) * PITCH_Y;
            for x in ends {
                let strap = Rect::new(x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, last + 400 + VN_A / 2 + VN_C1);
                cell.rect(METAL3, strap);
            }
            let pin = Rect::new(ends[0] - TRACK_WIDTH / 2, bottom, ends[0] + TRACK_WIDTH / 2, bottom + PIN_LENGTH);
            cell.pin(emitter, METAL3, pin);
        }

        // buses, in terminal order upwards from the ring
        let reach = |node: &str| instances.iter().filter(|i| i.terminal.as_deref() == Some(node)).count();
        let bus_base = outer.y1 + NPNG2_C + MN_E;
        let bus_y0 = |k: usize| bus_base + k as i64 * TRACK_PITCH;
        let shared: Vec<String> = self.nets().into_iter().filter(|net| reach(net) > 1).collect();

        // collector-base nodes up to Metal3 tracks
        let node_pad = node_m2(self.rows);
        let mut bus_left: Option<i64> = None;
        for i in instances.iter().filter(|i| i.terminal.is_some()) {
            let node = i.terminal.as_ref().unwrap();
            let (ox, oy) = (i.origin.x, i.origin.y);
            let from_top = self.dummy_ring + self.rows - 1 - i.row;
            let track_x = TRACK_FIRST_X + TRACK_PITCH * from_top as i64;
            cell.rect(VIA1, Rect::new(NODE_VIA1_X, NODE_VIA1_Y, NODE_VIA1_X + V1_A, NODE_VIA1_Y + V1_A).shifted(ox, oy));
            cell.rect(METAL2, node_pad.shifted(ox, oy));
            let via2_y = node_pad.centre().y;
            cell.rect(VIA2, Rect::centred(track_x, via2_y, VN_A, VN_A)?.shifted(ox, oy));
            let x0 = ox + track_x - TRACK_WIDTH / 2;
            match shared.iter().position(|s| s == node) {
                None => {
                    cell.rect(METAL3, Rect::new(x0, oy + node_pad.y0, x0 + TRACK_WIDTH, top));
                    cell.pin(node, METAL3, Rect::new(x0, top - PIN_LENGTH, x0 + TRACK_WIDTH, top));
                }
                Some(bus) => {
                    let y0 = bus_y0(bus);
                    cell.rect(METAL3, Rect::new(x0, oy + node_pad.y0, x0 + TRACK_WIDTH, y0 + TRACK_WIDTH));
                    cell.rect(VIA3, Rect::centred(ox + track_x, y0 + TRACK_WIDTH / 2, VN_A, VN_A)?);
                    bus_left = Some(bus_left.map_or(x0, |left| left.min(x0)));
                }
            }
        }

        // bus bars out to the right edge, each with its pin there
        if let Some(left) = bus_left {
            let right = outer.x1 + NPNG2_C;
            for (bus, net) in shared.iter().enumerate() {
                let y0 = bus_y0(bus);
                cell.rect(METAL4, Rect::new(left, y0, right, y0 + TRACK_WIDTH));
                cell.pin(net, METAL4, Rect::new(right - PIN_LENGTH, y0, right, y0 + TRACK_WIDTH));
            }
        }

        // ground pin on the bottom side of the ring
        let [bottom, ..] = ring.sides();
        cell.pin(gnd, METAL1, bottom);

        let offset = self.offset()?;
        cell.shift(offset.x, offset.y);
        lib.add(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn core() -> HbtArray {
        crate::testcells::hbt_array_3x3()
    }

    #[test]
    fn sixteen_dummies_around_nine() {
        let units = core().instances().unwrap();
        assert_eq!(units.len(), 25);
        assert_eq!(units.iter().filter(|u| u.group.is_none()).count(), 16);
        let terminals: Vec<_> = units.iter().filter_map(|u| u.terminal.clone()).collect();
        assert_eq!(terminals.len(), 9);
    }

    // Centroids in doubled nm, so that a half-pitch centre stays an integer
    fn doubled_mean(units: &[&Instance]) -> (i64, i64) {
        let n = units.len() as i64;
        (units.iter().map(|u| 2 * u.origin.x).sum::<i64>() / n, units.iter().map(|u| 2 * u.origin.y).sum::<i64>() / n)
    }

    #[test]
    fn every_group_centred_on_the_emitter_windows() {
        for groups in [vec![9], vec![1, 8], vec![8, 1]] {
            let array = HbtArray { groups: groups.clone(), ..core() };
            let units = array.instances().unwrap();
            let all: Vec<&Instance> = units.iter().collect();
            for (g, &size) in groups.iter().enumerate() {
                let members: Vec<&Instance> = units.iter().filter(|u| u.group == Some(g)).collect();
                assert_eq!(members.len(), size, "group {g} of {groups:?}");
                assert_eq!(doubled_mean(&members), doubled_mean(&all), "group {g} of {groups:?} is off centre");
            }
        }
    }

    #[test]
    fn device_names_follow_grid_positions() {
        for terminals in [(0..9).map(|k| ((b'A' + k) as char).to_string()).collect::<Vec<_>>(), {
            let mut mixed: Vec<String> = (0..9).map(|k| format!("N{k}")).collect();
            mixed[2] = "P1".into();
            mixed
        }] {
            let array = HbtArray { terminals, ..core() };
            let mut lib = Library::default();
            array.build(&mut lib).unwrap();
            let cell = lib.get(&array.name).unwrap();
            let mut names: Vec<&str> = cell.instances.iter().map(|i| i.name.as_str()).collect();
            names.sort();
            names.dedup();
            assert_eq!(names.len(), 26, "25 units and the ring need 26 distinct names");
        }
    }

    #[test]
    fn bad_descriptions_fail() {
        let mut a = core();
        a.terminals.pop();
        assert!(a.build(&mut Library::default()).is_err());
        let mut b = core();
        b.terminals[3] = "VSS".into();
        assert!(b.validate().is_err());
        let mut folded = core();
        folded.terminals[3] = "n1".into();
        assert!(folded.validate().is_err());
        let mut c = core();
        c.rows = 7;
        c.groups = vec![21];
        c.terminals = (0..21).map(|k| format!("N{k}")).collect();
        assert!(c.validate().unwrap_err().contains("track plan"));
    }

    // ------------------------------------------------------------------------------
    // Four-instance units
    // ------------------------------------------------------------------------------

    fn core_9x4() -> HbtArray {
        crate::testcells::hbt_array_9x4()
    }

    #[test]
    fn twenty_eight_dummies_around_thirty_six() {
        let instances = core_9x4().instances().unwrap();
        assert_eq!(instances.len(), 64);
        assert_eq!(instances.iter().filter(|i| i.unit.is_none()).count(), 28);
        for unit in 0..9 {
            let members: Vec<&Instance> = instances.iter().filter(|i| i.unit == Some(unit)).collect();
            assert_eq!(members.len(), 4, "unit {unit}");
            assert!(members.iter().all(|m| m.terminal.as_deref() == Some(format!("N{unit}").as_str()) && m.group == Some(0)));
        }
    }

    // each unit is two pairs, each pair reflected through the centre
    #[test]
    fn every_unit_is_two_point_symmetric_pairs() {
        let array = core_9x4();
        let (nx, ny) = array.grid();
        let instances = array.instances().unwrap();
        let all: Vec<&Instance> = instances.iter().collect();
        for unit in 0..9 {
            let members: Vec<&Instance> = instances.iter().filter(|i| i.unit == Some(unit)).collect();
            for m in &members {
                let mirror = (nx - 1 - m.col, ny - 1 - m.row);
                assert!(members.iter().any(|o| (o.col, o.row) == mirror), "unit {unit} lacks the reflection of ({},{})", m.col, m.row);
            }
            assert_eq!(doubled_mean(&members), doubled_mean(&all), "unit {unit} is off centre");
            let reflected = members.iter().filter(|m| m.rule.starts_with("point reflection")).count();
            assert_eq!(reflected, 2, "unit {unit}");
        }
    }

    // unequal groups of units in both orders, each unit still centred
    #[test]
    fn groups_of_units_both_orders() {
        for groups in [vec![1, 8], vec![8, 1]] {
            let array = HbtArray { groups: groups.clone(), ..core_9x4() };
            let instances = array.instances().unwrap();
            for (g, &size) in groups.iter().enumerate() {
                let count = instances.iter().filter(|i| i.group == Some(g)).count();
                assert_eq!(count, 4 * size, "group {g} of {groups:?}");
            }
            assert_eq!(instances.iter().find(|i| i.unit == Some(0)).unwrap().group, Some(0));
            assert_eq!(instances.iter().find(|i| i.unit == Some(8)).unwrap().group, Some(groups.len() - 1));
        }
    }

    // a terminal of several instances becomes one Metal4 pin, one instance a Metal3 pin
    #[test]
    fn pins_by_instance_count() {
        for (array, layer) in [(core(), METAL3), (core_9x4(), METAL4)] {
            let mut lib = Library::default();
            array.build(&mut lib).unwrap();
            let cell = lib.get(&array.name).unwrap();
            for terminal in &array.terminals {
                let pins: Vec<_> = cell.pins.iter().filter(|p| &p.name == terminal).collect();
                assert_eq!(pins.len(), 1, "{} {terminal}", array.name);
                assert_eq!(pins[0].layer, layer, "{} {terminal}", array.name);
            }
        }
    }

    #[test]
    fn bad_instance_counts_fail() {
        let mut odd = core_9x4();
        odd.instances = 3;
        odd.terminals = (0..12).map(|k| format!("N{k}")).collect();
        odd.groups = vec![12];
        assert!(odd.instances().unwrap_err().contains("odd size"));
        let mut short = core_9x4();
        short.instances = 2;
        assert!(short.validate().unwrap_err().contains("do not fill"));
        let mut none = core_9x4();
        none.instances = 0;
        assert!(none.validate().is_err());
        let mut grouped = core_9x4();
        grouped.groups = vec![4, 4];
        assert!(grouped.validate().unwrap_err().contains("groups hold 8 units"));
    }

    // ------------------------------------------------------------------------------
    // Shared terminals and an emitter net of its own
    // ------------------------------------------------------------------------------

    fn pair() -> HbtArray {
        crate::testcells::hbt_bias_pair()
    }

    #[test]
    fn eight_units_on_one_pin_with_emitters_on_ve() {
        let array = pair();
        let mut lib = Library::default();
        array.build(&mut lib).unwrap();
        let cell = lib.get(&array.name).unwrap();
        assert_eq!(cell.port_names(), ["QA", "QB", "VE", "VSS"]);
        let layers: Vec<(&str, crate::tech::Layer)> = cell.pins.iter().map(|p| (p.name.as_str(), p.layer)).collect();
        assert_eq!(layers, [("VE", METAL3), ("QA", METAL4), ("QB", METAL4), ("VSS", METAL1)]);
        let nets = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap().nets.clone();
        assert_eq!(nets("Q3_3"), ["QA", "QA", "VE", "VSS"]);
        assert_eq!(nets("Q4_3"), ["QB", "QB", "VE", "VSS"]);
        assert_eq!(nets("Q0_0"), ["VE", "VE", "VE", "VSS"]);
        let text = array.placement().unwrap();
        assert!(text.contains("ring_width_nm = 600\nemitter = \"VE\"\n\n[[instance]]"), "{text}");
        assert!(!core_9x4().placement().unwrap().contains("emitter ="));
        assert_eq!(text.matches("terminal = \"QA\"").count(), 4);
        assert_eq!(text.matches("terminal = \"QB\"").count(), 32);
        assert_eq!(text.matches("terminal = \"VE\"").count(), 28);
    }

    // an emitter on the ground ties every bar to the ring, one of its own never
    #[test]
    fn emitter_bars_tie_to_the_ring_or_to_straps() {
        for (array, ties) in [(core_9x4(), true), (pair(), false)] {
            let mut lib = Library::default();
            array.build(&mut lib).unwrap();
            let cell = lib.get(&array.name).unwrap();
            let on_ring = cell.drawn.iter().filter(|d| d.layer == VIA1 && d.shape.bbox().x0 < 600).count();
            assert_eq!(on_ring > 0, ties, "{}", array.name);
        }
    }

    #[test]
    fn shared_terminals_refused_across_groups_or_case() {
        let mut across = pair();
        across.terminals[0] = "QB".into();
        assert!(across.validate().unwrap_err().contains("in another group or case"));
        let mut folded = pair();
        folded.terminals[5] = "qb".into();
        assert!(folded.validate().unwrap_err().contains("in another group or case"));
        let on_emitter = HbtArray { terminals: [vec!["VE".to_string()], pair().terminals[1..].to_vec()].concat(), ..pair() };
        assert!(on_emitter.validate().unwrap_err().contains("equals the ground or the emitter"));
        let cased = HbtArray { emitter: "vss".into(), ..pair() };
        assert!(cased.validate().unwrap_err().contains("only in case"));
    }
}
