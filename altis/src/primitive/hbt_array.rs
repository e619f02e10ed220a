// ==============================================================================
// hbt_array.rs: npn13G2 common-centroid array with dummies and guard ring
// ==============================================================================

use crate::cell::{Cell, Library, PinUse};
use crate::device::npn13g2::{self, BASE_M1, COLLECTOR_M1, EMITTER_M1, EMITTER_M2, PITCH_X, PITCH_Y, TIE_OUTER};
use crate::geom::{Point, Rect};
use crate::primitive::centroid::{self, Slot};
use crate::primitive::guard_ring::{GuardRing, RingKind};
use crate::tech::sg13g2::*;

#[derive(Clone, Debug)]
pub struct HbtArray {
    pub name: String,
    pub cols: usize,
    pub rows: usize,
    pub groups: Vec<usize>,
    pub terminals: Vec<String>,
    pub ground: String,
    pub dummy_ring: usize,
    pub guard_ring_width: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub col: usize,
    pub row: usize,
    pub origin: Point,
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
const NODE_M2: Rect = Rect {
    x0: NODE_VIA1_X - MN_C1,
    y0: EMITTER_M2.y1 + MN_E,
    x1: TRACK_FIRST_X + (MAX_ACTIVE_ROWS as i64 - 1) * TRACK_PITCH + VN_A / 2 + VN_C1,
    y1: EMITTER_M2.y1 + MN_E + NODE_M2_HEIGHT,
};
const MAX_ACTIVE_ROWS: usize = 3;

// Space between the substrate ties and the guard ring, chosen so that the
// two pSD rings abut and leave no pSD notch
const RING_GAP: i64 = 2 * NPNG2_C;
const PIN_LENGTH: i64 = 600;
const PIN_REACH: i64 = 1000;

impl HbtArray {
    pub fn validate(&self) -> Result<(), String> {
        let active = self.cols * self.rows;
        if self.terminals.len() != active {
            return Err(format!(
                "{}: {} terminals for {active} active units; every active unit needs its own",
                self.name,
                self.terminals.len()
            ));
        }
        if self.rows > MAX_ACTIVE_ROWS {
            return Err(format!("{}: {} active rows, the track plan holds {MAX_ACTIVE_ROWS}", self.name, self.rows));
        }
        // SPICE folds case, so N1 and n1 are one net
        let mut names: Vec<String> = self.terminals.iter().map(|t| t.to_lowercase()).collect();
        names.push(self.ground.to_lowercase());
        names.sort();
        names.dedup();
        if names.len() != active + 1 {
            return Err(format!("{}: terminal names repeat or equal the ground", self.name));
        }
        Ok(())
    }

    pub fn grid(&self) -> (usize, usize) {
        (self.cols + 2 * self.dummy_ring, self.rows + 2 * self.dummy_ring)
    }

    // roles before the shift to the origin
    pub fn units(&self) -> Result<Vec<Unit>, String> {
        self.validate()?;
        let slots: Vec<Slot> = centroid::assign(self.cols, self.rows, &self.groups)?;
        let (nx, ny) = self.grid();
        let d = self.dummy_ring;
        let mut units = Vec::new();
        for row in 0..ny {
            for col in 0..nx {
                let origin = Point::new(col as i64 * PITCH_X, row as i64 * PITCH_Y);
                let inside = col >= d && col < d + self.cols && row >= d && row < d + self.rows;
                if inside {
                    let (c, r) = (col - d, row - d);
                    let index = r * self.cols + c;
                    let slot = slots.iter().find(|s| s.col == c && s.row == r).ok_or("slot missing")?;
                    units.push(Unit {
                        col,
                        row,
                        origin,
                        group: Some(slot.group),
                        terminal: Some(self.terminals[index].clone()),
                        rule: match slot.reflects {
                            Some((c, r)) => format!("point reflection of ({},{})", c + d, r + d),
                            None => slot.rule.clone(),
                        },
                    });
                } else {
                    units.push(Unit { col, row, origin, group: None, terminal: None, rule: "dummy ring".into() });
                }
            }
        }
        Ok(units)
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

    // Placement record: every unit with its drawn origin (the emitter window
    // centre) in the built cell, its group, its terminal and the rule that
    // placed it. Written as TOML by hand, so that its order is fixed.
    pub fn placement(&self) -> Result<String, String> {
        let units = self.units()?;
        let offset = self.offset()?;
        let (nx, ny) = self.grid();
        let quote = |s: &str| format!("\"{}\"", s.replace('\\', "\\\\").replace('"', "\\\""));
        let mut out = String::new();
        out.push_str(&format!(
            "# Placement record of {}, written by `altis build` from its HbtArray\n\
             # description (altis/src/primitive/hbt_array.rs). Generated: do not edit.\n\n",
            self.name
        ));
        out.push_str(&format!("cell = {}\n", quote(&self.name)));
        out.push_str("primitive = \"HbtArray\"\n");
        out.push_str(&format!("device = {}\n", quote(npn13g2::MODEL)));
        out.push_str("origin = \"emitter window centre\"\n");
        out.push_str(&format!("ground = {}\n", quote(&self.ground)));
        let groups: Vec<String> = self.groups.iter().map(|g| g.to_string()).collect();
        out.push_str(&format!("groups = [{}]\n", groups.join(", ")));
        out.push_str(&format!("grid = [{nx}, {ny}]\n"));
        out.push_str(&format!("pitch_nm = [{PITCH_X}, {PITCH_Y}]\n"));
        let ring = self.guard_ring()?;
        out.push_str(&format!("ring_kind = {}\n", quote(ring.kind.tag())));
        out.push_str(&format!("ring_width_nm = {}\n", ring.width));
        for u in &units {
            out.push_str("\n[[unit]]\n");
            out.push_str(&format!("grid = [{}, {}]\n", u.col, u.row));
            out.push_str(&format!("origin_nm = [{}, {}]\n", u.origin.x + offset.x, u.origin.y + offset.y));
            match u.group {
                Some(g) => out.push_str(&format!("group = {g}\n")),
                None => out.push_str("group = \"dummy\"\n"),
            }
            out.push_str(&format!("terminal = {}\n", quote(u.terminal.as_deref().unwrap_or(&self.ground))));
            out.push_str(&format!("rule = {}\n", quote(&u.rule)));
        }
        Ok(out)
    }

    pub fn build(&self, lib: &mut Library) -> Result<(), String> {
        let units = self.units()?;
        lib.add(npn13g2::layout()?)?;

        let mut cell = Cell::new(&self.name);
        for terminal in &self.terminals {
            cell.port(terminal, PinUse::Analog);
        }
        cell.port(&self.ground, PinUse::Ground);

        let ring = self.guard_ring()?;
        let (ring_cell, ring_at) = ring.build(lib)?;
        cell.place("RING", &ring_cell, ring_at, &[]);
        let outer = ring.outer();
        let top = outer.y1 + NPNG2_C + PIN_REACH;
        let gnd = self.ground.as_str();

        // units and their collector-base straps
        for u in &units {
            let (ox, oy) = (u.origin.x, u.origin.y);
            let name = format!("Q{}_{}", u.col, u.row);
            cell.rect(METAL1, STRAP_M1.shifted(ox, oy));
            match &u.terminal {
                Some(node) => cell.place(&name, npn13g2::CELL, u.origin, &[node, node, gnd, gnd]),
                None => {
                    cell.place(&name, npn13g2::CELL, u.origin, &[gnd; 4]);
                    let via = Rect::centred(NODE_VIA1_X + V1_A / 2, 0, V1_A, V1_A)?;
                    cell.rect(VIA1, via.shifted(ox, oy));
                }
            }
        }

        // emitter bars, one per unit row, tied to the ring at both ends
        let (_, ny) = self.grid();
        for row in 0..ny {
            let oy = row as i64 * PITCH_Y;
            cell.rect(METAL2, Rect::new(outer.x0, oy + EMITTER_M2.y0, outer.x1, oy + EMITTER_M2.y1));
            for x in [outer.x0 + ring.width / 2, outer.x1 - ring.width / 2] {
                for y in [-400, 400] {
                    cell.rect(VIA1, Rect::centred(x, oy + y, V1_A, V1_A)?);
                }
            }
        }

        // collector-base nodes up to Metal3 pins on the top edge
        for u in units.iter().filter(|u| u.terminal.is_some()) {
            let node = u.terminal.as_ref().unwrap();
            let (ox, oy) = (u.origin.x, u.origin.y);
            let from_top = self.dummy_ring + self.rows - 1 - u.row;
            let track_x = TRACK_FIRST_X + TRACK_PITCH * from_top as i64;
            cell.rect(VIA1, Rect::new(NODE_VIA1_X, NODE_VIA1_Y, NODE_VIA1_X + V1_A, NODE_VIA1_Y + V1_A).shifted(ox, oy));
            cell.rect(METAL2, NODE_M2.shifted(ox, oy));
            let via2_y = NODE_M2.centre().y;
            cell.rect(VIA2, Rect::centred(track_x, via2_y, VN_A, VN_A)?.shifted(ox, oy));
            let x0 = ox + track_x - TRACK_WIDTH / 2;
            cell.rect(METAL3, Rect::new(x0, oy + NODE_M2.y0, x0 + TRACK_WIDTH, top));
            cell.pin(node, METAL3, Rect::new(x0, top - PIN_LENGTH, x0 + TRACK_WIDTH, top));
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
        let units = core().units().unwrap();
        assert_eq!(units.len(), 25);
        assert_eq!(units.iter().filter(|u| u.group.is_none()).count(), 16);
        let terminals: Vec<_> = units.iter().filter_map(|u| u.terminal.clone()).collect();
        assert_eq!(terminals.len(), 9);
    }

    // Centroids in doubled nm, so that a half-pitch centre stays an integer
    fn doubled_mean(units: &[&Unit]) -> (i64, i64) {
        let n = units.len() as i64;
        (units.iter().map(|u| 2 * u.origin.x).sum::<i64>() / n, units.iter().map(|u| 2 * u.origin.y).sum::<i64>() / n)
    }

    #[test]
    fn every_group_centred_on_the_emitter_windows() {
        for groups in [vec![9], vec![1, 8], vec![8, 1]] {
            let array = HbtArray { groups: groups.clone(), ..core() };
            let units = array.units().unwrap();
            let all: Vec<&Unit> = units.iter().collect();
            for (g, &size) in groups.iter().enumerate() {
                let members: Vec<&Unit> = units.iter().filter(|u| u.group == Some(g)).collect();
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
        c.rows = 4;
        c.groups = vec![12];
        c.terminals = (0..12).map(|k| format!("N{k}")).collect();
        assert!(c.validate().is_err());
    }
}
