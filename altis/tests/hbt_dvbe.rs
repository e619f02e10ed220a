// ==============================================================================
// hbt_dvbe.rs: delta VBE of hbt_array_3x3 against (kT/q) ln 8
// ==============================================================================

use std::path::PathBuf;

use altis::bench;
use altis::cell::Library;
use altis::spice;
use altis::testcells;

fn deck(corner: &str, temp: f64) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let models = PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib");
    let mut lib = Library::default();
    testcells::build(&mut lib).unwrap();
    let cell = spice::subcircuit(&lib, "hbt_array_3x3").unwrap();
    let bench_path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../benches/hbt_dvbe.sp");
    let bench = std::fs::read_to_string(&bench_path).expect("benches/hbt_dvbe.sp is missing");
    let body: String = bench.lines().skip(1).map(|l| format!("{l}\n")).collect();
    format!(
        "hbt_dvbe hand comparison\n.lib {} {corner}\n.temp {temp}\n.param vdd=3.3\n{cell}{body}",
        models.display()
    )
}

fn run(corner: &str, temp: f64) -> f64 {
    let dir = std::env::temp_dir().join(format!("altis_dvbe_{}_{corner}_{temp}", std::process::id()));
    let out = bench::ngspice(&dir, &deck(corner, temp)).unwrap();
    std::fs::remove_dir_all(&dir).ok();
    bench::figure(&out, "dvbe_mv").unwrap()
}

#[test]
fn dvbe_within_five_percent_of_hand_value() {
    let hand = bench::delta_vbe(30.0, 8.0) * 1e3;
    let simulated = run("hbt_typ", 30.0);
    let error = (simulated - hand) / hand;
    assert!(error.abs() < 0.05, "delta VBE {simulated:.3} mV against the hand value {hand:.3} mV");
}

#[test]
fn dvbe_follows_absolute_temperature() {
    let cold = run("hbt_typ", -40.0);
    let hot = run("hbt_typ", 125.0);
    let ratio = hot / cold;
    let hand = (125.0 + 273.15) / (-40.0 + 273.15);
    assert!((ratio - hand).abs() / hand < 0.05, "hot/cold ratio {ratio:.4} against {hand:.4}");
}
