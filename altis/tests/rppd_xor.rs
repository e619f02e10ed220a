// ==============================================================================
// rppd_xor.rs: native rppd against the kit's PCell and reference cell
// ==============================================================================

mod common;

use altis::device::rppd::{Rppd, XOR_LAYERS};
use altis::geom::Point;
use altis::tech::sg13g2::*;
use altis::tech::Layer;
use altis::xor;

// Kit layers left out: the Metal1 pins, which repeat the head Metal1, the
// TEXT label with the resistance, and HeatRes over the body with its label,
// a mark for thermal simulation that neither Magic (ignore HEATRES) nor the
// KLayout rppd derivation reads
const HEATRES: Layer = Layer::new(52, 0);
const LEFT_OUT: [Layer; 3] = [METAL1_PIN, TEXT, HEATRES];

// Layers whose presence over the body makes it another device or none
const EXCLUDING: [Layer; 12] =
    [ACTIV, NSD, NSD_BLOCK, PWELL_BLOCK, NBULAY, THICKGATEOX, TRANS, EMWIND, EMWIHV, ACTIV_MASK, RECOG_DIODE, SUBSTRATE];

fn pcell_args(rppd: &Rppd) -> (String, Vec<String>) {
    (rppd.cell_name(), vec!["rppd".into(), format!("w={}n", rppd.w), format!("l={}n", rppd.l), "b=0".into()])
}

fn native(rppd: &Rppd) -> xor::Polygons {
    xor::from_shapes(&rppd.layout().unwrap().drawn)
}

// ------------------------------------------------------------------------------
// Alignment and comparison
// ------------------------------------------------------------------------------

fn lower_left(polygons: &xor::Polygons, layer: Layer) -> Point {
    let points = polygons.get(&layer).into_iter().flatten().flatten();
    let x = points.clone().map(|p| p.x).min().expect("no PolyRes to align on");
    let y = points.map(|p| p.y).min().unwrap();
    Point::new(x, y)
}

fn shifted(polygons: &xor::Polygons, layers: &[Layer], dx: i64, dy: i64) -> xor::Polygons {
    polygons
        .iter()
        .map(|(layer, polys)| {
            let (dx, dy) = if layers.contains(layer) { (dx, dy) } else { (0, 0) };
            let moved = polys.iter().map(|p| p.iter().map(|q| Point::new(q.x + dx, q.y + dy)).collect()).collect();
            (*layer, moved)
        })
        .collect()
}

// Differences of one cell, the kit's cell aligned on ours by the body
fn differences(name: &str, ours: &xor::Polygons, kit: &xor::Polygons) -> Vec<String> {
    let (a, b) = (lower_left(ours, POLYRES), lower_left(kit, POLYRES));
    let kit = shifted(kit, &kit.keys().copied().collect::<Vec<_>>(), a.x - b.x, a.y - b.y);
    let mut out = Vec::new();
    for (layer, area) in xor::compare(ours, &kit, &XOR_LAYERS) {
        if area != 0.0 {
            out.push(format!("{name}: XOR on {layer:?} is {area} nm2"));
        }
    }
    for layer in kit.keys().filter(|l| !XOR_LAYERS.contains(l) && !LEFT_OUT.contains(l)) {
        out.push(format!("{name}: the kit draws {layer:?}, which is neither compared nor left out"));
    }
    for layer in EXCLUDING.iter().filter(|l| ours.contains_key(l)) {
        out.push(format!("{name}: the native device draws {layer:?}"));
    }
    out
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

// the kit's minimum, the loop segment, a wide one and an odd width
#[test]
fn xor_with_kit_pcells() {
    let cases = [
        Rppd { w: 500, l: 500 },
        Rppd { w: 500, l: 54000 },
        Rppd { w: 1000, l: 10000 },
        Rppd { w: 2005, l: 3335 },
    ];
    let (dir, files) = common::draw("rppd", &cases.iter().map(pcell_args).collect::<Vec<_>>());

    let mut failures = Vec::new();
    for (rppd, gds) in cases.iter().zip(&files) {
        let kit = xor::from_gds(gds, "rppd").unwrap();
        for layer in XOR_LAYERS {
            assert!(kit.contains_key(&layer), "{}: the PCell draws nothing on {layer:?}", rppd.cell_name());
        }
        failures.extend(differences(&rppd.cell_name(), &native(rppd), &kit));
    }
    assert!(failures.is_empty(), "{} differences:\n{}", failures.len(), failures.join("\n"));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn xor_with_kit_reference_cell() {
    let kit = xor::from_gds(&common::kit_gds(), "rppd").unwrap();
    let failures = differences("rppd", &native(&Rppd { w: 500, l: 500 }), &kit);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn shifted_bars_are_caught() {
    let reference = xor::from_gds(&common::kit_gds(), "rppd").unwrap();
    let ours = shifted(&native(&Rppd { w: 500, l: 500 }), &[CONT], 5, 0);
    let diff = xor::compare(&ours, &reference, &[CONT]);
    assert_eq!(diff[0].1, 2.0 * 2.0 * 5.0 * CNTB_A as f64, "a 5 nm shift of both bars");
    assert!(!differences("rppd", &ours, &reference).is_empty());
}

// a check that cannot run fails, and writes nothing
fn expect_failure(tag: &str, args: &[&str], message: &str) {
    common::expect_failure("rppd", tag, &mut std::process::Command::new(common::python()), args, message);
}

#[test]
fn unknown_pcell_fails() {
    expect_failure("nokit", &["nokit", "w=0.5u", "l=0.5u", "b=0"], "has no PCell 'nokit'");
}

#[test]
fn garbled_arguments_fail() {
    expect_failure("garbled", &["rppd", "w=0.5x", "l=1u", "b=0"], "is not a length");
    expect_failure("off_grid", &["rppd", "w=0.502u", "l=1u", "b=0"], "off the 5 nm grid");
    expect_failure("no_bends", &["rppd", "w=0.5u", "l=1u"], "needs b");
    expect_failure("unknown_key", &["rppd", "w=0.5u", "l=1u", "b=0", "r=1"], "sets no parameter 'r'");
    expect_failure("bends", &["rppd", "w=0.5u", "l=1u", "b=one"], "not a whole number");
}

// The PCell prints and draws its minimum for a narrower segment
#[test]
fn size_under_the_kit_minimum_fails() {
    expect_failure("narrow", &["rppd", "w=0.45u", "l=1u", "b=0"], "Width < 0.5");
}
