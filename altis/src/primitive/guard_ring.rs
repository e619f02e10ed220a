// ==============================================================================
// guard_ring.rs: guard ring as a cell of its own
// ==============================================================================

use crate::cell::{Cell, Library};
use crate::geom::{Point, Rect, GRID};
use crate::tech::sg13g2::*;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Substrate,
    NWell,
}

impl RingKind {
    // pSD along the ring for a substrate tie; an n-well tie is Activ
    // without pSD, inside a well that covers the ring and all it holds
    pub fn implant(&self) -> Option<Layer> {
        match self {
            RingKind::Substrate => Some(PSD),
            RingKind::NWell => None,
        }
    }

    pub fn well(&self) -> Option<Layer> {
        match self {
            RingKind::Substrate => None,
            RingKind::NWell => Some(NWELL),
        }
    }

    // pSD overlap of the contacts, or well enclosure of the tie
    pub fn least_margin(&self) -> i64 {
        match self {
            RingKind::Substrate => CNT_G2.max(PSD_C1),
            RingKind::NWell => NW_E,
        }
    }

    pub fn tag(&self) -> &'static str {
        match self {
            RingKind::Substrate => "psub",
            RingKind::NWell => "nwell",
        }
    }
}

#[derive(Clone, Copy, Debug)]
pub struct GuardRing {
    pub kind: RingKind,
    pub inner: Rect,
    pub width: i64,
    pub implant_margin: i64,
}

impl GuardRing {
    pub fn outer(&self) -> Rect {
        self.inner.grown(self.width)
    }

    // bottom, top, left, right
    pub fn sides(&self) -> [Rect; 4] {
        self.outer().frame(self.width)
    }

    // The width must be an even number of grid steps, because the contact
    // rows run along the middle of each side.
    pub fn validate(&self) -> Result<(), String> {
        if self.width < CNT_A + 2 * CNT_C {
            return Err(format!("guard ring {} nm wide cannot hold a contact row (Cnt.a, Cnt.c)", self.width));
        }
        if self.width % (2 * GRID) != 0 {
            return Err(format!("guard ring {} nm wide does not centre its contacts on the 5 nm grid", self.width));
        }
        if self.implant_margin < self.kind.least_margin() {
            let rule = if self.kind == RingKind::Substrate { "Cnt.g2" } else { "NW.e" };
            return Err(format!("implant margin {} nm is under {rule}", self.implant_margin));
        }
        if !self.inner.on_grid() || self.implant_margin % GRID != 0 {
            return Err("guard ring off the 5 nm grid".into());
        }
        Ok(())
    }

    // Contacts of one row between `start` and `stop`, each end lead between
    // `lead_min` and `lead_max`, every gap Cnt.b or at most one grid step
    // more. The remainder goes to the leads first, then spread over the gaps.
    fn row(start: i64, stop: i64, lead_min: i64, lead_max: i64) -> Result<Vec<(i64, i64)>, String> {
        let length = stop - start - 2 * lead_min;
        if length < CNT_A {
            return Err(format!("a {} nm side holds no contact", stop - start));
        }
        let count = (length - CNT_A) / (CNT_A + CNT_B) + 1;
        let remainder = length - count * CNT_A - (count - 1) * CNT_B;
        let gaps = count - 1;
        let to_leads = remainder.min(2 * (lead_max - lead_min));
        let to_gaps = remainder - to_leads;
        if to_gaps > gaps * GRID || remainder % GRID != 0 {
            return Err(format!(
                "a {} nm side leaves {remainder} nm that {count} contacts cannot take within Cnt.b + {GRID} nm",
                stop - start
            ));
        }
        let first_lead = lead_min + (to_leads / 2 / GRID) * GRID;
        let steps = to_gaps / GRID;
        let mut at = start + first_lead;
        let mut out = Vec::new();
        for k in 0..count {
            out.push((at, at + CNT_A));
            let widened = (k + 1) * steps / gaps.max(1) - k * steps / gaps.max(1);
            at += CNT_A + CNT_B + widened * GRID;
        }
        Ok(out)
    }

    // Rows along the bottom and top run the full outer width, with a contact
    // on each corner where the centre lines of two sides cross, so that no
    // side leaves a stretch near its corner uncontacted. The columns start
    // one contact pitch in from the outer corners.
    fn rows(&self) -> Result<Vec<(i64, i64)>, String> {
        let outer = self.outer();
        let centre_lead = (self.width - CNT_A) / 2;
        Self::row(outer.x0, outer.x1, centre_lead, centre_lead)
    }

    fn columns(&self) -> Result<Vec<(i64, i64)>, String> {
        let outer = self.outer();
        let column_lead = (self.width - CNT_A) / 2 + CNT_A + CNT_B;
        Self::row(outer.y0, outer.y1, column_lead, column_lead + GRID)
    }

    pub fn contacts(&self) -> Result<Vec<Rect>, String> {
        let outer = self.outer();
        let centre_lead = (self.width - CNT_A) / 2;
        let mut out = Vec::new();
        let rows = self.rows()?;
        for y in [outer.y0 + centre_lead, outer.y1 - centre_lead - CNT_A] {
            out.extend(rows.iter().map(|&(a, b)| Rect::new(a, y, b, y + CNT_A)));
        }
        let columns = self.columns()?;
        for x in [outer.x0 + centre_lead, outer.x1 - centre_lead - CNT_A] {
            out.extend(columns.iter().map(|&(a, b)| Rect::new(x, a, x + CNT_A, b)));
        }
        Ok(out)
    }

    // Grows the inner box in grid steps until every side can carry its row.
    // The width and the height are grown apart, because the rows depend on
    // the one and the columns on the other, and a common step suits both
    // only for some boxes.
    pub fn fitted(self) -> Result<GuardRing, String> {
        self.validate()?;
        let steps = (CNT_A + CNT_B) / GRID;
        let grown = |dx: i64, dy: i64| GuardRing {
            inner: Rect::new(self.inner.x0 - dx, self.inner.y0 - dy, self.inner.x1 + dx, self.inner.y1 + dy),
            ..self
        };
        let first = |fits: &dyn Fn(i64) -> Result<(), String>| -> Result<i64, String> {
            let mut last = String::new();
            for step in 0..=steps {
                match fits(step * GRID) {
                    Ok(()) => return Ok(step * GRID),
                    Err(e) => last = e,
                }
            }
            Err(last)
        };
        let cause = |e: String| format!("guard ring around {:?} cannot carry its contact rows: {e}", self.inner);
        let dx = first(&|d| grown(d, 0).rows().map(|_| ())).map_err(cause)?;
        let dy = first(&|d| grown(0, d).columns().map(|_| ())).map_err(cause)?;
        Ok(grown(dx, dy))
    }

    pub fn cell_name(&self) -> String {
        format!(
            "altis_ring_{}_{}x{}_w{}_m{}",
            self.kind.tag(),
            self.inner.width(),
            self.inner.height(),
            self.width,
            self.implant_margin
        )
    }

    // cell name and placement
    pub fn build(&self, lib: &mut Library) -> Result<(String, Point), String> {
        self.validate()?;
        let at = Point::new(self.inner.x0, self.inner.y0);
        let local = GuardRing { inner: self.inner.shifted(-at.x, -at.y), ..*self };

        let mut cell = Cell::new(&self.cell_name());
        for side in local.sides() {
            cell.rect(ACTIV, side);
            cell.rect(METAL1, side);
        }
        let implant = GuardRing {
            inner: local.inner.grown(-self.implant_margin),
            width: self.width + 2 * self.implant_margin,
            ..local
        };
        if let Some(layer) = self.kind.implant() {
            for side in implant.sides() {
                cell.rect(layer, side);
            }
        }
        if let Some(layer) = self.kind.well() {
            cell.rect(layer, implant.outer());
        }
        for contact in local.contacts()? {
            cell.rect(CONT, contact);
        }
        lib.add(cell)?;
        Ok((self.cell_name(), at))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> GuardRing {
        GuardRing { kind: RingKind::Substrate, inner: Rect::new(0, 0, 10000, 8000), width: 600, implant_margin: 200 }
    }

    // gaps between neighbours along one axis, for contacts sharing the other
    fn gaps(contacts: &[Rect], along_x: bool) -> Vec<i64> {
        let mut spans: Vec<(i64, i64)> =
            contacts.iter().map(|c| if along_x { (c.x0, c.x1) } else { (c.y0, c.y1) }).collect();
        spans.sort();
        spans.windows(2).map(|p| p[1].0 - p[0].1).collect()
    }

    #[test]
    fn contact_rows_keep_cnt_b_to_one_step_more() {
        for width in [300, 600, 1000] {
            let r = GuardRing { width, ..ring() }.fitted().unwrap();
            assert!(r.inner.width() - 10000 <= 2 * (CNT_A + CNT_B), "width {width}: grown too far");
            let contacts = r.contacts().unwrap();
            let outer = r.outer();
            for (i, a) in contacts.iter().enumerate() {
                assert_eq!((a.width(), a.height()), (CNT_A, CNT_A));
                for b in &contacts[i + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(dx >= CNT_B || dy >= CNT_B, "contacts {a:?} and {b:?} closer than Cnt.b");
                }
            }

            // along each centre line, from corner point to corner point
            let middle = width / 2;
            let lines = [
                (outer.y0 + middle, true),
                (outer.y1 - middle, true),
                (outer.x0 + middle, false),
                (outer.x1 - middle, false),
            ];
            for (line, along_x) in lines {
                let on: Vec<Rect> = contacts
                    .iter()
                    .filter(|c| if along_x { c.y0 < line && line < c.y1 } else { c.x0 < line && line < c.x1 })
                    .copied()
                    .collect();
                let gaps = gaps(&on, along_x);
                assert!(gaps.len() > 10, "width {width}: line {line} holds {} contacts", on.len());
                assert!(gaps.iter().all(|g| (CNT_B..=CNT_B + GRID).contains(g)), "width {width}: gaps {gaps:?}");
                let (first, last) = if along_x {
                    (on.iter().map(|c| c.x0).min().unwrap(), on.iter().map(|c| c.x1).max().unwrap())
                } else {
                    (on.iter().map(|c| c.y0).min().unwrap(), on.iter().map(|c| c.y1).max().unwrap())
                };
                let (start, stop) = if along_x { (outer.x0, outer.x1) } else { (outer.y0, outer.y1) };
                assert!(first < start + middle && last > stop - middle, "width {width}: corner left open");
            }
        }
    }

    #[test]
    fn short_sides_are_refused_or_grown() {
        let tight = GuardRing { inner: Rect::new(0, 0, 3000, 2000), width: 300, ..ring() };
        let fitted = tight.fitted().unwrap();
        assert!(fitted.inner.width() >= 3000 && fitted.inner.height() >= 2000);
        assert!(fitted.contacts().is_ok());
        let none = GuardRing { inner: Rect::new(0, 0, 100, 100), ..ring() };
        assert!(none.contacts().is_err());
    }

    // Boxes over a contact pitch and a half of widths and heights, for some
    // of which no common growth of both fits
    #[test]
    fn width_and_height_fit_apart() {
        let mut common_failed = 0;
        for dx in (0..=510).step_by(10) {
            for dy in (0..=510).step_by(10) {
                let r = GuardRing { inner: Rect::new(0, 0, 5000 + dx, 3000 + dy), ..ring() };
                let fitted = r.fitted().unwrap_or_else(|e| panic!("{dx} by {dy}: {e}"));
                assert!(fitted.contacts().is_ok());
                let grown = (fitted.inner.width() - r.inner.width(), fitted.inner.height() - r.inner.height());
                assert!(grown.0 <= 2 * (CNT_A + CNT_B) && grown.1 <= 2 * (CNT_A + CNT_B), "{dx} by {dy}: grown {grown:?}");
                let common = (0..=(CNT_A + CNT_B) / GRID).any(|step| GuardRing { inner: r.inner.grown(step * GRID), ..r }.contacts().is_ok());
                if !common {
                    common_failed += 1;
                }
            }
        }
        assert!(common_failed > 0, "no box of the sweep needs the growths apart");
    }

    #[test]
    fn too_narrow_ring_fails() {
        let mut r = ring();
        r.width = CNT_A + 2 * CNT_C - 10;
        assert!(r.validate().is_err());
    }

    #[test]
    fn odd_grid_widths_fail() {
        for width in [605, 615] {
            let r = GuardRing { width, ..ring() };
            assert!(r.validate().unwrap_err().contains("grid"), "width {width} passed");
        }
    }

    #[test]
    fn every_even_width_draws_on_the_grid() {
        for width in (CNT_A + 2 * CNT_C..=1200).step_by(10) {
            let r = GuardRing { width: width as i64, ..ring() }.fitted().unwrap();
            let mut lib = Library::default();
            let (name, _) = r.build(&mut lib).unwrap();
            let cell = lib.get(&name).unwrap();
            assert!(cell.drawn.iter().all(|d| d.shape.on_grid()), "width {width} leaves a shape off the grid");
        }
    }

    #[test]
    fn well_ring_covers_what_it_holds() {
        let r = GuardRing { kind: RingKind::NWell, implant_margin: NW_E, ..ring() }.fitted().unwrap();
        let mut lib = Library::default();
        let (name, at) = r.build(&mut lib).unwrap();
        let cell = lib.get(&name).unwrap();
        let layers: std::collections::BTreeSet<Layer> = cell.drawn.iter().map(|d| d.layer).collect();
        assert_eq!(layers, [ACTIV, CONT, METAL1, NWELL].into_iter().collect());
        let well: Vec<Rect> = cell.drawn.iter().filter(|d| d.layer == NWELL).map(|d| d.shape.bbox()).collect();
        assert_eq!(well, vec![r.outer().grown(NW_E).shifted(-at.x, -at.y)]);
        let short = GuardRing { kind: RingKind::NWell, implant_margin: NW_E - GRID, ..ring() };
        assert!(short.validate().unwrap_err().contains("NW.e"));
    }

    #[test]
    fn ring_is_its_own_cell_with_the_kind_layers() {
        let r = GuardRing { inner: Rect::new(-3000, 1000, 7000, 9000), ..ring() }.fitted().unwrap();
        let mut lib = Library::default();
        let (name, at) = r.build(&mut lib).unwrap();
        assert_eq!(at, Point::new(-3000, 1000));
        let cell = lib.get(&name).unwrap();
        assert!(cell.ports.is_empty() && cell.card.is_none());
        let layers: std::collections::BTreeSet<Layer> = cell.drawn.iter().map(|d| d.layer).collect();
        assert_eq!(layers, [ACTIV, CONT, METAL1, PSD].into_iter().collect());
        let shifted: Vec<Rect> = r.sides().iter().map(|s| s.shifted(-at.x, -at.y)).collect();
        for side in shifted {
            assert!(cell.drawn.iter().any(|d| d.layer == ACTIV && d.shape.bbox() == side));
        }
    }
}
