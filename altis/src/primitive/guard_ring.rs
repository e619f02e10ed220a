// ==============================================================================
// guard_ring.rs: p+ substrate guard ring
// ==============================================================================

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::sg13g2::*;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Substrate,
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

    // Bottom, top, left and right sides; left and right lie between the other two
    pub fn sides(&self) -> [Rect; 4] {
        let o = self.outer();
        let w = self.width;
        [
            Rect::new(o.x0, o.y0, o.x1, o.y0 + w),
            Rect::new(o.x0, o.y1 - w, o.x1, o.y1),
            Rect::new(o.x0, o.y0 + w, o.x0 + w, o.y1 - w),
            Rect::new(o.x1 - w, o.y0 + w, o.x1, o.y1 - w),
        ]
    }

    pub fn validate(&self) -> Result<(), String> {
        if self.width < CNT_A + 2 * CNT_C {
            return Err(format!("guard ring {} nm wide cannot hold a contact row (Cnt.a, Cnt.c)", self.width));
        }
        if self.implant_margin < CNT_G2.max(PSD_C1) {
            return Err(format!("pSD margin {} nm is under Cnt.g2", self.implant_margin));
        }
        if !self.inner.on_grid() || self.width % crate::geom::GRID != 0 {
            return Err("guard ring off the 5 nm grid".into());
        }
        Ok(())
    }

    // Contacts of one side at exactly Cnt.b spacing, the slack split between its ends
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
        let first = start + (slack / 2 / crate::geom::GRID) * crate::geom::GRID;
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
        // the side columns keep Cnt.b from the corner contacts of the rows
        let clearance = CNT_B - (self.width - CNT_A) / 2;
        out.extend(Self::contact_row(&left, false, clearance.max(0)));
        out.extend(Self::contact_row(&right, false, clearance.max(0)));
        out
    }

    pub fn draw(&self, cell: &mut Cell) -> Result<(), String> {
        self.validate()?;
        let layers: [Layer; 2] = [ACTIV, METAL1];
        for side in self.sides() {
            for layer in layers {
                cell.rect(layer, side);
            }
        }
        let implant = GuardRing { inner: self.inner.grown(-self.implant_margin), width: self.width + 2 * self.implant_margin, ..*self };
        for side in implant.sides() {
            cell.rect(PSD, side);
        }
        for contact in self.contacts() {
            cell.rect(CONT, contact);
        }
        Ok(())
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
}
