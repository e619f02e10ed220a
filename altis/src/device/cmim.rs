// ==============================================================================
// cmim.rs: native cap_cmim MIM capacitor
// ==============================================================================

use crate::cell::{Card, Cell, PinUse};
use crate::geom::{Rect, GRID};
use crate::spice::microns;
use crate::tech::sg13g2::*;
use crate::tech::Layer;

pub const MODEL: &str = "cap_cmim";

// kit subcircuit terminal order, top plate first
pub const TERMINALS: [&str; 2] = ["PLUS", "MINUS"];

// Layers that the kit's extraction reads as the device and its plates
pub const XOR_LAYERS: [Layer; 6] = [MIM, METAL5, METAL5_PIN, VMIM, TOPMETAL1, TOPMETAL1_PIN];

const VIA_PITCH: i64 = TV1_A + CMIM_VIA_SPACE;

// MIM w by l in nm, its lower left corner at the origin
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Cmim {
    pub w: i64,
    pub l: i64,
}

// Vmim cuts along one side, centred as the kit's cell centres them, with the
// first cut's offset and the number of cuts
fn cuts(side: i64) -> (i64, usize) {
    let count = (side - 2 * MIM_D + CMIM_VIA_SPACE) / VIA_PITCH;
    let span = count * VIA_PITCH - CMIM_VIA_SPACE + 2 * MIM_D;
    let offset = (side - span) / (2 * GRID) * GRID;
    (MIM_D + offset, count as usize)
}

impl Cmim {
    pub fn name(&self) -> String {
        format!("altis_cmim_w{}_l{}", self.w, self.l)
    }

    pub fn validate(&self) -> Result<(), String> {
        if self.w < MIM_A || self.l < MIM_A {
            return Err(format!("cap_cmim {} by {} nm is narrower than MIM.a ({MIM_A} nm)", self.w, self.l));
        }
        if self.w % GRID != 0 || self.l % GRID != 0 {
            return Err(format!("cap_cmim {} by {} nm is off the {GRID} nm grid", self.w, self.l));
        }
        Ok(())
    }

    pub fn mim(&self) -> Rect {
        Rect::new(0, 0, self.w, self.l)
    }

    pub fn bottom_plate(&self) -> Rect {
        self.mim().grown(MIM_C)
    }

    // TopMetal1 over the cuts, TV1.d beyond the outermost
    pub fn top_plate(&self) -> Rect {
        let (x, nx) = cuts(self.w);
        let (y, ny) = cuts(self.l);
        let end = |first: i64, n: usize| first + (n as i64 - 1) * VIA_PITCH + TV1_A + TV1_D;
        Rect::new(x - TV1_D, y - TV1_D, end(x, nx), end(y, ny))
    }

    pub fn vias(&self) -> Vec<Rect> {
        let (x, nx) = cuts(self.w);
        let (y, ny) = cuts(self.l);
        let mut out = Vec::new();
        for row in 0..ny as i64 {
            for col in 0..nx as i64 {
                let (x0, y0) = (x + col * VIA_PITCH, y + row * VIA_PITCH);
                out.push(Rect::new(x0, y0, x0 + TV1_A, y0 + TV1_A));
            }
        }
        out
    }

    // Capacitance in fF from the kit card's area and fringe terms at 27 C
    pub fn nominal_ff(&self) -> f64 {
        let (w, l) = (self.w as f64 / 1000.0, self.l as f64 / 1000.0);
        CMIM_AREA_FF_UM2 * w * l + CMIM_FRINGE_FF_UM * 2.0 * (w + l)
    }

    pub fn layout(&self) -> Result<Cell, String> {
        self.validate()?;
        let mut c = Cell::new(&self.name());
        for terminal in TERMINALS {
            c.port(terminal, PinUse::Analog);
        }
        c.card = Some(Card {
            model: MODEL.to_string(),
            params: vec![("w".into(), microns(self.w)), ("l".into(), microns(self.l))],
        });

        c.rect(MIM, self.mim());
        c.rect(METAL5, self.bottom_plate());
        c.rect(METAL5_PIN, self.bottom_plate());
        for via in self.vias() {
            c.rect(VMIM, via);
        }
        c.rect(TOPMETAL1, self.top_plate());
        c.rect(TOPMETAL1_PIN, self.top_plate());
        Ok(c)
    }
}

// kit card cmim_core: CJ = 1.5 fF/um2 and CJSW = 40 aF/um
pub const CMIM_AREA_FF_UM2: f64 = 1.5;
pub const CMIM_FRINGE_FF_UM: f64 = 0.04;

#[cfg(test)]
mod tests {
    use super::*;

    // the kit's reference cell, 6.99 um square: cuts from 765 nm on a 1260 nm pitch
    #[test]
    fn reference_size_as_kit_cell() {
        let cap = Cmim { w: 6990, l: 6990 };
        assert_eq!(cuts(6990), (765, 5));
        assert_eq!(cap.top_plate(), Rect::new(345, 345, 6645, 6645));
        assert_eq!(cap.vias().len(), 25);
        assert_eq!(cap.bottom_plate(), Rect::new(-600, -600, 7590, 7590));
    }

    // 12.86 um leaves 380 nm to split, so the cuts sit centred; 12.855 um
    // leaves 375 nm and floors the offset to 185 nm
    #[test]
    fn cuts_centred_or_floored() {
        assert_eq!(cuts(12860), (550, 10));
        assert_eq!(Cmim { w: 12860, l: 12860 }.top_plate(), Rect::new(130, 130, 12730, 12730));
        assert_eq!(cuts(12855), (545, 10));
        assert_eq!(cuts(MIM_A), (MIM_D, 1));
    }

    #[test]
    fn narrow_or_off_grid_fails() {
        assert!(Cmim { w: MIM_A - GRID, l: 12860 }.layout().unwrap_err().contains("MIM.a"));
        assert!(Cmim { w: 12860, l: MIM_A - GRID }.layout().unwrap_err().contains("MIM.a"));
        assert!(Cmim { w: 12862, l: 12860 }.layout().unwrap_err().contains("grid"));
        assert!(Cmim { w: MIM_A, l: MIM_A }.layout().is_ok());
    }

    // 1.5 fF/um2 x 165.3796 um2 + 0.04 fF/um x 51.44 um
    #[test]
    fn nominal_of_the_sampling_unit() {
        let c = Cmim { w: 12860, l: 12860 }.nominal_ff();
        assert!((c - 250.127).abs() < 0.001, "{c}");
    }
}
