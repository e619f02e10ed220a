// ==============================================================================
// hbt_dvbe.rs: delta VBE of hbt_array_3x3 against hand values
// ==============================================================================

use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use altis::bench;
use altis::cell::Library;
use altis::spice;
use altis::testcells;

fn project(path: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..").join(path)
}

// bounds of an own row
fn row_bounds(name: &str) -> (f64, f64) {
    let path = project("signoff/primitives.limits.toml");
    let text = std::fs::read_to_string(&path).expect("signoff/primitives.limits.toml is missing");
    let limits: toml::Table = text.parse().expect("the primitive limits do not parse");
    let rows = limits["spec"].as_array().expect("no [[spec]] rows");
    let row = rows.iter().find(|r| r["name"].as_str() == Some(name)).unwrap_or_else(|| panic!("no row {name}"));
    let bound = |key: &str| {
        let value = &row[key];
        value.as_float().or_else(|| value.as_integer().map(|v| v as f64)).unwrap_or_else(|| panic!("row {name} has no {key}"))
    };
    (bound("min"), bound("max"))
}

fn deck(corner: &str, temp: f64) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let models = PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib");
    let mut lib = Library::default();
    testcells::build(&mut lib).unwrap();
    let cell = spice::subcircuit(&lib, "hbt_array_3x3").unwrap();
    let bench = std::fs::read_to_string(project("benches/hbt_dvbe.sp")).expect("benches/hbt_dvbe.sp is missing");
    let body: String = bench.lines().skip(1).map(|l| format!("{l}\n")).collect();
    format!("hbt_dvbe hand comparison\n.lib {} {corner}\n.temp {temp}\n.param vdd=3.3\n{cell}{body}", models.display())
}

struct Run {
    dvbe_mv: f64,
    excess_pct: f64,
    vbe_mv: f64,
    vbe_group_mv: f64,
    temp_c: f64,
}

// Tests run on threads of one process and may ask for the same corner and
// temperature at once, so every run takes a folder of its own.
static RUNS: AtomicUsize = AtomicUsize::new(0);

fn run(corner: &str, temp: f64) -> Run {
    let n = RUNS.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("altis_dvbe_{}_{n}_{corner}_{temp}", std::process::id()));
    let out = bench::ngspice(&dir, &deck(corner, temp)).unwrap();
    std::fs::remove_dir_all(&dir).ok();
    let figure = |name: &str| bench::figure(&out, name).unwrap();
    Run {
        dvbe_mv: figure("dvbe_mv"),
        excess_pct: figure("dvbe_excess_pct"),
        vbe_mv: figure("vbe_mv"),
        vbe_group_mv: figure("vbe_group_mv"),
        temp_c: figure("temp_c"),
    }
}

// ------------------------------------------------------------------------------
// Hand values
// ------------------------------------------------------------------------------

#[test]
fn dvbe_within_the_row_of_the_hand_value() {
    let (min, max) = row_bounds("hbt_dvbe");
    let hand = bench::delta_vbe(30.0, 8.0) * 1e3;
    let simulated = run("hbt_typ", 30.0);
    let excess = (simulated.dvbe_mv / hand - 1.0) * 100.0;
    assert!((excess - simulated.excess_pct).abs() < 0.01, "bench excess {} against {excess}", simulated.excess_pct);
    assert!(
        (min..=max).contains(&excess),
        "delta VBE {:.3} mV is {excess:.2}% over the hand value {hand:.3} mV, outside {min} to {max}%",
        simulated.dvbe_mv
    );
}

#[test]
fn dvbe_follows_absolute_temperature() {
    let cold = run("hbt_typ", -40.0);
    let hot = run("hbt_typ", 125.0);
    assert_eq!((cold.temp_c, hot.temp_c), (-40.0, 125.0));
    let ratio = hot.dvbe_mv / cold.dvbe_mv;
    let hand = (125.0 + 273.15) / (-40.0 + 273.15);
    assert!((ratio - hand).abs() / hand < 0.05, "hot/cold ratio {ratio:.4} against {hand:.4}");
}

// The excess is the emission coefficient of the collector current: nf with
// its temperature coefficient tnf, and the base-charge factor q1 = 1 + qje/ver
// of the kit's VBIC card for npn13G2
#[test]
fn dvbe_excess_from_the_model_card() {
    let (nf, tnf, tnom, pe, me, ver) = (1.018, 1.5e-4, 27.0, 0.92, 0.12, 5.3);
    let q1 = |vbe: f64| 1.0 + pe * (1.0 - (1.0 - vbe / pe).powf(1.0 - me)) / (1.0 - me) / ver;
    for temp in [-40.0, 30.0, 125.0] {
        let r = run("hbt_typ", temp);
        let emission = nf * (1.0 + tnf * (temp - tnom));
        let charge = (q1(r.vbe_mv / 1e3) / q1(r.vbe_group_mv / 1e3)).ln() / 8f64.ln();
        let hand = (emission * (1.0 + charge) - 1.0) * 100.0;
        assert!(
            (r.excess_pct - hand).abs() < 0.2,
            "at {temp} C the excess is {:.2}% against {hand:.2}% from the model card",
            r.excess_pct
        );
    }
}
