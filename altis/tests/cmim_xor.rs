// ==============================================================================
// cmim_xor.rs: native cap_cmim against the kit's PCell and reference cell
// ==============================================================================

mod common;

use altis::device::cmim::{Cmim, XOR_LAYERS};
use altis::geom::Point;
use altis::tech::sg13g2::*;
use altis::tech::Layer;
use altis::xor;

// The PCell draws no pin shapes, which the reference cell has; they repeat
// the plates and are compared against the reference cell alone. TEXT holds
// the name and value labels, which no extraction reads.
const PINS: [Layer; 2] = [METAL5_PIN, TOPMETAL1_PIN];
const PLATES: [Layer; 4] = [MIM, METAL5, VMIM, TOPMETAL1];

fn native(cap: &Cmim) -> xor::Polygons {
    xor::from_shapes(&cap.layout().unwrap().drawn)
}

fn differences(name: &str, ours: &xor::Polygons, kit: &xor::Polygons, layers: &[Layer]) -> Vec<String> {
    let mut out = Vec::new();
    for (layer, area) in xor::compare(ours, kit, layers) {
        if area != 0.0 {
            out.push(format!("{name}: XOR on {layer:?} is {area} nm2"));
        }
    }
    for layer in kit.keys().filter(|l| !XOR_LAYERS.contains(l) && **l != TEXT) {
        out.push(format!("{name}: the kit draws {layer:?}, which is not compared"));
    }
    out
}

fn pcell_args(cap: &Cmim) -> (String, Vec<String>) {
    (cap.name(), vec!["cmim".into(), format!("w={}n", cap.w), format!("l={}n", cap.l)])
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

// the sampling unit and its dummy strips, the bias compensation capacitor,
// the kit's minimum, an oblong one and one whose cuts do not centre on the
// grid
#[test]
fn xor_with_kit_pcells() {
    let cases = [
        Cmim { w: 12860, l: 12860 },
        Cmim { w: 3000, l: 12860 },
        Cmim { w: 12860, l: 3000 },
        Cmim { w: 3000, l: 3000 },
        Cmim { w: 25000, l: 25000 },
        Cmim { w: MIM_A, l: MIM_A },
        Cmim { w: 6000, l: 20000 },
        Cmim { w: 12855, l: 7005 },
    ];
    let (dir, files) = common::draw("cmim", &cases.iter().map(pcell_args).collect::<Vec<_>>());

    let mut failures = Vec::new();
    for (cap, gds) in cases.iter().zip(&files) {
        let kit = xor::from_gds(gds, "cmim").unwrap();
        for layer in PLATES {
            assert!(kit.contains_key(&layer), "{}: the PCell draws nothing on {layer:?}", cap.name());
        }
        failures.extend(differences(&cap.name(), &native(cap), &kit, &PLATES));
    }
    assert!(failures.is_empty(), "{} differences:\n{}", failures.len(), failures.join("\n"));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn xor_with_kit_reference_cell() {
    let kit = xor::from_gds(&common::kit_gds(), "cmim").unwrap();
    for layer in XOR_LAYERS {
        assert!(kit.contains_key(&layer), "the kit cell has no shape on {layer:?}");
    }
    let failures = differences("cmim", &native(&Cmim { w: 6990, l: 6990 }), &kit, &XOR_LAYERS);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    let pins = differences("cmim", &native(&Cmim { w: 6990, l: 6990 }), &kit, &PINS);
    assert!(pins.is_empty(), "{}", pins.join("\n"));
}

// one cut row 5 nm off, and a plate one grid step short
#[test]
fn small_moves_are_caught() {
    let kit = xor::from_gds(&common::kit_gds(), "cmim").unwrap();
    let mut ours = native(&Cmim { w: 6990, l: 6990 });
    for poly in ours.get_mut(&VMIM).unwrap().iter_mut().take(5) {
        for p in poly.iter_mut() {
            *p = Point::new(p.x + 5, p.y);
        }
    }
    let diff = xor::compare(&ours, &kit, &[VMIM]);
    assert_eq!(diff[0].1, 5.0 * 2.0 * 5.0 * TV1_A as f64);
    let short = native(&Cmim { w: 6985, l: 6990 });
    assert!(!differences("short", &short, &kit, &[MIM]).is_empty());
}

#[test]
fn missing_cell_and_garbled_gds_fail() {
    assert!(xor::from_gds(&common::kit_gds(), "nokit_cmim").unwrap_err().contains("nokit_cmim"));
    let dir = common::scratch("cmim", "garbled");
    let garbled = dir.join("garbled.gds");
    std::fs::write(&garbled, b"not a GDS stream").unwrap();
    assert!(xor::from_gds(&garbled, "cmim").is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}
