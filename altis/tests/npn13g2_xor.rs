// ==============================================================================
// npn13g2_xor.rs: native npn13G2 against the kit's reference cell
// ==============================================================================

use std::path::PathBuf;

use altis::cell::Library;
use altis::device::npn13g2;
use altis::tech::sg13g2::*;
use altis::xor;

// recognition layers
const RECOGNITION: [altis::tech::Layer; 13] = [
    ACTIV, ACTIV_MASK, PSD, NSD_BLOCK, CONT, METAL1, METAL1_PIN, VIA1, METAL2, METAL2_PIN, TRANS, EMWIND, HEATTRANS,
];

fn kit_gds() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
}

fn native() -> xor::Polygons {
    let mut lib = Library::default();
    lib.add(npn13g2::layout().unwrap()).unwrap();
    xor::from_shapes(&lib.flatten(npn13g2::CELL).unwrap())
}

#[test]
fn xor_with_kit_cell_is_empty() {
    let reference = xor::from_gds(&kit_gds(), "npn13G2").unwrap();
    for layer in RECOGNITION {
        assert!(reference.contains_key(&layer), "the kit cell has no shape on {layer:?}");
    }
    for (layer, area) in xor::compare(&native(), &reference, &RECOGNITION) {
        assert_eq!(area, 0.0, "XOR on {layer:?} is {area} nm2");
    }
}

#[test]
fn shifted_emitter_is_caught() {
    let reference = xor::from_gds(&kit_gds(), "npn13G2").unwrap();
    let mut ours = native();
    for poly in ours.get_mut(&EMWIND).unwrap() {
        for p in poly.iter_mut() {
            p.x += 5;
        }
    }
    let diff = xor::compare(&ours, &reference, &[EMWIND]);
    assert!((diff[0].1 - 2.0 * 5.0 * 900.0).abs() < 1e-6, "5 nm shift gave {} nm2", diff[0].1);
}

#[test]
fn missing_cell_and_garbled_gds_fail() {
    let err = xor::from_gds(&kit_gds(), "nokit_npn").unwrap_err();
    assert!(err.contains("nokit_npn"));
    let dir = std::env::temp_dir().join(format!("altis_xor_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let garbled = dir.join("garbled.gds");
    std::fs::write(&garbled, b"this is not a GDS stream").unwrap();
    assert!(xor::from_gds(&garbled, "npn13G2").is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn recognition_labels_as_in_kit_cell() {
    let (_, kit_texts) = xor::read_gds(&kit_gds(), "npn13G2").unwrap();
    let mut lib = Library::default();
    lib.add(npn13g2::layout().unwrap()).unwrap();
    let ours: Vec<_> = lib.get(npn13g2::CELL).unwrap().labels.iter().map(|l| (l.layer, l.at, l.text.clone())).collect();
    assert_eq!(ours.len(), 4);
    for label in &ours {
        assert!(kit_texts.contains(label), "label {label:?} is not in the kit cell");
    }
}
