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
}

impl RingKind {
    // implant over the Activ
    pub fn implant(&self) -> Layer {
        match self {
            RingKind::Substrate => PSD,
        }
    }

    fn tag(&self) -> &'static str {
        match self {
            RingKind::Substrate => "psub",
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
        if self.implant_margin < CNT_G2.max(PSD_C1) {
            return Err(format!("implant margin {} nm is under Cnt.g2", self.implant_margin));
        }
        if !self.inner.on_grid() || self.implant_margin % GRID != 0 {
            return Err("guard ring off the 5 nm grid".into());
        }
        Ok(())
    }

    // one side at exactly Cnt.b
    fn contact_row(side: &Rect, along_x: bool, end_clearance: i64) -> Vec<Rect> {
        let (start, stop, across) = if along_x {
            (side.x0 + end_clearance, side.x1 - end_clearance, side.centre().y)
        } else {
            (side.y0 + end_clearance, side.y1 - end_clearance, side.centre().x)
        };
        let length = stop - start;
        if length < CNT_A {
            return Vec::new();
        }
        let pitch = CNT_A + CNT_B;
        let count = (length - CNT_A) / pitch + 1;
        let slack = length - (count - 1) * pitch - CNT_A;
        let first = start + (slack / 2 / GRID) * GRID;
        (0..count)
            .map(|k| {
                let a = first + k * pitch;
                if along_x {
                    Rect::new(a, across - CNT_A / 2, a + CNT_A, across + CNT_A / 2)
                } else {
                    Rect::new(across - CNT_A / 2, a, across + CNT_A / 2, a + CNT_A)
                }
            })
            .collect()
    }

    pub fn contacts(&self) -> Vec<Rect> {
        let [bottom, top, left, right] = self.sides();
        let mut out = Vec::new();
        out.extend(Self::contact_row(&bottom, true, CNT_C));
        out.extend(Self::contact_row(&top, true, CNT_C));

        // side columns keep Cnt.b from the corner contacts of the rows
        let clearance = CNT_B - (self.width - CNT_A) / 2;
        out.extend(Self::contact_row(&left, false, clearance.max(0)));
        out.extend(Self::contact_row(&right, false, clearance.max(0)));
        out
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
        for side in implant.sides() {
            cell.rect(self.kind.implant(), side);
        }
        for contact in local.contacts() {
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

    #[test]
    fn contact_rows_keep_cnt_b() {
        let r = ring();
        let contacts = r.contacts();
        assert!(!contacts.is_empty());
        for (i, a) in contacts.iter().enumerate() {
            assert_eq!(a.width(), CNT_A);
            assert_eq!(a.height(), CNT_A);
            for b in &contacts[i + 1..] {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(dx >= CNT_B || dy >= CNT_B, "contacts {a:?} and {b:?} closer than Cnt.b");
            }
        }
        let bottom: Vec<&Rect> = contacts.iter().filter(|c| c.y1 <= r.outer().y0 + r.width).collect();
        for pair in bottom.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, CNT_B);
        }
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
            let r = GuardRing { width: width as i64, ..ring() };
            let mut lib = Library::default();
            let (name, _) = r.build(&mut lib).unwrap();
            let cell = lib.get(&name).unwrap();
            assert!(cell.drawn.iter().all(|d| d.shape.on_grid()), "width {width} leaves a shape off the grid");
        }
    }

    #[test]
    fn ring_is_its_own_cell_with_the_kind_layers() {
        let r = GuardRing { inner: Rect::new(-3000, 1000, 7000, 9000), ..ring() };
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
