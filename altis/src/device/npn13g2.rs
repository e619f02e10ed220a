// ==============================================================================
// npn13g2.rs: native npn13G2 with one emitter
// ==============================================================================

use crate::cell::{Card, Cell, PinUse};
use crate::geom::{Point, Rect};
use crate::spice::microns;
use crate::tech::sg13g2::*;

pub const CELL: &str = "altis_npn13g2";
pub const MODEL: &str = "npn13G2";

// kit subcircuit terminal order
pub const TERMINALS: [&str; 4] = ["C", "B", "E", "S"];

// substrate tie (npnG2.a, npnG2.b)
pub const TIE_OUTER: Rect = Rect { x0: -3150, y0: -3130, x1: 3150, y1: 3580 };
pub const TIE_WIDTH: i64 = 500;

// Pitch at which neighbouring substrate ties coincide (npnG2.f lets them overlap)
pub const PITCH_X: i64 = TIE_OUTER.x1 - TIE_OUTER.x0 - TIE_WIDTH;
pub const PITCH_Y: i64 = TIE_OUTER.y1 - TIE_OUTER.y0 - TIE_WIDTH;

// terminal metal about the emitter
pub const COLLECTOR_M1: Rect = Rect { x0: -925, y0: 1010, x1: 925, y1: 1250 };
pub const BASE_M1: Rect = Rect { x0: -975, y0: -1260, x1: 975, y1: -1020 };
pub const EMITTER_M1: Rect = Rect { x0: -350, y0: -785, x1: 350, y1: 770 };
pub const EMITTER_M2: Rect = Rect { x0: -925, y0: -785, x1: 925, y1: 770 };

// one emitter, le 0.9 um, we 0.07 um
pub fn layout() -> Result<Cell, String> {
    let mut c = Cell::new(CELL);
    for terminal in TERMINALS {
        c.port(terminal, PinUse::Analog);
    }
    c.card = Some(Card {
        model: MODEL.to_string(),
        params: vec![("le".into(), microns(NPN13G2_A)), ("we".into(), microns(NPN13G2_WE))],
    });

    // emitter window and its marks
    c.rect(EMWIND, Rect::centred(0, 0, NPN13G2_WE, NPN13G2_A)?);
    c.rect(HEATTRANS, Rect::new(-85, -500, 85, 500));
    c.polygon(
        ACTIV_MASK,
        &[(-925, 980), (-925, -620), (-445, -620), (-235, -830), (235, -830), (445, -620), (925, -620), (925, 980)],
    );
    c.polygon(
        NSD_BLOCK,
        &[
            (-305, 940),
            (-555, 690),
            (-555, -480),
            (-975, -900),
            (-975, -2430),
            (975, -2430),
            (975, -900),
            (555, -480),
            (555, 690),
            (305, 940),
        ],
    );

    // collector contact strip
    c.rect(ACTIV, Rect::new(-925, 980, 925, 1280));
    c.rect(CONT, Rect::new(-825, 1050, 825, 1210));
    c.rect(METAL1, COLLECTOR_M1);

    // base contact strip
    c.rect(CONT, Rect::new(-760, -1220, 760, -1060));
    c.rect(METAL1, BASE_M1);

    // emitter to Metal2
    c.rect(METAL1, EMITTER_M1);
    c.rect(METAL2, EMITTER_M2);
    for y in [-720, -310, 100, 510] {
        for x in [-300, 110] {
            c.rect(VIA1, Rect::new(x, y, x + V1_A, y + V1_A));
        }
    }

    // device mark, name and tie
    let tie_inner = TIE_OUTER.grown(-TIE_WIDTH);
    let psd_outer = TIE_OUTER.grown(NPNG2_C);
    let psd_inner = tie_inner.grown(-NPNG2_C);
    c.rect(TRANS, psd_inner);
    c.label(MODEL, TEXT, Point::new(15, 2310));

    // DRC recognition reads these terminal marks, the emitter pin inside TRANS
    // among them.
    c.rect(METAL2_PIN, Rect::new(-745, -780, 745, 770));
    c.rect(METAL1_PIN, Rect::new(-965, -1260, 975, -1020));
    c.rect(METAL1_PIN, Rect::new(-915, 1010, 925, 1250));
    c.label("E", TEXT, Point::new(0, -5));
    c.label("B", TEXT, Point::new(5, -1140));
    c.label("C", TEXT, Point::new(5, 1130));
    for side in TIE_OUTER.frame(TIE_WIDTH) {
        c.rect(ACTIV, side);
    }
    for side in psd_outer.frame(TIE_WIDTH + 2 * NPNG2_C) {
        c.rect(PSD, side);
    }
    Ok(c)
}
