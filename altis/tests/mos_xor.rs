// ==============================================================================
// mos_xor.rs: native MOS devices against the kit's reference cells
// ==============================================================================

use std::path::PathBuf;

use altis::cell::Library;
use altis::device::mos::{Flavour, Head, Mos, Polarity, XOR_LAYERS};
use altis::tech::sg13g2::*;
use altis::tech::Layer;
use altis::xor;

// Layers whose presence over a gate turns it into another device or none
const EXCLUDING: [Layer; 19] = [
    NSD,
    NSD_BLOCK,
    PWELL_BLOCK,
    TRANS,
    EMWIND,
    EMWIHV,
    SALBLOCK,
    POLYRES,
    EXTBLOCK,
    RES,
    ACTIV_MASK,
    RECOG_DIODE,
    RECOG_ESD,
    IND,
    SUBSTRATE,
    GATPOLY_FILL,
    NBULAY,
    DIGISUB,
    HEATTRANS,
];

fn kit_gds() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
}

// the parameters of each reference cell
fn references() -> [Mos; 4] {
    let mos = |polarity, flavour, w, l| Mos { polarity, flavour, w, l, fingers: 1 };
    [
        mos(Polarity::N, Flavour::Lv, 150, 130),
        mos(Polarity::P, Flavour::Lv, 150, 130),
        mos(Polarity::N, Flavour::Hv, 600, 450),
        mos(Polarity::P, Flavour::Hv, 300, 400),
    ]
}

// a device cell holds no instances, so its own shapes are all it draws
fn native(mos: &Mos) -> xor::Polygons {
    xor::from_shapes(&mos.layout(Head::None).unwrap().drawn)
}

// The kit's nmosHV has drain Metal1 10 nm wider than its contact on each
// side, where its source Metal1 and every other cell match the contact.
#[test]
fn xor_with_kit_cells_is_empty() {
    for mos in references() {
        let reference = xor::from_gds(&kit_gds(), mos.kit_cell()).unwrap();
        let ours = native(&mos);
        for (layer, area) in xor::compare(&ours, &reference, &XOR_LAYERS) {
            let expected = if mos.kit_cell() == "nmosHV" && layer == METAL1 { 2.0 * 10.0 * 600.0 } else { 0.0 };
            assert_eq!(area, expected, "{}: XOR on {layer:?} is {area} nm2", mos.kit_cell());
        }
        for layer in [ACTIV, GATPOLY, CONT, METAL1] {
            assert!(reference.contains_key(&layer), "{} has nothing on {layer:?}", mos.kit_cell());
        }
    }
}

#[test]
fn no_excluding_layer_is_drawn() {
    for mos in references() {
        for head in [Head::None, Head::Below] {
            let mut lib = Library::default();
            let cell = mos.layout(head).unwrap();
            let name = cell.name.clone();
            lib.add(cell).unwrap();
            let ours = xor::from_shapes(&lib.flatten(&name).unwrap());
            for layer in EXCLUDING {
                assert!(!ours.contains_key(&layer), "{name} draws {layer:?}");
            }
        }
    }
}

// The kit cells hold HeatTrans over the gate and, in pmos and pmosHV, a
// Substrate box on the drain, which no MOS extraction reads.
#[test]
fn kit_marks_left_out_lie_off_the_gate() {
    for mos in references() {
        let reference = xor::from_gds(&kit_gds(), mos.kit_cell()).unwrap();
        let substrate = reference.get(&SUBSTRATE).cloned().unwrap_or_default();
        let expected = if mos.polarity == Polarity::P { 1 } else { 0 };
        assert_eq!(substrate.len(), expected, "{}", mos.kit_cell());
        let gate = mos.geometry().unwrap().gates[0];
        for poly in substrate {
            let xs: Vec<i64> = poly.iter().map(|p| p.x).collect();
            assert!(xs.iter().min().unwrap() >= &gate.x1, "{}: Substrate over the gate", mos.kit_cell());
        }
    }
}

#[test]
fn shifted_gate_is_caught() {
    let mos = references()[2];
    let reference = xor::from_gds(&kit_gds(), mos.kit_cell()).unwrap();
    let mut ours = native(&mos);
    for poly in ours.get_mut(&GATPOLY).unwrap() {
        for p in poly.iter_mut() {
            p.x += 5;
        }
    }
    let diff = xor::compare(&ours, &reference, &[GATPOLY]);
    assert!((diff[0].1 - 2.0 * 5.0 * 960.0).abs() < 1e-6, "5 nm shift gave {} nm2", diff[0].1);
}

#[test]
fn missing_reference_fails() {
    assert!(xor::from_gds(&kit_gds(), "nokit_nmos").unwrap_err().contains("nokit_nmos"));
}
