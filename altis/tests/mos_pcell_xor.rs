// ==============================================================================
// mos_pcell_xor.rs: native MOS devices against the kit's PCells
// ==============================================================================

mod common;

use std::process::Command;

use altis::device::mos::{Flavour, Head, Mos, Polarity, XOR_LAYERS};
use altis::geom::Point;
use altis::tech::sg13g2::*;
use altis::tech::Layer;
use altis::xor;

// Kit layers left out: pins, labels, HeatTrans over the gate and the Substrate
// box on the pmos drain, none of which a MOS extraction reads as a device
const GATPOLY_PIN: Layer = Layer::new(5, 2);
const LEFT_OUT: [Layer; 5] = [METAL1_PIN, GATPOLY_PIN, TEXT, HEATTRANS, SUBSTRATE];

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

// sizes of the array test cells and a few more, each at 1, 2 and 3 fingers
fn cases() -> Vec<Mos> {
    let sizes = [
        (Polarity::P, Flavour::Hv, 2000,  2000),
        (Polarity::P, Flavour::Hv, 2000,  1000),
        (Polarity::P, Flavour::Hv, 10000, 2500),
        (Polarity::N, Flavour::Lv, 2000,  1000),
        (Polarity::N, Flavour::Lv, 4000,  1000),
        (Polarity::N, Flavour::Hv, 1000,  500),
        (Polarity::P, Flavour::Lv, 500,   130),
        (Polarity::N, Flavour::Lv, 200,   130),
    ];
    let mut out = Vec::new();
    for (polarity, flavour, w, l) in sizes {
        for fingers in 1..=3 {
            out.push(Mos { polarity, flavour, w, l, fingers });
        }
    }
    out
}

// The PCell takes the total width over the fingers; its names are those of
// the reference cells.
fn pcell_args(mos: &Mos) -> (String, Vec<String>) {
    let words = vec![
        mos.kit_cell().to_string(),
        format!("{}n", mos.w * mos.fingers as i64),
        format!("{}n", mos.l),
        mos.fingers.to_string(),
    ];
    (mos.cell_name(Head::None), words)
}

// a device cell holds no instances, so its own shapes are all it draws
fn native(mos: &Mos) -> xor::Polygons {
    xor::from_shapes(&mos.layout(Head::None).unwrap().drawn)
}

// ------------------------------------------------------------------------------
// Alignment
// ------------------------------------------------------------------------------

fn lower_left(polygons: &xor::Polygons, layer: Layer) -> Point {
    let points = polygons.get(&layer).into_iter().flatten().flatten();
    let x = points.clone().map(|p| p.x).min().expect("no Activ to align on");
    let y = points.map(|p| p.y).min().unwrap();
    Point::new(x, y)
}

fn shifted(polygons: &xor::Polygons, dx: i64, dy: i64) -> xor::Polygons {
    polygons
        .iter()
        .map(|(layer, polys)| {
            let moved = polys.iter().map(|p| p.iter().map(|q| Point::new(q.x + dx, q.y + dy)).collect()).collect();
            (*layer, moved)
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[test]
fn xor_with_kit_pcells() {
    let cases = cases();
    let (dir, files) = common::draw("pcell", &cases.iter().map(pcell_args).collect::<Vec<_>>());

    let mut failures = Vec::new();
    for (mos, gds) in cases.iter().zip(&files) {
        let kit = xor::from_gds(gds, mos.kit_cell()).unwrap();
        let ours = native(mos);

        // Align the PCell on ours by the lower left corners of the Activ
        // bounding boxes. Both start the Activ at the origin today, so the
        // shift is zero, but a kit that moved its origin still compares.
        let (a, b) = (lower_left(&ours, ACTIV), lower_left(&kit, ACTIV));
        let kit = shifted(&kit, a.x - b.x, a.y - b.y);

        let name = mos.cell_name(Head::None);
        for (layer, area) in xor::compare(&ours, &kit, &XOR_LAYERS) {
            if area != 0.0 {
                failures.push(format!("{name}: XOR on {layer:?} is {area} nm2"));
            }
        }
        for layer in kit.keys().filter(|l| !XOR_LAYERS.contains(l) && !LEFT_OUT.contains(l)) {
            failures.push(format!("{name}: the PCell draws {layer:?}, which is neither compared nor left out"));
        }
    }
    assert!(failures.is_empty(), "{} differences:\n{}", failures.len(), failures.join("\n"));
    std::fs::remove_dir_all(&dir).unwrap();
}

// a check that cannot run fails
fn expect_failure(tag: &str, command: &mut Command, cell: &str, message: &str) {
    common::expect_failure("pcell", tag, command, &[cell, "1u", "1u", "1"], message);
}

#[test]
fn unknown_pcell_fails() {
    expect_failure("nokit", &mut Command::new(common::python()), "nokit_mos", "has no PCell 'nokit_mos'");
}

// -S leaves out site-packages, where the klayout module lives
#[test]
fn python_without_klayout_fails() {
    expect_failure("no_klayout", Command::new(common::python()).arg("-S"), "nmos", "has no klayout module");
}

#[test]
fn missing_kit_library_fails() {
    let empty = common::scratch("pcell", "empty_kit");
    expect_failure("no_library", Command::new(common::python()).env("PDK_ROOT", &empty), "nmos", "no kit PCell library");
    std::fs::remove_dir_all(&empty).unwrap();
}
