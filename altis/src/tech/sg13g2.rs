// ==============================================================================
// sg13g2.rs: SG13G2 layer map and layout rules
// ==============================================================================

use super::Layer;

// ------------------------------------------------------------------------------
// Layers (KLayout layer map of the kit)
// ------------------------------------------------------------------------------

pub const ACTIV:         Layer = Layer::new(1, 0);
pub const ACTIV_MASK:    Layer = Layer::new(1, 20);
pub const GATPOLY:       Layer = Layer::new(5, 0);
pub const CONT:          Layer = Layer::new(6, 0);
pub const NSD:           Layer = Layer::new(7, 0);
pub const NSD_BLOCK:     Layer = Layer::new(7, 21);
pub const GATPOLY_FILL:  Layer = Layer::new(5, 22);
pub const METAL1:        Layer = Layer::new(8, 0);
pub const METAL1_PIN:    Layer = Layer::new(8, 2);
pub const METAL2:        Layer = Layer::new(10, 0);
pub const METAL2_PIN:    Layer = Layer::new(10, 2);
pub const PSD:           Layer = Layer::new(14, 0);
pub const RES:           Layer = Layer::new(24, 0);
pub const VIA1:          Layer = Layer::new(19, 0);
pub const TRANS:         Layer = Layer::new(26, 0);
pub const IND:           Layer = Layer::new(27, 0);
pub const SALBLOCK:      Layer = Layer::new(28, 0);
pub const VIA2:          Layer = Layer::new(29, 0);
pub const METAL3:        Layer = Layer::new(30, 0);
pub const METAL3_PIN:    Layer = Layer::new(30, 2);
pub const NWELL:         Layer = Layer::new(31, 0);
pub const NBULAY:        Layer = Layer::new(32, 0);
pub const EMWIND:        Layer = Layer::new(33, 0);
pub const MIM:           Layer = Layer::new(36, 0);
pub const SUBSTRATE:     Layer = Layer::new(40, 0);
pub const THICKGATEOX:   Layer = Layer::new(44, 0);
pub const PWELL_BLOCK:   Layer = Layer::new(46, 21);
pub const VIA3:          Layer = Layer::new(49, 0);
pub const METAL4:        Layer = Layer::new(50, 0);
pub const METAL4_PIN:    Layer = Layer::new(50, 2);
pub const HEATTRANS:     Layer = Layer::new(51, 0);
pub const DIGISUB:       Layer = Layer::new(60, 0);
pub const TEXT:          Layer = Layer::new(63, 0);
pub const VIA4:          Layer = Layer::new(66, 0);
pub const RECOG_ESD:     Layer = Layer::new(99, 30);
pub const RECOG_DIODE:   Layer = Layer::new(99, 31);
pub const EXTBLOCK:      Layer = Layer::new(111, 0);
pub const METAL5:        Layer = Layer::new(67, 0);
pub const METAL5_PIN:    Layer = Layer::new(67, 2);
pub const TOPVIA1:       Layer = Layer::new(125, 0);
pub const TOPMETAL1:     Layer = Layer::new(126, 0);
pub const TOPMETAL1_PIN: Layer = Layer::new(126, 2);
pub const POLYRES:       Layer = Layer::new(128, 0);
pub const VMIM:          Layer = Layer::new(129, 0);
pub const TOPVIA2:       Layer = Layer::new(133, 0);
pub const TOPMETAL2:     Layer = Layer::new(134, 0);
pub const TOPMETAL2_PIN: Layer = Layer::new(134, 2);
pub const EMWIHV:        Layer = Layer::new(156, 0);
pub const PR_BOUNDARY:   Layer = Layer::new(189, 0);

// Metal layers in routing order, with their pin datatype and LEF name
pub const METALS: [(Layer, Layer, &str); 7] = [
    (METAL1,    METAL1_PIN,    "Metal1"),
    (METAL2,    METAL2_PIN,    "Metal2"),
    (METAL3,    METAL3_PIN,    "Metal3"),
    (METAL4,    METAL4_PIN,    "Metal4"),
    (METAL5,    METAL5_PIN,    "Metal5"),
    (TOPMETAL1, TOPMETAL1_PIN, "TopMetal1"),
    (TOPMETAL2, TOPMETAL2_PIN, "TopMetal2"),
];

// Cut layers, with the metal below and the metal above
pub const VIAS: [(Layer, Layer, Layer); 6] = [
    (VIA1,    METAL1,    METAL2),
    (VIA2,    METAL2,    METAL3),
    (VIA3,    METAL3,    METAL4),
    (VIA4,    METAL4,    METAL5),
    (TOPVIA1, METAL5,    TOPMETAL1),
    (TOPVIA2, TOPMETAL1, TOPMETAL2),
];

// Datatype of the kit's label layers (Metal1 text on 8/25), where its LVS
// reads net names
pub const LABEL_DATATYPE: i16 = 25;

pub fn pin_layer(metal: Layer) -> Option<Layer> {
    METALS.iter().find(|m| m.0 == metal).map(|m| m.1)
}

pub fn lef_name(metal: Layer) -> Option<&'static str> {
    METALS.iter().find(|m| m.0 == metal || m.1 == metal).map(|m| m.2)
}

// ------------------------------------------------------------------------------
// Layout rules in nm (SG13G2 layout rules document)
// ------------------------------------------------------------------------------

// Front end
pub const NW_C:       i64 = 310;  // NW.c      NWell enclosure of P+Activ not in ThickGateOx
pub const NW_C1:      i64 = 620;  // NW.c1     NWell enclosure of P+Activ in ThickGateOx
pub const NW_E:       i64 = 240;  // NW.e      NWell enclosure of an NWell tie not in ThickGateOx
pub const ACT_A:      i64 = 150;  // Act.a     min Activ width
pub const ACT_B:      i64 = 210;  // Act.b     min Activ space
pub const TGO_A:      i64 = 270;  // TGO.a     ThickGateOx extension over Activ
pub const TGO_B:      i64 = 270;  // TGO.b     ThickGateOx space to Activ outside it
pub const TGO_C:      i64 = 340;  // TGO.c     ThickGateOx extension over GatPoly over Activ
pub const TGO_E:      i64 = 860;  // TGO.e     min ThickGateOx space
pub const GAT_A:      i64 = 130;  // Gat.a     min GatPoly width
pub const GAT_A3:     i64 = 450;  // Gat.a3    min GatPoly width of a 3.3 V NFET
pub const GAT_A4:     i64 = 400;  // Gat.a4    min GatPoly width of a 3.3 V PFET
pub const GAT_B:      i64 = 180;  // Gat.b     min GatPoly space
pub const GAT_C:      i64 = 180;  // Gat.c     GatPoly end cap over Activ
pub const GAT_D:      i64 = 70;   // Gat.d     min GatPoly space to Activ
pub const PSD_C:      i64 = 180;  // pSD.c     pSD enclosure of P+Activ in NWell
pub const PSD_D:      i64 = 180;  // pSD.d     pSD space to unrelated N+Activ in PWell
pub const PSD_I:      i64 = 300;  // pSD.i     pSD enclosure of a PFET gate not in ThickGateOx
pub const PSD_I1:     i64 = 400;  // pSD.i1    pSD enclosure of a PFET gate in ThickGateOx
pub const PSD_A:      i64 = 310;  // pSD.a     min pSD width
pub const PSD_B:      i64 = 310;  // pSD.b     min pSD space or notch
pub const PSD_C1:     i64 = 30;   // pSD.c1    pSD enclosure of P+Activ in PWell
pub const CNT_A:      i64 = 160;  // Cnt.a     Cont width
pub const CNT_B:      i64 = 180;  // Cnt.b     min Cont space
pub const CNT_B1:     i64 = 200;  // Cnt.b1    Cont space in one direction of an array over 4 by 4
pub const CNT_C:      i64 = 70;   // Cnt.c     Activ enclosure of Cont
pub const CNT_D:      i64 = 70;   // Cnt.d     GatPoly enclosure of Cont
pub const CNT_E:      i64 = 140;  // Cnt.e     Cont on GatPoly space to Activ
pub const CNT_F:      i64 = 110;  // Cnt.f     Cont on Activ space to GatPoly
pub const CNT_G2:     i64 = 90;   // Cnt.g2    pSD overlap of Cont on pSD-Activ

// Metal1 to Metal5 and vias
pub const M1_A:       i64 = 160;  // M1.a      min Metal1 width
pub const M1_B:       i64 = 180;  // M1.b      min Metal1 space
pub const M1_C1:      i64 = 50;   // M1.c1     Metal1 endcap enclosure of Cont
pub const M1_E:       i64 = 220;  // M1.e      Metal1 space next to a line wider than 0.3 um
pub const MN_A:       i64 = 200;  // Mn.a      min Metal(n) width
pub const MN_B:       i64 = 210;  // Mn.b      min Metal(n) space
pub const MN_C1:      i64 = 50;   // Mn.c1     Metal(n) endcap enclosure of Via(n-1)
pub const MN_D:       i64 = 144000; // Mn.d    min Metal(n) area (nm2)
pub const MN_E:       i64 = 240;  // Mn.e      Metal(n) space next to a line wider than 0.39 um
pub const MN_F:       i64 = 600;  // Mn.f      Metal(n) space of lines wider than 10 um over a 10 um run
pub const V1_A:       i64 = 190;  // V1.a      Via1 width
pub const V1_B:       i64 = 220;  // V1.b      min Via1 space
pub const V1_C1:      i64 = 50;   // V1.c1     Metal1 endcap enclosure of Via1
pub const VN_A:       i64 = 190;  // Vn.a      Via(n) width
pub const VN_B:       i64 = 220;  // Vn.b      min Via(n) space
pub const VN_B1:      i64 = 290;  // Vn.b1     Via(n) space in one direction of an array over 3 by 3
pub const VN_C1:      i64 = 50;   // Vn.c1     Metal(n) endcap enclosure of Via(n)

// Top metals and vias
pub const TM1_A:      i64 = 1640; // TM1.a     min TopMetal1 width
pub const TM1_B:      i64 = 1640; // TM1.b     min TopMetal1 space
pub const TM2_A:      i64 = 2000; // TM2.a     min TopMetal2 width
pub const TM2_B:      i64 = 2000; // TM2.b     min TopMetal2 space
pub const TV1_A:      i64 = 420;  // TV1.a     TopVia1 width
pub const TV1_B:      i64 = 420;  // TV1.b     min TopVia1 space
pub const TV1_C:      i64 = 100;  // TV1.c     Metal5 enclosure of TopVia1
pub const TV1_D:      i64 = 420;  // TV1.d     TopMetal1 enclosure of TopVia1
pub const TV2_A:      i64 = 900;  // TV2.a     TopVia2 width
pub const TV2_B:      i64 = 1060; // TV2.b     min TopVia2 space
pub const TV2_C:      i64 = 500;  // TV2.c     TopMetal1 enclosure of TopVia2
pub const TV2_D:      i64 = 500;  // TV2.d     TopMetal2 enclosure of TopVia2

// MIM capacitor
// Inside MIM, TopVia1 lands on the MIM plate rather than on Metal5, and Vmim
// may take its place; the rules document gives Vmim no rules of its own.
pub const MIM_A:      i64 = 1140; // MIM.a     min MIM width
pub const MIM_B:      i64 = 600;  // MIM.b     min MIM space
pub const MIM_C:      i64 = 600;  // MIM.c     Metal5 enclosure of MIM
pub const MIM_D:      i64 = 360;  // MIM.d     MIM enclosure of TopVia1
pub const MIM_E:      i64 = 600;  // MIM.e     min TopMetal1 space to MIM

// The kit's cmim cell spaces its Vmim cuts twice TV1.b apart
pub const CMIM_VIA_SPACE: i64 = 840;

// Poly resistor rppd
pub const RPPD_A:     i64 = 500;  // Rppd.a    min GatPoly width
pub const RPPD_B:     i64 = 180;  // Rppd.b    min pSD enclosure of GatPoly
pub const RPPD_C:     i64 = 200;  // Rppd.c    min and max SalBlock space to Cont
pub const RPPD_D:     i64 = 180;  // Rppd.d    min EXTBlock enclosure of GatPoly
pub const RPPD_E:     i64 = 500;  // Rppd.e    min SalBlock length
pub const SAL_B:      i64 = 420;  // Sal.b     min SalBlock space or notch
pub const SAL_C:      i64 = 200;  // Sal.c     min SalBlock extension over Activ or GatPoly
pub const EXTB_C:     i64 = 310;  // EXTB.c    min EXTBlock space to pSD
pub const CNTB_A:     i64 = 160;  // CntB.a    ContBar width
pub const CNTB_A1:    i64 = 340;  // CntB.a1   min ContBar length
pub const CNTB_D:     i64 = 70;   // CntB.d    min GatPoly enclosure of ContBar

// NPN transistor
pub const NPNG2_C:    i64 = 200;  // npnG2.c   pSD enclosure of Activ inside the NPN substrate tie
pub const NPNG2_E:    i64 = 270;  // npnG2.e   min unrelated Cont space to TRANS
pub const NPN13G2_A:  i64 = 900;  // npn13G2.a emitter length
pub const NPN13G2_WE: i64 = 70;   // npn13G2   emitter width

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::GRID;

    #[test]
    fn metals_in_routing_order() {
        let names: Vec<&str> = METALS.iter().map(|m| m.2).collect();
        assert_eq!(names, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]);
        for (i, (metal, pin, name)) in METALS.iter().enumerate() {
            assert!(METALS[..i].iter().all(|m| m.0 != *metal), "{name} repeats a layer");
            assert_eq!((pin.number, pin.datatype), (metal.number, 2), "{name} pin layer");
        }
    }

    #[test]
    fn pin_and_lef_lookup() {
        for (metal, pin, name) in METALS.iter() {
            assert_eq!(pin_layer(*metal), Some(*pin));
            assert_eq!(lef_name(*metal), Some(*name));
            assert_eq!(lef_name(*pin), Some(*name));
        }
        assert_eq!(pin_layer(ACTIV), None);
        assert_eq!(lef_name(ACTIV), None);
    }

    #[test]
    fn vias_join_adjacent_metals() {
        assert_eq!(VIAS.len(), METALS.len() - 1);
        for (via, pair) in VIAS.iter().zip(METALS.windows(2)) {
            assert_eq!((via.1, via.2), (pair[0].0, pair[1].0), "cut layer {:?}", via.0);
        }
    }

    // Reads this file, so a rule added later is checked without being listed here
    #[test]
    fn rules_on_grid() {
        let rules: Vec<&str> = include_str!("sg13g2.rs")
            .lines()
            .filter(|line| line.starts_with("pub const") && line.contains(" i64 = "))
            .collect();
        assert!(!rules.is_empty());
        for line in rules {
            let value = line.split(['=', ';']).nth(1).unwrap_or("").trim();
            let nm: i64 = value.parse().unwrap_or_else(|_| panic!("not a literal: {line}"));
            assert_eq!(nm % GRID, 0, "off the {GRID} nm grid: {line}");
        }
    }
}
