// ==============================================================================
// sg13g2.rs: SG13G2 layer map and layout rules
// ==============================================================================

use super::Layer;

// ------------------------------------------------------------------------------
// Layers (KLayout layer map of the kit)
// ------------------------------------------------------------------------------

pub const ACTIV: Layer = Layer::new(1, 0);
pub const ACTIV_MASK: Layer = Layer::new(1, 20);
pub const GATPOLY: Layer = Layer::new(5, 0);
pub const CONT: Layer = Layer::new(6, 0);
pub const NSD: Layer = Layer::new(7, 0);
pub const NSD_BLOCK: Layer = Layer::new(7, 21);
pub const METAL1: Layer = Layer::new(8, 0);
pub const METAL1_PIN: Layer = Layer::new(8, 2);
pub const METAL2: Layer = Layer::new(10, 0);
pub const METAL2_PIN: Layer = Layer::new(10, 2);
pub const PSD: Layer = Layer::new(14, 0);
pub const VIA1: Layer = Layer::new(19, 0);
pub const TRANS: Layer = Layer::new(26, 0);
pub const VIA2: Layer = Layer::new(29, 0);
pub const METAL3: Layer = Layer::new(30, 0);
pub const METAL3_PIN: Layer = Layer::new(30, 2);
pub const NWELL: Layer = Layer::new(31, 0);
pub const EMWIND: Layer = Layer::new(33, 0);
pub const HEATTRANS: Layer = Layer::new(51, 0);
pub const TEXT: Layer = Layer::new(63, 0);
pub const PR_BOUNDARY: Layer = Layer::new(189, 0);

// Metal layers in routing order, with their pin datatype and LEF name
pub const METALS: [(Layer, Layer, &str); 3] = [
    (METAL1, METAL1_PIN, "Metal1"),
    (METAL2, METAL2_PIN, "Metal2"),
    (METAL3, METAL3_PIN, "Metal3"),
];

pub fn pin_layer(metal: Layer) -> Option<Layer> {
    METALS.iter().find(|m| m.0 == metal).map(|m| m.1)
}

pub fn lef_name(metal: Layer) -> Option<&'static str> {
    METALS.iter().find(|m| m.0 == metal || m.1 == metal).map(|m| m.2)
}

// ------------------------------------------------------------------------------
// Layout rules in nm (SG13G2 layout rules document)
// ------------------------------------------------------------------------------

pub const ACT_A: i64 = 150; // Act.a   min Activ width
pub const ACT_B: i64 = 210; // Act.b   min Activ space
pub const PSD_A: i64 = 310; // pSD.a   min pSD width
pub const PSD_C1: i64 = 30; // pSD.c1  pSD enclosure of P+Activ in PWell
pub const CNT_A: i64 = 160; // Cnt.a   Cont width
pub const CNT_B: i64 = 180; // Cnt.b   min Cont space
pub const CNT_C: i64 = 70; // Cnt.c   Activ enclosure of Cont
pub const CNT_G2: i64 = 90; // Cnt.g2  pSD overlap of Cont on pSD-Activ
pub const M1_A: i64 = 160; // M1.a    min Metal1 width
pub const M1_B: i64 = 180; // M1.b    min Metal1 space
pub const M1_C1: i64 = 50; // M1.c1   Metal1 endcap enclosure of Cont
pub const M1_E: i64 = 220; // M1.e    Metal1 space next to a line wider than 0.3 um
pub const MN_A: i64 = 200; // Mn.a    min Metal(n) width
pub const MN_B: i64 = 210; // Mn.b    min Metal(n) space
pub const MN_C1: i64 = 50; // Mn.c1   Metal(n) endcap enclosure of Via(n-1)
pub const MN_E: i64 = 240; // Mn.e    Metal(n) space next to a line wider than 0.3 um
pub const V1_A: i64 = 190; // V1.a    Via1 width
pub const V1_B: i64 = 220; // V1.b    min Via1 space
pub const V1_C1: i64 = 50; // V1.c1   Metal1 endcap enclosure of Via1
pub const VN_A: i64 = 190; // Vn.a    Via(n) width
pub const VN_B: i64 = 220; // Vn.b    min Via(n) space
pub const VN_C1: i64 = 50; // Vn.c1   Metal(n) endcap enclosure of Via(n)
pub const NPNG2_C: i64 = 200; // npnG2.c pSD enclosure of Activ inside the NPN substrate tie
pub const NPNG2_E: i64 = 270; // npnG2.e min unrelated Cont space to TRANS
pub const NPN13G2_A: i64 = 900; // npn13G2.a emitter length
pub const NPN13G2_WE: i64 = 70; // npn13G2 emitter width
