// ==============================================================================
// rppd_string.rs: serpentine string of rppd segments with taps
// ==============================================================================

use crate::cell::{Cell, Library, PinUse};
use crate::device::rppd::Rppd;
use crate::geom::{Point, Rect, GRID};
use crate::primitive::guard_ring::{GuardRing, RingKind};
use crate::tech::sg13g2::*;

// A joint k lies between segments k - 1 and k, counted from the first end
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Tap {
    pub joint: usize,
    pub name: String,
}

#[derive(Clone, Debug)]
pub struct RppdString {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub segments: usize,
    pub first: String,
    pub last: String,
    pub taps: Vec<Tap>,
    pub bulk: String,
    pub ring_width: Option<i64>,
}

// Segments keep Sal.b between their SalBlocks, so that no block, implant or
// EXTBlock of one segment comes near another's
pub const GAP: i64 = SAL_B + 2 * SAL_C;

// Metal2 pad of a via stack, Mn.d in area, and the Metal3 track to the edge
const TRACK_WIDTH: i64 = 300;
const PAD_HEIGHT: i64 = even_steps((MN_D + TRACK_WIDTH - 1) / TRACK_WIDTH);
const PIN_LENGTH: i64 = 600;

// Bulk wiring of a string without a ring: a Metal1 bar beside each dummy and
// a Metal2 bar below the bottom pads joining them
const BAR_WIDTH: i64 = 300;

// up to a whole number of double grid steps, so the pad centres on its via
const fn even_steps(nm: i64) -> i64 {
    (nm + 2 * GRID - 1) / (2 * GRID) * (2 * GRID)
}

// An end or a tap where it is brought out, with its net
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub at: Point,
    pub top: bool,
}

impl RppdString {
    pub fn device(&self) -> Rppd {
        Rppd { w: self.w, l: self.l }
    }

    pub fn pitch(&self) -> i64 {
        self.w + GAP
    }

    fn joint_net(joint: usize) -> String {
        format!("joint_{joint}")
    }

    // net of joint k, 0 and the segment count being the ends
    pub fn net(&self, joint: usize) -> String {
        if joint == 0 {
            return self.first.clone();
        }
        if joint == self.segments {
            return self.last.clone();
        }
        match self.taps.iter().find(|t| t.joint == joint) {
            Some(tap) => tap.name.clone(),
            None => Self::joint_net(joint),
        }
    }

    pub fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        if self.segments == 0 {
            return Err(format!("{name}: a string needs at least one segment"));
        }
        self.device().validate().map_err(|e| format!("{name}: {e}"))?;
        for tap in &self.taps {
            if tap.joint == 0 || tap.joint == self.segments {
                return Err(format!("{name}: tap {} is at an end of the string, where {} and {} are", tap.name, self.first, self.last));
            }
            if tap.joint > self.segments {
                return Err(format!(
                    "{name}: tap {} at joint {} does not exist; {} segments have joints 1 to {}",
                    tap.name,
                    tap.joint,
                    self.segments,
                    self.segments - 1
                ));
            }
            if self.taps.iter().filter(|t| t.joint == tap.joint).count() > 1 {
                return Err(format!("{name}: joint {} is tapped more than once", tap.joint));
            }
        }

        // SPICE folds case, so R1 and r1 are one net
        let mut ports: Vec<&str> = vec![&self.first, &self.last];
        ports.extend(self.taps.iter().map(|t| t.name.as_str()));
        let bulk = self.bulk.to_lowercase();
        let mut seen: Vec<String> = vec![bulk.clone()];
        for port in ports {
            let folded = port.to_lowercase();
            if port.is_empty() || port.contains(char::is_whitespace) {
                return Err(format!("{name}: '{port}' is not a net name"));
            }
            if folded == bulk {
                return Err(format!("{name}: {port} is the bulk net {}", self.bulk));
            }
            if seen.contains(&folded) {
                return Err(format!("{name}: {port} is named twice (names are compared without case)"));
            }
            if (1..self.segments).any(|k| Self::joint_net(k) == folded) {
                return Err(format!("{name}: {port} is the name of an inner joint"));
            }
            seen.push(folded);
        }
        Ok(())
    }

    // first end, taps along the string, last end, bulk
    pub fn ports(&self) -> Vec<String> {
        let mut taps = self.taps.clone();
        taps.sort_by_key(|t| t.joint);
        let mut out = vec![self.first.clone()];
        out.extend(taps.into_iter().map(|t| t.name));
        out.push(self.last.clone());
        out.push(self.bulk.clone());
        out
    }

    // Slot 0 and the last slot hold the dummies
    fn slot_x(&self, slot: usize) -> i64 {
        slot as i64 * self.pitch()
    }

    // Segment k runs up from its bottom head when k is even and down when it
    // is odd; terminal 1 of the device is always its bottom head.
    pub fn segment_nets(&self, k: usize) -> [String; 3] {
        let (from, to) = (self.net(k), self.net(k + 1));
        if k % 2 == 0 {
            [from, to, self.bulk.clone()]
        } else {
            [to, from, self.bulk.clone()]
        }
    }

    // Where each end and tap is brought out: an end on its segment's head,
    // a tap in the middle of its joint's strap
    pub fn terminals(&self) -> Vec<Terminal> {
        let device = self.device();
        let [bottom, top] = device.terminal_metal();
        let centre_y = |at_top: bool| if at_top { top.centre().y } else { bottom.centre().y };
        let head_x = |k: usize| self.slot_x(k + 1) + (self.w / 2 / GRID) * GRID;
        let mut out = vec![Terminal { net: self.first.clone(), at: Point::new(head_x(0), centre_y(false)), top: false }];
        let mut taps = self.taps.clone();
        taps.sort_by_key(|t| t.joint);
        for tap in taps {
            let at_top = tap.joint % 2 == 1;
            let x = self.slot_x(tap.joint) + (self.w + self.pitch()) / 2;
            out.push(Terminal { net: tap.name.clone(), at: Point::new(x, centre_y(at_top)), top: at_top });
        }
        let last_top = self.segments % 2 == 1;
        out.push(Terminal {
            net: self.last.clone(),
            at: Point::new(head_x(self.segments - 1), centre_y(last_top)),
            top: last_top,
        });
        out
    }

    // every segment and dummy, by their drawn layers
    pub fn core(&self) -> Rect {
        let extent = self.device().extent();
        extent.union(&extent.shifted(self.slot_x(self.segments + 1), 0))
    }

    pub fn guard_ring(&self) -> Result<Option<GuardRing>, String> {
        let Some(width) = self.ring_width else { return Ok(None) };
        let margin = RingKind::Substrate.least_margin();
        let ring = GuardRing { kind: RingKind::Substrate, inner: self.core().grown(EXTB_C + margin), width, implant_margin: margin };
        Ok(Some(ring.fitted().map_err(|e| format!("{}: {e}", self.name))?))
    }

    // Metal2 bar of the bulk below the bottom pads, for a string without a ring
    fn bulk_bar(&self) -> Rect {
        let bottom = self.device().terminal_metal()[0].centre().y - PAD_HEIGHT / 2 - MN_B;
        let core = self.core();
        Rect::new(core.x0 - BAR_WIDTH, bottom - BAR_WIDTH, core.x1 + BAR_WIDTH, bottom)
    }

    pub fn outline(&self) -> Result<Rect, String> {
        Ok(match self.guard_ring()? {
            Some(ring) => ring.outer().grown(ring.implant_margin),
            None => self.core().union(&self.bulk_bar()),
        })
    }

    pub fn build(&self, lib: &mut Library) -> Result<(), String> {
        self.validate()?;
        let device = self.device();
        lib.add(device.layout()?)?;

        let mut cell = Cell::new(&self.name);
        for port in self.ports() {
            let usage = if port == self.bulk { PinUse::Ground } else { PinUse::Analog };
            cell.port(&port, usage);
        }
        let bulk = self.bulk.as_str();
        let outline = self.outline()?;
        let [bottom_metal, top_metal] = device.terminal_metal();

        // segments and dummies
        let n = self.segments;
        cell.place("RD0", &device.cell_name(), Point::new(self.slot_x(0), 0), &[bulk; 3]);
        for k in 0..n {
            let nets = self.segment_nets(k);
            let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
            cell.place(&format!("R{k}"), &device.cell_name(), Point::new(self.slot_x(k + 1), 0), &nets);
        }
        cell.place("RD1", &device.cell_name(), Point::new(self.slot_x(n + 1), 0), &[bulk; 3]);

        // straps at alternating ends
        for joint in 1..n {
            let metal = if joint % 2 == 1 { top_metal } else { bottom_metal };
            let left = metal.shifted(self.slot_x(joint), 0);
            let right = metal.shifted(self.slot_x(joint + 1), 0);
            cell.rect(METAL1, left.union(&right));
        }

        // ends and taps up to Metal3 at the cell edge
        for terminal in self.terminals() {
            let Point { x, y } = terminal.at;
            cell.rect(VIA1, Rect::centred(x, y, V1_A, V1_A)?);
            cell.rect(METAL2, Rect::centred(x, y, TRACK_WIDTH, PAD_HEIGHT)?);
            cell.rect(VIA2, Rect::centred(x, y, VN_A, VN_A)?);
            let (x0, x1) = (x - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2);
            let (track, pin) = if terminal.top {
                (Rect::new(x0, y - TRACK_WIDTH / 2, x1, outline.y1), Rect::new(x0, outline.y1 - PIN_LENGTH, x1, outline.y1))
            } else {
                (Rect::new(x0, outline.y0, x1, y + TRACK_WIDTH / 2), Rect::new(x0, outline.y0, x1, outline.y0 + PIN_LENGTH))
            };
            cell.rect(METAL3, track);
            cell.pin(&terminal.net, METAL3, pin);
        }

        // dummies to the bulk
        let dummies = [(self.slot_x(0), true), (self.slot_x(n + 1), false)];
        match self.guard_ring()? {
            Some(ring) => {
                let (name, at) = ring.build(lib)?;
                cell.place("RING", &name, at, &[]);
                let outer = ring.outer();
                for (x, left) in dummies {
                    for metal in [bottom_metal, top_metal] {
                        let m = metal.shifted(x, 0);
                        let strap = if left { Rect::new(outer.x0, m.y0, m.x1, m.y1) } else { Rect::new(m.x0, m.y0, outer.x1, m.y1) };
                        cell.rect(METAL1, strap);
                    }
                }
                let [bottom_side, ..] = ring.sides();
                cell.pin(bulk, METAL1, bottom_side);
            }
            None => {
                let bar = self.bulk_bar();
                cell.rect(METAL2, bar);
                let core = self.core();
                for (x, left) in dummies {
                    let side = if left { Rect::new(bar.x0, bar.y0, core.x0, top_metal.y1) } else { Rect::new(core.x1, bar.y0, bar.x1, top_metal.y1) };
                    cell.rect(METAL1, side);
                    for metal in [bottom_metal, top_metal] {
                        let m = metal.shifted(x, 0);
                        cell.rect(METAL1, if left { Rect::new(side.x1, m.y0, m.x1, m.y1) } else { Rect::new(m.x0, m.y0, side.x0, m.y1) });
                    }
                    let via = Rect::centred(side.centre().x, bar.centre().y, V1_A, V1_A)?;
                    cell.rect(VIA1, via);
                }
                cell.pin(bulk, METAL2, Rect::new(bar.x0, bar.y0, bar.x0 + PIN_LENGTH, bar.y1));
            }
        }

        cell.shift(-outline.x0, -outline.y0);
        lib.add(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice;

    fn loop_resistor() -> RppdString {
        crate::testcells::rppd_string()
    }

    fn eight() -> RppdString {
        RppdString {
            name: "string_8".into(),
            segments: 8,
            first: "A".into(),
            last: "B".into(),
            taps: vec![
                Tap { joint: 2, name: "T2".into() },
                Tap { joint: 5, name: "T5".into() },
                Tap { joint: 7, name: "T7".into() },
            ],
            ..loop_resistor()
        }
    }

    fn built(string: &RppdString) -> (Library, Cell) {
        let mut lib = Library::default();
        string.build(&mut lib).unwrap_or_else(|e| panic!("{e}"));
        let cell = lib.get(&string.name).unwrap().clone();
        (lib, cell)
    }

    #[test]
    fn serpentine_netlist_of_eight_with_three_taps() {
        let string = eight();
        let (lib, _) = built(&string);
        let text = spice::subcircuit(&lib, "string_8").unwrap();
        let lines: Vec<&str> = text.lines().skip(1).collect();
        assert_eq!(
            lines,
            [
                ".subckt string_8 A T2 T5 T7 B VSS",
                "XRD0 VSS VSS VSS rppd w=0.5u l=54u",
                "XR0 A joint_1 VSS rppd w=0.5u l=54u",
                "XR1 T2 joint_1 VSS rppd w=0.5u l=54u",
                "XR2 T2 joint_3 VSS rppd w=0.5u l=54u",
                "XR3 joint_4 joint_3 VSS rppd w=0.5u l=54u",
                "XR4 joint_4 T5 VSS rppd w=0.5u l=54u",
                "XR5 joint_6 T5 VSS rppd w=0.5u l=54u",
                "XR6 joint_6 T7 VSS rppd w=0.5u l=54u",
                "XR7 B T7 VSS rppd w=0.5u l=54u",
                "XRD1 VSS VSS VSS rppd w=0.5u l=54u",
                ".ends string_8",
            ]
        );
    }

    // every strap touches the two heads of its joint and no other
    #[test]
    fn straps_join_alternate_ends() {
        let string = eight();
        let (_, cell) = built(&string);
        let outline = string.outline().unwrap();
        let device = string.device();
        let heads: Vec<(usize, bool, Rect)> = (0..string.segments + 2)
            .flat_map(|slot| {
                let [b, t] = device.terminal_metal();
                let x = string.slot_x(slot) - outline.x0;
                [(slot, false, b.shifted(x, -outline.y0)), (slot, true, t.shifted(x, -outline.y0))]
            })
            .collect();
        let metal: Vec<Rect> = cell.drawn.iter().filter(|d| d.layer == METAL1).map(|d| d.shape.bbox()).collect();
        for joint in 1..string.segments {
            let side = joint % 2 == 1;
            let found = metal.iter().any(|m| {
                let touched: Vec<(usize, bool)> = heads.iter().filter(|h| h.2.overlaps(m)).map(|h| (h.0, h.1)).collect();
                touched == [(joint, side), (joint + 1, side)]
            });
            assert!(found, "joint {joint} has no strap between slots {joint} and {}", joint + 1);
        }
    }

    #[test]
    fn tap_order_does_not_matter() {
        let mut reversed = eight();
        reversed.taps.reverse();
        assert_eq!(reversed.ports(), eight().ports());
        assert_eq!(reversed.terminals(), eight().terminals());
        let (lib_a, _) = built(&eight());
        let (lib_b, _) = built(&reversed);
        assert_eq!(spice::subcircuit(&lib_a, "string_8").unwrap(), spice::subcircuit(&lib_b, "string_8").unwrap());
    }

    // the last end is on top after an odd count and at the bottom after an
    // even one, and every pin reaches the edge on its side
    #[test]
    fn pins_on_the_edge_for_both_parities() {
        for segments in [1, 2, 3, 8] {
            for ring_width in [Some(600), None] {
                let string = RppdString { segments, taps: vec![], ring_width, ..loop_resistor() };
                let (lib, cell) = built(&string);
                let bbox = lib.bbox(&string.name).unwrap();
                assert_eq!((bbox.x0, bbox.y0), (0, 0));
                for pin in cell.pins.iter().filter(|p| p.layer == METAL3) {
                    assert!(pin.rect.y0 == 0 || pin.rect.y1 == bbox.y1, "{segments} segments: pin {} inside the cell", pin.name);
                }
                let last = cell.pins.iter().find(|p| p.name == "QB").unwrap();
                assert_eq!(last.rect.y1 == bbox.y1, segments % 2 == 1, "{segments} segments");
                assert_eq!(cell.pins.iter().filter(|p| p.name == "VSS").count(), 1);
            }
        }
    }

    #[test]
    fn bad_descriptions_are_refused_by_name() {
        let tap = |joint: usize, name: &str| Tap { joint, name: name.into() };
        let refused = |s: RppdString, words: &str| {
            let err = s.validate().unwrap_err();
            assert!(err.contains(words) && err.contains("rppd_string"), "'{err}' lacks '{words}'");
        };
        refused(RppdString { segments: 0, taps: vec![], ..loop_resistor() }, "at least one segment");
        assert!(RppdString { segments: 1, taps: vec![], ..loop_resistor() }.validate().is_ok());
        refused(RppdString { taps: vec![tap(0, "R1")], ..loop_resistor() }, "at an end");
        refused(RppdString { taps: vec![tap(2, "R1")], ..loop_resistor() }, "at an end");
        refused(RppdString { taps: vec![tap(3, "R1")], ..loop_resistor() }, "does not exist");
        refused(RppdString { taps: vec![tap(1, "R1"), tap(1, "R2")], ..RppdString { segments: 3, ..loop_resistor() } }, "more than once");
        refused(RppdString { taps: vec![tap(1, "QR")], ..loop_resistor() }, "named twice");
        refused(RppdString { taps: vec![tap(1, "qb")], ..loop_resistor() }, "named twice");
        refused(RppdString { last: "qr".into(), ..loop_resistor() }, "named twice");
        refused(RppdString { taps: vec![tap(1, "vss")], ..loop_resistor() }, "bulk");
        refused(RppdString { first: "VSS".into(), ..loop_resistor() }, "bulk");
        refused(RppdString { segments: 3, ..loop_resistor() }.with_tap(2, "joint_1"), "inner joint");
        refused(RppdString { taps: vec![tap(1, "")], ..loop_resistor() }, "not a net name");
        refused(RppdString { w: RPPD_A - GRID, ..loop_resistor() }, "Rppd.a");
        refused(RppdString { l: RPPD_E - GRID, ..loop_resistor() }, "Rppd.e");
        refused(RppdString { w: 502, ..loop_resistor() }, "grid");
        refused(RppdString { l: 54002, ..loop_resistor() }, "grid");
        assert!(RppdString { w: RPPD_A, l: RPPD_E, ..loop_resistor() }.validate().is_ok());
    }

    #[test]
    fn ring_width_is_checked_by_the_ring() {
        let narrow = RppdString { ring_width: Some(CNT_A + 2 * CNT_C - 2 * GRID), ..loop_resistor() };
        assert!(narrow.build(&mut Library::default()).is_err());
        let odd = RppdString { ring_width: Some(605), ..loop_resistor() };
        assert!(odd.build(&mut Library::default()).unwrap_err().contains("grid"));
    }

    // the ring keeps EXTB.c between its pSD and every EXTBlock of the string
    #[test]
    fn ring_clears_the_blocks() {
        let string = loop_resistor();
        let ring = string.guard_ring().unwrap().unwrap();
        let psd_inner = ring.inner.grown(-ring.implant_margin);
        let core = string.core();
        for gap in [core.x0 - psd_inner.x0, psd_inner.x1 - core.x1, core.y0 - psd_inner.y0, psd_inner.y1 - core.y1] {
            assert!(gap >= EXTB_C, "ring pSD {gap} nm from the string");
        }
    }

    #[test]
    fn pad_meets_the_metal_area() {
        assert!(TRACK_WIDTH * PAD_HEIGHT >= MN_D);
        assert_eq!(PAD_HEIGHT % (2 * GRID), 0);
        assert!(TRACK_WIDTH * (PAD_HEIGHT - 2 * GRID) < MN_D);
    }

    impl RppdString {
        fn with_tap(mut self, joint: usize, name: &str) -> Self {
            self.taps = vec![Tap { joint, name: name.into() }];
            self
        }
    }
}
