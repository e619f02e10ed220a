// ==============================================================================
// mos.rs: native sg13_lv and sg13_hv MOS transistors
// ==============================================================================

use crate::cell::{Card, Cell, PinUse};
use crate::geom::{Rect, GRID};
use crate::spice::microns;
use crate::tech::sg13g2::*;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Flavour {
    Lv,
    Hv,
}

// Poly bar joining the fingers beyond one end of the Activ, with its
// contacts and Metal1, for cells that wire the gate
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Head {
    None,
    Below,
    Above,
}

// kit subcircuit terminal order
pub const TERMINALS: [&str; 4] = ["D", "G", "S", "B"];

// Layers that form a device in the kit's extraction, with the contacts and
// Metal1 of its terminals, on which the native devices match the kit's
pub const XOR_LAYERS: [Layer; 7] = [ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, THICKGATEOX];

// Gate head: bar height, its gap to the Activ (the end cap) and its Metal1
pub const HEAD_HEIGHT: i64 = 300;
pub const HEAD_GAP: i64 = GAT_C;

// Finger width w and length l in nm; strips alternate source and drain from
// the left, so fingers share every inner strip
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Mos {
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub w: i64,
    pub l: i64,
    pub fingers: usize,
}

// Drawn features in cell coordinates, Activ from (0, 0)
#[derive(Clone, Debug, PartialEq)]
pub struct Geometry {
    pub activ: Vec<Rect>,
    pub strips: Vec<Rect>,
    pub contacts: Vec<Vec<Rect>>,
    pub metal: Vec<Rect>,
    pub gates: Vec<Rect>,
    pub poly: Vec<Rect>,
    pub extent: Rect,
}

impl Mos {
    pub fn model(&self) -> &'static str {
        match (self.flavour, self.polarity) {
            (Flavour::Lv, Polarity::N) => "sg13_lv_nmos",
            (Flavour::Lv, Polarity::P) => "sg13_lv_pmos",
            (Flavour::Hv, Polarity::N) => "sg13_hv_nmos",
            (Flavour::Hv, Polarity::P) => "sg13_hv_pmos",
        }
    }

    // reference cell in sg13g2_pr.gds
    pub fn kit_cell(&self) -> &'static str {
        match (self.flavour, self.polarity) {
            (Flavour::Lv, Polarity::N) => "nmos",
            (Flavour::Lv, Polarity::P) => "pmos",
            (Flavour::Hv, Polarity::N) => "nmosHV",
            (Flavour::Hv, Polarity::P) => "pmosHV",
        }
    }

    // Gat.a, Gat.a3, Gat.a4
    pub fn min_length(&self) -> i64 {
        match (self.flavour, self.polarity) {
            (Flavour::Lv, _) => GAT_A,
            (Flavour::Hv, Polarity::N) => GAT_A3,
            (Flavour::Hv, Polarity::P) => GAT_A4,
        }
    }

    pub fn validate(&self) -> Result<(), String> {
        let name = self.model();
        if self.fingers == 0 {
            return Err(format!("{name}: no finger"));
        }
        if self.w < ACT_A {
            return Err(format!("{name}: finger width {} nm is under Act.a", self.w));
        }
        if self.l < self.min_length() {
            return Err(format!("{name}: length {} nm is under the kit's minimum of {} nm", self.l, self.min_length()));
        }
        if self.w % GRID != 0 || self.l % GRID != 0 {
            return Err(format!("{name}: w {} nm or l {} nm is off the 5 nm grid", self.w, self.l));
        }
        Ok(())
    }

    pub fn cell_name(&self, head: Head) -> String {
        let head = match head {
            Head::None => "",
            Head::Below => "_hb",
            Head::Above => "_ha",
        };
        format!("altis_{}_w{}_l{}_f{}{head}", self.model(), self.w, self.l, self.fingers)
    }

    // total width over the fingers, as the kit's models take it
    pub fn card(&self) -> Card {
        Card {
            model: self.model().to_string(),
            params: vec![
                ("w".into(), microns(self.w * self.fingers as i64)),
                ("l".into(), microns(self.l)),
                ("ng".into(), self.fingers.to_string()),
            ],
        }
    }

    // Narrow fingers get contact pads of Cnt.a plus two Cnt.c, centred on
    // the channel, and their gates keep Gat.d from the pads.
    fn pad(&self) -> i64 {
        CNT_A + 2 * CNT_C
    }

    fn narrow(&self) -> bool {
        self.w < self.pad()
    }

    fn gate_to_contact(&self) -> i64 {
        if self.narrow() {
            CNT_C + GAT_D
        } else {
            CNT_F
        }
    }

    // channel bottom, raised to the middle of the pads
    fn channel_y(&self) -> i64 {
        if self.narrow() {
            ((self.pad() - self.w) / 2 / GRID) * GRID
        } else {
            0
        }
    }

    // x of the contact column of strip k
    pub fn strip_x(&self, k: usize) -> i64 {
        CNT_C + k as i64 * (CNT_A + 2 * self.gate_to_contact() + self.l)
    }

    pub fn geometry(&self) -> Result<Geometry, String> {
        self.validate()?;
        let y0 = self.channel_y();
        let y1 = y0 + self.w;

        // Contact column as the kit's PCells draw it: one contact centred, or
        // the first and last at Cnt.c from the finger ends and the others
        // spread evenly between them, each floored to the grid. A narrow
        // finger's contact sits in its pad, Cnt.c from the pad's edges,
        // because the channel of an odd number of grid steps is centred on the
        // pad only to a grid step.
        let count = ((self.w - 2 * CNT_C + CNT_B) / (CNT_A + CNT_B)).max(1);
        let spare = self.w - 2 * CNT_C - count * CNT_A;
        let column_y: Vec<i64> = if self.narrow() {
            vec![CNT_C]
        } else {
            (0..count)
                .map(|c| {
                    let gap = if count == 1 {
                        (spare / 2).div_euclid(GRID) * GRID
                    } else {
                        c * spare / ((count - 1) * GRID) * GRID
                    };
                    y0 + CNT_C + c * CNT_A + gap
                })
                .collect()
        };
        let (first, last) = (column_y[0], column_y[column_y.len() - 1] + CNT_A);

        let mut activ = Vec::new();
        let mut strips = Vec::new();
        let mut contacts = Vec::new();
        let mut metal = Vec::new();
        for k in 0..=self.fingers {
            let x = self.strip_x(k);
            let column: Vec<Rect> = column_y.iter().map(|&y| Rect::new(x, y, x + CNT_A, y + CNT_A)).collect();
            let bottom = (first - M1_C1).min(y0);
            let top = (last + M1_C1).max(y1);
            metal.push(Rect::new(x, bottom, x + CNT_A, top));
            strips.push(Rect::new(x - CNT_C, y0, x + CNT_A + CNT_C, y1));
            if self.narrow() {
                activ.push(Rect::new(x - CNT_C, 0, x + CNT_A + CNT_C, self.pad()));
            }
            contacts.push(column);
        }
        let right = self.strip_x(self.fingers) + CNT_A + CNT_C;
        activ.push(Rect::new(0, y0, right, y1));

        let mut gates = Vec::new();
        let mut poly = Vec::new();
        for k in 0..self.fingers {
            let x = self.strip_x(k) + CNT_A + self.gate_to_contact();
            gates.push(Rect::new(x, y0, x + self.l, y1));
            poly.push(Rect::new(x, y0 - GAT_C, x + self.l, y1 + GAT_C));
        }
        let extent = Rect::new(0, 0, right, if self.narrow() { self.pad() } else { self.w });
        Ok(Geometry { activ, strips, contacts, metal, gates, poly, extent })
    }

    // poly bar, its contacts and Metal1 pad, below or above the Activ
    pub fn head(&self, head: Head) -> Result<Option<(Rect, Vec<Rect>, Rect)>, String> {
        let g = self.geometry()?;
        let (first, last) = (g.gates[0], g.gates[g.gates.len() - 1]);
        let (y0, y1) = match head {
            Head::None => return Ok(None),
            Head::Below => (g.extent.y0 - HEAD_GAP - HEAD_HEIGHT, g.extent.y0 - HEAD_GAP),
            Head::Above => (g.extent.y1 + HEAD_GAP, g.extent.y1 + HEAD_GAP + HEAD_HEIGHT),
        };
        // a short single gate gets a bar wide enough for one contact
        let least = CNT_A + 2 * CNT_D;
        let spare = (least - (last.x1 - first.x0)).max(0);
        let widen = (spare / 2 / GRID) * GRID;
        let bar = Rect::new(first.x0 - widen, y0, last.x1 + spare - widen, y1);
        let length = bar.width() - 2 * CNT_D;
        let count = (length - CNT_A) / (CNT_A + CNT_B) + 1;
        let used = count * CNT_A + (count - 1) * CNT_B;
        let start = bar.x0 + CNT_D + ((length - used) / 2 / GRID) * GRID;
        let cy = y0 + (HEAD_HEIGHT - CNT_A) / 2;
        let contacts: Vec<Rect> = (0..count)
            .map(|c| Rect::new(start + c * (CNT_A + CNT_B), cy, start + c * (CNT_A + CNT_B) + CNT_A, cy + CNT_A))
            .collect();
        let pad = Rect::new(start - M1_C1, y0, start + used + M1_C1, y1);
        Ok(Some((bar, contacts, pad)))
    }

    pub fn layout(&self, head: Head) -> Result<Cell, String> {
        let g = self.geometry()?;
        let mut c = Cell::new(&self.cell_name(head));
        for terminal in TERMINALS {
            c.port(terminal, PinUse::Analog);
        }
        c.card = Some(self.card());

        for r in &g.activ {
            c.rect(ACTIV, *r);
        }
        for r in g.contacts.iter().flatten() {
            c.rect(CONT, *r);
        }
        for r in &g.metal {
            c.rect(METAL1, *r);
        }

        // fingers, joined to the head bar where there is one
        let bar = self.head(head)?;
        for p in &g.poly {
            let (y0, y1) = match &bar {
                Some((bar, _, _)) => (p.y0.min(bar.y0), p.y1.max(bar.y1)),
                None => (p.y0, p.y1),
            };
            c.rect(GATPOLY, Rect::new(p.x0, y0, p.x1, y1));
        }
        if let Some((bar, contacts, pad)) = bar {
            c.rect(GATPOLY, bar);
            for r in contacts {
                c.rect(CONT, r);
            }
            c.rect(METAL1, pad);
        }

        // implants, well and thick oxide about the Activ and the gates
        let activ = g.activ.iter().skip(1).fold(g.activ[0], |a, b| a.union(b));
        let gates = g.gates.iter().skip(1).fold(g.gates[0], |a, b| a.union(b));
        let poly = g.poly.iter().skip(1).fold(g.poly[0], |a, b| a.union(b));
        let hv = self.flavour == Flavour::Hv;
        if self.polarity == Polarity::P {
            let gate_margin = if hv { PSD_I1 } else { PSD_I };
            c.rect(PSD, activ.grown(PSD_C).union(&gates.grown(gate_margin)));
            let well = activ.grown(if hv { NW_C1 } else { NW_C });
            c.rect(NWELL, well);
            if hv {
                c.rect(THICKGATEOX, well.union(&activ.grown(TGO_A)).union(&poly.grown(TGO_C)));
            }
        } else if hv {
            c.rect(THICKGATEOX, activ.grown(TGO_A).union(&poly.grown(TGO_C)));
        }
        Ok(c)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn hv_pmos() -> Mos {
        Mos { polarity: Polarity::P, flavour: Flavour::Hv, w: 2000, l: 2000, fingers: 2 }
    }

    #[test]
    fn models_and_kit_cells() {
        let mut names = Vec::new();
        for flavour in [Flavour::Lv, Flavour::Hv] {
            for polarity in [Polarity::N, Polarity::P] {
                let m = Mos { polarity, flavour, ..hv_pmos() };
                names.push((m.model(), m.kit_cell()));
            }
        }
        assert_eq!(
            names,
            [
                ("sg13_lv_nmos", "nmos"),
                ("sg13_lv_pmos", "pmos"),
                ("sg13_hv_nmos", "nmosHV"),
                ("sg13_hv_pmos", "pmosHV")
            ]
        );
    }

    #[test]
    fn card_carries_total_width() {
        let card = hv_pmos().card();
        assert_eq!(card.model, "sg13_hv_pmos");
        assert_eq!(card.params, vec![("w".into(), "4u".into()), ("l".into(), "2u".into()), ("ng".into(), "2".into())]);
    }

    #[test]
    fn fingers_share_inner_strips() {
        let g = hv_pmos().geometry().unwrap();
        assert_eq!(g.strips.len(), 3);
        assert_eq!(g.gates.len(), 2);
        for (k, gate) in g.gates.iter().enumerate() {
            assert_eq!(gate.x0 - g.contacts[k][0].x1, CNT_F, "finger {k} to its source contact");
            assert_eq!(g.contacts[k + 1][0].x0 - gate.x1, CNT_F, "finger {k} to its drain contact");
            assert_eq!(gate.width(), 2000);
        }
        // six contacts at Cnt.b fill 2 um less two Cnt.c exactly
        assert_eq!(g.contacts[0].len(), 6);
    }

    #[test]
    fn contact_columns_span_the_finger() {
        for w in (150..=10000).step_by(5) {
            let m = Mos { polarity: Polarity::N, flavour: Flavour::Lv, w, l: 130, fingers: 1 };
            let g = m.geometry().unwrap();
            let (column, strip) = (&g.contacts[0], g.strips[0]);
            for pair in column.windows(2) {
                assert!(pair[1].y0 - pair[0].y1 >= CNT_B, "w {w}: contacts {pair:?} closer than Cnt.b");
            }
            if column.len() > 1 {
                assert_eq!(column[0].y0 - strip.y0, CNT_C, "w {w}: first contact");
                assert_eq!(strip.y1 - column[column.len() - 1].y1, CNT_C, "w {w}: last contact");
            }
            let metal = g.metal[0];
            assert!(column.iter().all(|c| c.y0 - metal.y0 >= M1_C1 && metal.y1 - c.y1 >= M1_C1), "w {w}: Metal1 endcap");
        }
    }

    // every narrow width, odd grid steps included, at one to three fingers
    #[test]
    fn narrow_contacts_keep_cnt_c_in_their_pads() {
        for w in (ACT_A..CNT_A + 2 * CNT_C).step_by(GRID as usize) {
            for fingers in 1..=3 {
                let m = Mos { polarity: Polarity::N, flavour: Flavour::Lv, w, l: 130, fingers };
                let g = m.geometry().unwrap();
                for (k, column) in g.contacts.iter().enumerate() {
                    let pad = g.activ[k];
                    for c in column {
                        let least = (c.x0 - pad.x0).min(pad.x1 - c.x1).min(c.y0 - pad.y0).min(pad.y1 - c.y1);
                        assert!(least >= CNT_C, "w {w}, {fingers} fingers, strip {k}: contact {least} nm from its pad edge");
                    }
                }
            }
        }
    }

    #[test]
    fn short_gates_and_bad_sizes_fail() {
        let hv_n = Mos { polarity: Polarity::N, l: 400, ..hv_pmos() };
        assert!(hv_n.validate().unwrap_err().contains("450"));
        assert!(Mos { l: 400, ..hv_pmos() }.validate().is_ok());
        assert!(Mos { w: 140, ..hv_pmos() }.validate().is_err());
        assert!(Mos { fingers: 0, ..hv_pmos() }.validate().is_err());
        assert!(Mos { w: 2002, ..hv_pmos() }.validate().is_err());
    }

    #[test]
    fn head_clears_the_activ() {
        let m = hv_pmos();
        let g = m.geometry().unwrap();
        for head in [Head::Below, Head::Above] {
            let (bar, contacts, pad) = m.head(head).unwrap().unwrap();
            assert_eq!(bar.height(), HEAD_HEIGHT);
            let gap = (g.extent.y0 - bar.y1).max(bar.y0 - g.extent.y1);
            assert_eq!(gap, GAT_C);
            for c in &contacts {
                let to_activ = (g.extent.y0 - c.y1).max(c.y0 - g.extent.y1);
                assert!(to_activ >= CNT_E, "{head:?}: head contact {to_activ} nm from the Activ");
                assert!(c.x0 - bar.x0 >= CNT_D && bar.x1 - c.x1 >= CNT_D);
            }
            assert_eq!(pad.height(), HEAD_HEIGHT);
        }
        assert!(m.head(Head::None).unwrap().is_none());
    }

    #[test]
    fn short_gate_head_holds_one_contact() {
        let m = Mos { polarity: Polarity::N, flavour: Flavour::Lv, w: 150, l: 130, fingers: 1 };
        let (bar, contacts, _) = m.head(Head::Below).unwrap().unwrap();
        assert_eq!(contacts.len(), 1);
        assert_eq!(bar.width(), CNT_A + 2 * CNT_D);
        let gate = m.geometry().unwrap().gates[0];
        assert!(bar.x0 <= gate.x0 && bar.x1 >= gate.x1);
    }
}
