// ==============================================================================
// rppd.rs: native rppd poly resistor without bends
// ==============================================================================

use crate::cell::{Card, Cell, PinUse};
use crate::geom::{Rect, GRID};
use crate::spice::microns;
use crate::tech::sg13g2::*;
use crate::tech::Layer;

pub const MODEL: &str = "rppd";

// kit subcircuit terminal order
pub const TERMINALS: [&str; 3] = ["1", "2", "bn"];

// Layers that the kit's extraction reads to form an rppd and its terminals,
// on which the native device matches the kit's
pub const XOR_LAYERS: [Layer; 7] = [GATPOLY, POLYRES, SALBLOCK, EXTBLOCK, PSD, CONT, METAL1];

// The kit's PCell covers the contact bar with 70 nm of Metal1 along the
// segment, more than M1.c1, and the Metal1 XOR holds us to it.
pub const HEAD_METAL_OVERLAP: i64 = 70;

// GatPoly beyond each end of the body: the SalBlock space, the bar and its
// enclosure
pub const HEAD: i64 = RPPD_C + CNTB_A + CNTB_D;

// Body width w and length l in nm, the body's lower-left corner at (0, 0)
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rppd {
    pub w: i64,
    pub l: i64,
}

impl Rppd {
    pub fn validate(&self) -> Result<(), String> {
        if self.w < RPPD_A {
            return Err(format!("rppd: width {} nm is under Rppd.a ({RPPD_A} nm)", self.w));
        }
        if self.l < RPPD_E {
            return Err(format!("rppd: length {} nm is under Rppd.e ({RPPD_E} nm)", self.l));
        }
        if self.w % GRID != 0 || self.l % GRID != 0 {
            return Err(format!("rppd: w {} nm or l {} nm is off the 5 nm grid", self.w, self.l));
        }
        Ok(())
    }

    pub fn cell_name(&self) -> String {
        format!("altis_rppd_w{}_l{}", self.w, self.l)
    }

    pub fn card(&self) -> Card {
        Card { model: MODEL.to_string(), params: vec![("w".into(), microns(self.w)), ("l".into(), microns(self.l))] }
    }

    pub fn body(&self) -> Rect {
        Rect::new(0, 0, self.w, self.l)
    }

    // GatPoly heads, bottom then top
    pub fn heads(&self) -> [Rect; 2] {
        [Rect::new(0, -HEAD, self.w, 0), Rect::new(0, self.l, self.w, self.l + HEAD)]
    }

    // contact bars, Rppd.c from the body
    pub fn bars(&self) -> [Rect; 2] {
        let (x0, x1) = (CNTB_D, self.w - CNTB_D);
        [
            Rect::new(x0, -RPPD_C - CNTB_A, x1, -RPPD_C),
            Rect::new(x0, self.l + RPPD_C, x1, self.l + RPPD_C + CNTB_A),
        ]
    }

    // Metal1 of terminals 1 (bottom) and 2 (top)
    pub fn terminal_metal(&self) -> [Rect; 2] {
        self.bars().map(|b| Rect::new(b.x0 - M1_C1, b.y0 - HEAD_METAL_OVERLAP, b.x1 + M1_C1, b.y1 + HEAD_METAL_OVERLAP))
    }

    pub fn salblock(&self) -> Rect {
        Rect::new(-SAL_C, 0, self.w + SAL_C, self.l)
    }

    pub fn poly_extent(&self) -> Rect {
        Rect::new(0, -HEAD, self.w, self.l + HEAD)
    }

    // outline of every layer drawn
    pub fn extent(&self) -> Rect {
        self.poly_extent().grown(RPPD_B.max(RPPD_D)).union(&self.salblock())
    }

    pub fn layout(&self) -> Result<Cell, String> {
        self.validate()?;
        if self.w - 2 * CNTB_D < CNTB_A1 {
            return Err(format!("rppd: a {} nm wide head holds no contact bar (CntB.a1)", self.w));
        }
        let mut c = Cell::new(&self.cell_name());
        for terminal in TERMINALS {
            c.port(terminal, PinUse::Analog);
        }
        c.card = Some(self.card());

        // body and heads
        c.rect(POLYRES, self.body());
        for head in self.heads() {
            c.rect(GATPOLY, head);
        }
        for bar in self.bars() {
            c.rect(CONT, bar);
        }
        for metal in self.terminal_metal() {
            c.rect(METAL1, metal);
        }

        // blocks and implant
        let [bottom, top] = self.heads();
        c.rect(SALBLOCK, self.salblock());
        c.rect(EXTBLOCK, self.salblock());
        c.rect(EXTBLOCK, Rect::new(bottom.x0 - RPPD_D, bottom.y0 - RPPD_D, bottom.x1 + RPPD_D, bottom.y1));
        c.rect(EXTBLOCK, Rect::new(top.x0 - RPPD_D, top.y0, top.x1 + RPPD_D, top.y1 + RPPD_D));
        c.rect(PSD, self.poly_extent().grown(RPPD_B));
        Ok(c)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn loop_segment() -> Rppd {
        Rppd { w: 500, l: 54000 }
    }

    #[test]
    fn card_in_microns() {
        let card = loop_segment().card();
        assert_eq!(card.model, "rppd");
        assert_eq!(card.params, vec![("w".into(), "0.5u".into()), ("l".into(), "54u".into())]);
    }

    #[test]
    fn bars_keep_rppd_c_from_the_body() {
        let r = loop_segment();
        let [bottom, top] = r.bars();
        assert_eq!(-bottom.y1, RPPD_C);
        assert_eq!(top.y0 - r.l, RPPD_C);
        for (bar, head) in r.bars().iter().zip(r.heads()) {
            assert!(head.holds(&bar.grown(CNTB_D)));
            assert_eq!(bar.height(), CNTB_A);
        }
    }

    #[test]
    fn sizes_just_past_the_limits_fail() {
        assert!(Rppd { w: RPPD_A, l: RPPD_E }.layout().is_ok());
        assert!(Rppd { w: RPPD_A - GRID, ..loop_segment() }.validate().unwrap_err().contains("Rppd.a"));
        assert!(Rppd { l: RPPD_E - GRID, ..loop_segment() }.validate().unwrap_err().contains("Rppd.e"));
        assert!(Rppd { w: 502, ..loop_segment() }.validate().unwrap_err().contains("grid"));
        assert!(Rppd { l: 54001, ..loop_segment() }.validate().unwrap_err().contains("grid"));
    }

    #[test]
    fn implant_and_extblock_enclose_the_poly() {
        let r = loop_segment();
        let cell = r.layout().unwrap();
        let psd: Vec<Rect> = cell.drawn.iter().filter(|d| d.layer == PSD).map(|d| d.shape.bbox()).collect();
        assert_eq!(psd, vec![r.poly_extent().grown(RPPD_B)]);
        let ext = cell.drawn.iter().filter(|d| d.layer == EXTBLOCK).fold(r.body(), |a, d| a.union(&d.shape.bbox()));
        assert!(ext.holds(&r.poly_extent().grown(RPPD_D)));
        assert_eq!(r.extent(), ext.union(&r.poly_extent().grown(RPPD_B)));
    }
}
