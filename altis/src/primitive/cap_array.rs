// ==============================================================================
// cap_array.rs: MIM unit array with a bottom plate a unit
// ==============================================================================

use crate::cell::{Cell, Library, PinUse};
use crate::device::cmim::{self, Cmim};
use crate::geom::{Point, Rect, GRID};
use crate::primitive::centroid::{self, Slot};
use crate::primitive::guard_ring::{GuardRing, RingKind};
use crate::primitive::placement::{self, quote, Entry, Header};
use crate::route;
use crate::tech::sg13g2::*;

// One side of the network: bottom-plate terminals, one per unit or one per
// group, and its top plate
#[derive(Clone, Debug)]
pub struct Side {
    pub bottoms: Vec<String>,
    pub top: String,
}

// A second side is drawn as the mirror image of the first about the
// vertical axis of the cell, unit for unit and wire for wire.
#[derive(Clone, Debug)]
pub struct CapArray {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub cols: usize,
    pub rows: usize,
    pub groups: Vec<usize>,
    pub sides: Vec<Side>,
    pub ground: String,
    pub dummy_ring: usize,
    pub dummy_width: i64,
    pub ring_width: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub col: usize,
    pub row: usize,
    pub origin: Point,
    pub size: (i64, i64),
    pub side: Option<usize>,
    pub unit: Option<usize>,
    pub group: Option<usize>,
    pub bottom: String,
    pub top: String,
    pub rule: String,
}

// Bottom-plate wires on Metal4 under the units' own row, one track per
// column of the side
const TRACK_WIDTH: i64 = 300;
const TRACK_PITCH: i64 = TRACK_WIDTH + MN_E;
const TRACK_FIRST: i64 = 1000;
const VIA_STEP: i64 = VN_A + VN_B;

// The top plates of a side meet on a TopMetal1 spine between its two rows,
// kept MIM.e from the MIMs on both sides
const ROW_GAP: i64 = 2 * MIM_E + TM1_A;

// Metal5 frame between the dummies' plates and the ring, wide enough for a
// TopVia1 that ties each dummy's top plate to its bottom plate
const FRAME_GAP: i64 = TM1_A;
const PIN_LENGTH: i64 = 600;
const PIN_REACH: i64 = 1000;

const BAR_WIDTH: i64 = 300;
const BAR_PITCH: i64 = BAR_WIDTH + MN_E;

impl CapArray {
    fn unit_cap(&self) -> Cmim {
        Cmim { w: self.w, l: self.l }
    }

    fn per_unit(&self) -> bool {
        self.sides.first().is_some_and(|s| s.bottoms.len() == self.cols * self.rows)
    }

    pub fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        self.unit_cap().validate().map_err(|e| format!("{name}: {e}"))?;
        if self.w % (2 * GRID) != 0 || self.l % (2 * GRID) != 0 {
            return Err(format!("{name}: a {} by {} nm unit has no MIM centre on the {GRID} nm grid", self.w, self.l));
        }
        if self.rows != 2 {
            return Err(format!("{name}: {} rows, the spine between two rows joins the top plates of exactly two", self.rows));
        }
        if self.cols == 0 {
            return Err(format!("{name}: no columns"));
        }
        if self.sides.is_empty() || self.sides.len() > 2 {
            return Err(format!("{name}: {} sides, a network has one or two", self.sides.len()));
        }
        if self.dummy_ring > 1 {
            return Err(format!("{name}: a dummy ring {} units deep, the frame ties one", self.dummy_ring));
        }
        if self.dummy_ring == 1 {
            let strip = Cmim { w: self.dummy_width, l: self.dummy_width };
            strip.validate().map_err(|e| format!("{name}: dummy strip: {e}"))?;
            if self.dummy_width % (2 * GRID) != 0 {
                return Err(format!("{name}: a dummy strip {} nm wide has no MIM centre on the {GRID} nm grid", self.dummy_width));
            }
        }
        let units = self.cols * self.rows;
        let grouped: usize = self.groups.iter().sum();
        if grouped != units {
            return Err(format!("{name}: groups hold {grouped} units but a side has {units}"));
        }
        if self.groups.len() != 1 {
            return Err(format!(
                "{name}: {} groups on a side, and a side has one top plate; groups with top plates of their own are not drawn",
                self.groups.len()
            ));
        }
        for (s, side) in self.sides.iter().enumerate() {
            if side.bottoms.len() != units && side.bottoms.len() != self.groups.len() {
                return Err(format!(
                    "{name}: side {s} has {} bottom terminals, neither one a unit ({units}) nor one a group ({})",
                    side.bottoms.len(),
                    self.groups.len()
                ));
            }
            if side.bottoms.len() != self.sides[0].bottoms.len() {
                return Err(format!("{name}: side {s} is no mirror image of side 0, its terminal count differs"));
            }
        }

        // SPICE folds case, so TP and tp are one net
        let mut names: Vec<String> = Vec::new();
        for side in &self.sides {
            names.extend(side.bottoms.iter().map(|t| t.to_lowercase()));
            names.push(side.top.to_lowercase());
        }
        names.push(self.ground.to_lowercase());
        let count = names.len();
        names.sort();
        names.dedup();
        if names.len() != count {
            return Err(format!("{name}: terminal names repeat or equal the ground"));
        }
        Ok(())
    }

    pub fn grid(&self) -> (usize, usize) {
        (self.sides.len() * self.cols + 2 * self.dummy_ring, self.rows + 2 * self.dummy_ring)
    }

    pub fn pitch(&self) -> (i64, i64) {
        let top = self.unit_cap().top_plate();
        let inset = top.x0.min(self.w - top.x1);
        let gap = (2 * MIM_C + MN_F).max(TM1_B - 2 * inset);
        (self.w + (gap + GRID - 1) / GRID * GRID, self.l + ROW_GAP)
    }

    // Dummies across the ring are strips `dummy_width` deep; every gap is
    // the active pitch's
    fn span(&self, index: usize, count: usize, unit: i64, pitch: i64) -> (i64, i64) {
        let d = self.dummy_ring;
        let strip = if d == 1 { self.dummy_width } else { unit };
        let outer = d == 1 && (index == 0 || index == count - 1);
        let x0 = match (d, index) {
            (0, _) => index as i64 * pitch,
            (_, 0) => 0,
            _ => strip + (pitch - unit) + (index as i64 - 1) * pitch,
        };
        (x0, x0 + if outer { strip } else { unit })
    }

    fn mim_at(&self, col: usize, row: usize) -> Rect {
        let (nx, ny) = self.grid();
        let (px, py) = self.pitch();
        let (x0, x1) = self.span(col, nx, self.w, px);
        let (y0, y1) = self.span(row, ny, self.l, py);
        Rect::new(x0, y0, x1, y1)
    }

    fn cap_at(&self, col: usize, row: usize) -> Cmim {
        let mim = self.mim_at(col, row);
        Cmim { w: mim.width(), l: mim.height() }
    }

    // Units of side 0 are placed by group; side 1 takes the mirror image of
    // each, with its own terminals
    pub fn units(&self) -> Result<Vec<Unit>, String> {
        self.validate()?;
        let slots: Vec<Slot> = centroid::assign(self.cols, self.rows, &self.groups).map_err(|e| format!("{}: {e}", self.name))?;
        let (nx, ny) = self.grid();
        let d = self.dummy_ring;
        let per_unit = self.per_unit();
        let mut out = Vec::new();
        for row in 0..ny {
            for col in 0..nx {
                let mim = self.mim_at(col, row);
                let origin = mim.centre();
                let size = (mim.width(), mim.height());
                let active = row >= d && row < d + self.rows && col >= d && col < nx - d;
                if !active {
                    let (bottom, top) = (self.ground.clone(), self.ground.clone());
                    out.push(Unit { col, row, origin, size, side: None, unit: None, group: None, bottom, top, rule: "dummy ring".into() });
                    continue;
                }
                let side = (col - d) / self.cols;
                let c = if side == 0 { col - d } else { nx - 1 - d - col };
                let r = row - d;
                let slot = slots.iter().find(|s| s.col == c && s.row == r).ok_or("slot missing")?;
                let unit = r * self.cols + c;
                let terminal = if per_unit { unit } else { slot.group };
                let rule = match (side, slot.reflects) {
                    (1, _) => format!("mirror image of ({},{})", c + d, row),
                    (_, Some((rc, rr))) => format!("point reflection of ({},{})", rc + d, rr + d),
                    _ => slot.rule.clone(),
                };
                out.push(Unit {
                    col,
                    row,
                    origin,
                    size,
                    side: Some(side),
                    unit: Some(side * self.cols * self.rows + unit),
                    group: Some(side * self.groups.len() + slot.group),
                    bottom: self.sides[side].bottoms[terminal].clone(),
                    top: self.sides[side].top.clone(),
                    rule,
                });
            }
        }
        Ok(out)
    }

    fn mims(&self) -> Rect {
        let (nx, ny) = self.grid();
        self.mim_at(0, 0).union(&self.mim_at(nx - 1, ny - 1))
    }

    pub fn guard_ring(&self) -> Result<GuardRing, String> {
        GuardRing {
            kind: RingKind::Substrate,
            inner: self.mims().grown(MIM_C + FRAME_GAP),
            width: self.ring_width,
            implant_margin: CNT_G2.max(PSD_C1),
        }
        .fitted()
    }

    // Left edge of the pins of side 0, and the Metal3 bars of shared
    // bottom terminals between the ring and that edge
    fn edge(&self) -> Result<i64, String> {
        let outer = self.guard_ring()?.outer();
        let bars = if self.per_unit() { 0 } else { self.sides[0].bottoms.len() as i64 };
        Ok(outer.x0 - PIN_REACH - bars * BAR_PITCH)
    }

    pub fn offset(&self) -> Result<Point, String> {
        let ring = self.guard_ring()?;
        Ok(Point::new(-self.edge()?, -(ring.outer().y0 - ring.implant_margin)))
    }

    pub fn placement(&self) -> Result<String, String> {
        self.record(&self.units()?)
    }

    pub fn build(&self, lib: &mut Library) -> Result<(), String> {
        self.draw(lib, &self.units()?)
    }

    // Sides, unit size and, for two sides, the nets that the sensor switches
    // together
    fn record_keys(&self) -> Vec<(&'static str, String)> {
        let mut keys = vec![("sides", self.sides.len().to_string()), ("unit_nm", format!("[{}, {}]", self.w, self.l))];
        if let [first, second] = self.sides.as_slice() {
            let pairs: Vec<String> = first
                .bottoms
                .iter()
                .zip(&second.bottoms)
                .chain([(&first.top, &second.top)])
                .map(|(a, b)| format!("[{}, {}]", quote(a), quote(b)))
                .collect();
            keys.push(("twins", format!("[{}]", pairs.join(", "))));
        }
        keys
    }

    pub fn record(&self, units: &[Unit]) -> Result<String, String> {
        let offset = self.offset()?;
        let ring = self.guard_ring()?;
        let groups: Vec<usize> = self.sides.iter().flat_map(|_| self.groups.iter().copied()).collect();
        let header = Header {
            cell: &self.name,
            primitive: "CapArray",
            source: "altis/src/primitive/cap_array.rs",
            device: cmim::MODEL,
            origin: "MIM centre",
            ground: &self.ground,
            groups: &groups,
            instances: 1,
            grid: self.grid(),
            pitch: self.pitch(),
            ring_kind: ring.kind.tag(),
            ring_width: ring.width,
            extra: self.record_keys(),
        };
        let entries: Vec<Entry> = units
            .iter()
            .map(|u| Entry {
                grid: (u.col, u.row),
                origin: Point::new(u.origin.x + offset.x, u.origin.y + offset.y),
                orientation: "R0",
                keys: vec![("mim_nm", format!("[{}, {}]", u.size.0, u.size.1)), ("top", quote(&u.top))],
                unit: u.unit,
                group: u.group,
                terminal: u.bottom.clone(),
                rule: u.rule.clone(),
            })
            .collect();
        Ok(placement::write(&header, &entries))
    }

    // x of a point of side 0 on side `side`
    fn mirror(&self, side: usize, x: i64) -> i64 {
        if side == 0 {
            return x;
        }
        let (nx, _) = self.grid();
        let axis2 = self.mim_at(0, 0).x0 + self.mim_at(nx - 1, 0).x1;
        axis2 - x
    }

    fn mirrored(&self, side: usize, r: Rect) -> Rect {
        let (a, b) = (self.mirror(side, r.x0), self.mirror(side, r.x1));
        Rect::new(a.min(b), r.y0, a.max(b), r.y1)
    }

    pub fn draw(&self, lib: &mut Library, units: &[Unit]) -> Result<(), String> {
        for u in units {
            let device = self.cap_at(u.col, u.row).layout()?;
            if lib.get(&device.name).is_none() {
                lib.add(device)?;
            }
        }

        let mut cell = Cell::new(&self.name);
        for side in &self.sides {
            for bottom in &side.bottoms {
                cell.port(bottom, PinUse::Analog);
            }
            cell.port(&side.top, PinUse::Analog);
        }
        cell.port(&self.ground, PinUse::Ground);

        let ring = self.guard_ring()?;
        let (ring_cell, ring_at) = ring.build(lib)?;
        cell.place("RING", &ring_cell, ring_at, &[]);
        let gnd = self.ground.as_str();

        // units, lower left corner at their MIM's
        for u in units {
            let mim = self.mim_at(u.col, u.row);
            let name = format!("C{}_{}", u.col, u.row);
            cell.place(&name, &self.cap_at(u.col, u.row).name(), Point::new(mim.x0, mim.y0), &[&u.top, &u.bottom]);
        }

        self.draw_dummy_ties(&mut cell, units, &ring)?;
        for side in 0..self.sides.len() {
            self.draw_side(&mut cell, units, side, &ring)?;
        }

        // ground pin on the bottom side of the ring
        let [bottom, ..] = ring.sides();
        cell.pin(gnd, METAL1, bottom);

        // A wire on TopMetal2 over a top plate would couple straight into a
        // summing node, so the abstract keeps it off the plates
        cell.keepout.push((TOPMETAL2, self.mims().grown(MIM_C)));

        let offset = self.offset()?;
        cell.shift(offset.x, offset.y);
        lib.add(cell)
    }

    // Dummy top plates go down to their bottom plates through TopVia1 on the
    // Metal5 frame outside them, and the frame down to the ring's Metal1 at
    // its four corners
    fn draw_dummy_ties(&self, cell: &mut Cell, units: &[Unit], ring: &GuardRing) -> Result<(), String> {
        if self.dummy_ring == 0 {
            return Ok(());
        }
        let plates = self.mims().grown(MIM_C);
        let outer = ring.outer();
        for band in [
            Rect::new(outer.x0, outer.y0, outer.x1, plates.y0),
            Rect::new(outer.x0, plates.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, plates.y0, plates.x0, plates.y1),
            Rect::new(plates.x1, plates.y0, outer.x1, plates.y1),
        ] {
            cell.rect(METAL5, band);
        }

        let (nx, ny) = self.grid();
        for u in units.iter().filter(|u| u.unit.is_none()) {
            let mim = self.mim_at(u.col, u.row);
            let plate = self.cap_at(u.col, u.row).top_plate().shifted(mim.x0, mim.y0);
            let mid = plate.centre();
            let (via_x, via_y) = if u.col == 0 {
                (plates.x0 - FRAME_GAP / 2, mid.y)
            } else if u.col == nx - 1 {
                (plates.x1 + FRAME_GAP / 2, mid.y)
            } else if u.row == 0 {
                (mid.x, plates.y0 - FRAME_GAP / 2)
            } else if u.row == ny - 1 {
                (mid.x, plates.y1 + FRAME_GAP / 2)
            } else {
                return Err(format!("{}: dummy at ({},{}) is not on the outer ring", self.name, u.col, u.row));
            };
            let via = Rect::centred(via_x, via_y, TV1_A, TV1_A)?;
            cell.rect(TOPVIA1, via);
            cell.rect(TOPMETAL1, plate.union(&via.grown(TV1_D)));
        }

        // frame to ring, two cuts along the bottom and top sides near each corner
        let sides = ring.sides();
        for side in [sides[0], sides[1]] {
            let y = side.centre().y;
            for x in [side.x0 + ring.width, side.x1 - ring.width - 2 * VIA_STEP + VN_B] {
                let pad = Rect::new(x, y - VN_A / 2, x + 2 * VIA_STEP - VN_B, y + VN_A / 2 + VN_A % 2).grown(VN_C1);
                route::via_stack(cell, METAL1, METAL5, pad)?;
            }
        }
        Ok(())
    }

    // Spine, top-plate exit and bottom-plate wires of one side, drawn for
    // side 0 and mirrored
    fn draw_side(&self, cell: &mut Cell, units: &[Unit], side: usize, ring: &GuardRing) -> Result<(), String> {
        let d = self.dummy_ring;
        let top = self.unit_cap().top_plate();
        let edge = self.edge()?;
        let outer = ring.outer();
        let m = |r: Rect| self.mirrored(side, r);

        // spine between the two rows of side 0
        let low = self.mim_at(d, d);
        let high = self.mim_at(d, d + 1);
        let last = self.mim_at(d + self.cols - 1, d);
        let spine = Rect::new(low.x0 + top.x0, low.y1 + MIM_E, last.x0 + top.x1, high.y0 - MIM_E);
        cell.rect(TOPMETAL1, m(spine));
        for c in 0..self.cols {
            let lower = self.mim_at(d + c, d);
            let upper = self.mim_at(d + c, d + 1);
            cell.rect(TOPMETAL1, m(Rect::new(lower.x0 + top.x0, lower.y0 + top.y1 - TV1_D, lower.x0 + top.x1, spine.y0)));
            cell.rect(TOPMETAL1, m(Rect::new(upper.x0 + top.x0, spine.y1, upper.x0 + top.x1, upper.y0 + top.y0 + TV1_D)));
        }

        // Top plate down to Metal4 at the outer end of the spine. An exit at
        // the inner end was tried: its wire beside the innermost unit added
        // 0.85 fF to that unit alone.
        let mid_y = spine.centre().y;
        let via = Rect::centred(spine.x0 + TV1_D + TV1_A / 2, mid_y, TV1_A, TV1_A)?;
        cell.rect(TOPVIA1, m(via));
        let pad = Rect::new(via.x0 - TV1_C, via.y0 - TV1_C, via.x1 + TV1_C + 2 * VIA_STEP, via.y1 + TV1_C);
        cell.rect(METAL5, m(pad));
        let cut0 = Rect::centred(via.x1 + TV1_C + VIA_STEP - VN_A / 2 - VN_C1, mid_y, VN_A, VN_A)?;
        route::via_stack(cell, METAL4, METAL5, m(cut0.union(&cut0.shifted(VIA_STEP, 0)).grown(VN_C1)))?;
        let wire = Rect::new(edge, mid_y - TRACK_WIDTH / 2, cut0.x1 + VIA_STEP + VN_C1, mid_y + TRACK_WIDTH / 2);
        cell.rect(METAL4, m(wire));
        let top_net = &self.sides[side].top;
        cell.pin(top_net, METAL4, m(Rect::new(edge, wire.y0, edge + PIN_LENGTH, wire.y1)));

        // Bottom plates, one track per column under each row. The upper row
        // counts its tracks down from its top edge, so that the tracks of
        // both rows keep as far from the spine and the top plate's wire.
        let per_unit = self.per_unit();
        let mut bar_span: Vec<Option<(i64, i64)>> = vec![None; self.sides[side].bottoms.len()];
        for u in units.iter().filter(|u| u.side == Some(side)) {
            let c = if side == 0 { u.col - d } else { self.grid().0 - 1 - d - u.col };
            let mim = self.mim_at(d + c, u.row);
            let depth = TRACK_FIRST + c as i64 * TRACK_PITCH + TRACK_WIDTH / 2;
            let y = if u.row == d { mim.y0 + depth } else { mim.y1 - depth };
            let cut0 = Rect::centred(mim.x0 + TRACK_FIRST, y, VN_A, VN_A)?;
            route::via_stack(cell, METAL4, METAL5, m(cut0.union(&cut0.shifted(VIA_STEP, 0)).grown(VN_C1)))?;
            let k = self.sides[side].bottoms.iter().position(|b| *b == u.bottom).ok_or("terminal not described")?;
            let x0 = if per_unit { edge } else { edge + k as i64 * BAR_PITCH };
            let wire = Rect::new(x0, y - TRACK_WIDTH / 2, cut0.x1 + VIA_STEP + VN_C1, y + TRACK_WIDTH / 2);
            cell.rect(METAL4, m(wire));
            if per_unit {
                cell.pin(&u.bottom, METAL4, m(Rect::new(edge, wire.y0, edge + PIN_LENGTH, wire.y1)));
            } else {
                let bar = Rect::centred(x0 + BAR_WIDTH / 2, y, VN_A, VN_A)?;
                cell.rect(VIA3, m(bar));
                let span = bar_span[k].get_or_insert((wire.y0, wire.y1));
                span.0 = span.0.min(wire.y0);
                span.1 = span.1.max(wire.y1);
            }
        }
        for (k, span) in bar_span.iter().enumerate() {
            if let Some((y0, _)) = span {
                let x0 = edge + k as i64 * BAR_PITCH;
                let top_y = outer.y1;
                cell.rect(METAL3, m(Rect::new(x0, *y0, x0 + BAR_WIDTH, top_y)));
                cell.pin(&self.sides[side].bottoms[k], METAL3, m(Rect::new(x0, top_y - PIN_LENGTH, x0 + BAR_WIDTH, top_y)));
            }
        }
        Ok(())
    }
}


#[cfg(test)]
mod tests {
    use super::*;

    fn caps() -> CapArray {
        crate::testcells::cap_array()
    }

    #[test]
    fn twenty_units_inside_twenty_eight_dummies() {
        let units = caps().units().unwrap();
        assert_eq!(units.len(), 48);
        assert_eq!(units.iter().filter(|u| u.unit.is_none()).count(), 28);
        for (side, tag) in [(0, "P"), (1, "N")] {
            let mut bottoms: Vec<&str> = units.iter().filter(|u| u.side == Some(side)).map(|u| u.bottom.as_str()).collect();
            bottoms.sort();
            let want: Vec<String> = (0..10).map(|k| format!("B{tag}{k}")).collect();
            assert_eq!(bottoms, want.iter().map(String::as_str).collect::<Vec<_>>(), "side {side}");
            assert!(units.iter().filter(|u| u.side == Some(side)).all(|u| u.top == format!("T{tag}") && u.group == Some(side)));
        }
    }

    // unit k of side N sits where the mirror image of unit k of side P does
    #[test]
    fn side_n_is_the_mirror_image_of_side_p() {
        let array = caps();
        let (nx, _) = array.grid();
        let units = array.units().unwrap();
        for p in units.iter().filter(|u| u.side == Some(0)) {
            let twin = units.iter().find(|u| u.col == nx - 1 - p.col && u.row == p.row).unwrap();
            assert_eq!(twin.side, Some(1));
            assert_eq!(twin.bottom, p.bottom.replace("BP", "BN"));
            assert_eq!(twin.origin.x - units[0].origin.x, units[nx - 1].origin.x - p.origin.x);
        }
    }

    // doubled centroid of each side's units against the middle of that side
    #[test]
    fn each_side_centred_on_itself() {
        let units = caps().units().unwrap();
        for side in 0..2 {
            let members: Vec<&Unit> = units.iter().filter(|u| u.side == Some(side)).collect();
            let n = members.len() as i64;
            let sum = |f: &dyn Fn(&Unit) -> i64| members.iter().map(|u| 2 * f(u)).sum::<i64>() / n;
            let xs: Vec<i64> = members.iter().map(|u| u.origin.x).collect();
            let ys: Vec<i64> = members.iter().map(|u| u.origin.y).collect();
            let mid = (xs.iter().min().unwrap() + xs.iter().max().unwrap(), ys.iter().min().unwrap() + ys.iter().max().unwrap());
            assert_eq!((sum(&|u| u.origin.x), sum(&|u| u.origin.y)), mid, "side {side}");
        }
    }

    // Mn.f between bottom plates, MIM.e on both sides of the spine
    #[test]
    fn pitch_keeps_the_plate_and_spine_rules() {
        let array = caps();
        let (px, py) = array.pitch();
        assert_eq!(px - array.w - 2 * MIM_C, MN_F);
        assert_eq!(py - array.l, 2 * MIM_E + TM1_A);
        let top = array.unit_cap().top_plate();
        assert!(px - array.w + top.x0 + (array.w - top.x1) >= TM1_B);
    }

    #[test]
    fn one_pin_a_terminal_on_its_layer() {
        let mut lib = Library::default();
        caps().build(&mut lib).unwrap();
        let cell = lib.get("cap_array").unwrap();
        assert_eq!(cell.pins.iter().filter(|p| p.layer == METAL4).count(), 22);
        assert_eq!(cell.port_names().len(), 23);

        // a bottom plate a group: the units of a side meet on one Metal3 bar
        let shared = CapArray {
            name: "cap_shared".into(),
            sides: vec![Side { bottoms: vec!["BP".into()], top: "TP".into() }, Side { bottoms: vec!["BN".into()], top: "TN".into() }],
            ..caps()
        };
        let mut lib = Library::default();
        shared.build(&mut lib).unwrap();
        let cell = lib.get("cap_shared").unwrap();
        let bars: Vec<_> = cell.pins.iter().filter(|p| p.layer == METAL3).map(|p| p.name.as_str()).collect();
        assert_eq!(bars, ["BP", "BN"]);
    }

    #[test]
    fn record_names_sides_unit_size_and_top_plates() {
        let text = caps().placement().unwrap();
        assert!(text.contains("ring_width_nm = 600\nsides = 2\nunit_nm = [12860, 12860]\ntwins = [[\"BP0\", \"BN0\"], "), "{text}");
        assert!(text.contains("[\"BP9\", \"BN9\"], [\"TP\", \"TN\"]]\n\n[[instance]]"), "{text}");
        assert!(text.contains("orientation = \"R0\"\nmim_nm = [12860, 12860]\ntop = \"TP\"\nunit = 0\ngroup = 0\nterminal = \"BP0\"\n"), "{text}");
        assert!(text.contains("top = \"TN\"\nunit = 10\ngroup = 1\nterminal = \"BN0\"\nrule = \"mirror image of"), "{text}");
        assert!(text.contains("grid = [0, 0]\norigin_nm = [5340, 4430]\norientation = \"R0\"\nmim_nm = [3000, 3000]\n"), "{text}");
        assert!(text.contains("grid = [1, 0]\norigin_nm = [15070, 4430]\norientation = \"R0\"\nmim_nm = [12860, 3000]\n"), "{text}");
        let single = CapArray { name: "cap_single".into(), sides: vec![caps().sides[0].clone()], ..caps() };
        assert!(!single.placement().unwrap().contains("twins"));
    }

    // 3 um strips across the ring, full units along it, corners square
    #[test]
    fn dummy_strips_across_the_ring() {
        let units = caps().units().unwrap();
        let size = |col, row| units.iter().find(|u| (u.col, u.row) == (col, row)).unwrap().size;
        assert_eq!(size(0, 0), (3000, 3000));
        assert_eq!(size(0, 1), (3000, 12860));
        assert_eq!(size(5, 3), (12860, 3000));
        assert_eq!(size(5, 2), (12860, 12860));
        let full = CapArray { dummy_width: 12860, ..caps() };
        let (px, py) = full.pitch();
        assert_eq!(full.mim_at(1, 1).x0, px);
        assert_eq!(caps().mim_at(1, 1).x0, 3000 + px - 12860);
        assert_eq!(caps().mim_at(11, 3), Rect::new(3000 + 10 * px + 1800, 3000 + 2 * py + 2840, 6000 + 10 * px + 1800, 6000 + 2 * py + 2840));
    }

    #[test]
    fn one_side_alone() {
        let single = CapArray { name: "cap_single".into(), sides: vec![caps().sides[0].clone()], ..caps() };
        assert_eq!(single.grid(), (7, 4));
        let mut lib = Library::default();
        single.build(&mut lib).unwrap();
        assert_eq!(lib.get("cap_single").unwrap().instances.len(), 29);
    }

    #[test]
    fn bad_descriptions_fail() {
        let cases: Vec<(CapArray, &str)> = vec![
            (CapArray { rows: 3, ..caps() }, "exactly two"),
            (CapArray { rows: 1, ..caps() }, "exactly two"),
            (CapArray { cols: 0, ..caps() }, "no columns"),
            (CapArray { groups: vec![4, 6], ..caps() }, "top plates of their own"),
            (CapArray { groups: vec![6, 4], ..caps() }, "top plates of their own"),
            (CapArray { groups: vec![8], ..caps() }, "groups hold 8"),
            (CapArray { sides: vec![], ..caps() }, "0 sides"),
            (CapArray { sides: vec![caps().sides[0].clone(); 3], ..caps() }, "3 sides"),
            (CapArray { dummy_ring: 2, ..caps() }, "2 units deep"),
            (CapArray { w: 12855, ..caps() }, "no MIM centre"),
            (CapArray { l: 12855, ..caps() }, "no MIM centre"),
            (CapArray { w: MIM_A - 2 * GRID, ..caps() }, "MIM.a"),
            (CapArray { ground: "TP".into(), ..caps() }, "repeat or equal the ground"),
            (CapArray { dummy_width: MIM_A - 2 * GRID, ..caps() }, "dummy strip"),
            (CapArray { dummy_width: 3005, ..caps() }, "dummy strip 3005 nm wide"),
        ];
        for (array, says) in cases {
            let err = array.units().unwrap_err();
            assert!(err.contains(says), "{err}");
            assert!(err.starts_with("cap_array: "), "{err}");
        }
        let mut folded = caps();
        folded.sides[1].bottoms[3] = "bp3".into();
        assert!(folded.validate().unwrap_err().contains("repeat"));
        let mut short = caps();
        short.sides[1].bottoms.pop();
        assert!(short.validate().unwrap_err().contains("side 1 has 9 bottom terminals"));
        let mut unlike = caps();
        unlike.sides[1].bottoms = vec!["BN".into()];
        assert!(unlike.validate().unwrap_err().contains("no mirror image"));
    }
}
