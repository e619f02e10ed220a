// ==============================================================================
// cap_array.rs: unit mismatch of the sampling array against hand values
// ==============================================================================

mod common;

use altis::bench;
use altis::testcells;
use toml::{Table, Value};

const SAMPLES: u64 = 40;
const FIRST_SEED: u64 = 1001;

// ------------------------------------------------------------------------------
// Hand value from the kit's card
// ------------------------------------------------------------------------------

// Relative sigma of one unit: the card scales the capacitance by
// 1 + (agauss(1, s) - 1) / sqrt(w l in um2)
fn unit_sigma(card: &str, w_um: f64, l_um: f64) -> Result<f64, String> {
    let body = card.split(".subckt cap_cmim").nth(1).ok_or("no cap_cmim subcircuit in the card")?;
    let body = body.split(".ends").next().unwrap_or("");
    if !body.contains("scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'") {
        return Err("cap_cmim no longer scales by 1/sqrt(area)".into());
    }
    let start = body.find("agauss(1,").ok_or("cap_cmim has no agauss spread")?;
    let spread: f64 = body[start + 9..]
        .split(',')
        .next()
        .and_then(|s| s.trim().parse().ok())
        .ok_or("the agauss spread of cap_cmim is not a number")?;
    Ok(spread / (w_um * l_um).sqrt())
}

// One unit against the mean of the other n - 1, in %
fn hand_sigma_pct(unit: f64, n: usize) -> f64 {
    100.0 * unit * (1.0 + 1.0 / (n as f64 - 1.0)).sqrt()
}

fn mismatch_card() -> String {
    let path = common::kit_root().join("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn spec(name: &str) -> Table {
    let limits: Table = common::read("signoff/primitives.limits.toml").parse().unwrap();
    let rows = limits["spec"].as_array().unwrap();
    rows.iter().map(|r| r.as_table().unwrap()).find(|r| r["name"].as_str() == Some(name)).unwrap_or_else(|| panic!("no row {name}")).clone()
}

fn bound(row: &Table, key: &str) -> f64 {
    match &row[key] {
        Value::Float(v) => *v,
        Value::Integer(v) => *v as f64,
        other => panic!("{key} is {other}"),
    }
}

fn sampling_unit() -> (f64, f64, usize) {
    let array = testcells::cap_array();
    (array.w as f64 / 1000.0, array.l as f64 / 1000.0, array.cols * array.rows)
}

// 1%/12.86 x sqrt(10/9) = 0.08197%
#[test]
fn hand_value_from_the_card() {
    let (w, l, n) = sampling_unit();
    let sigma = hand_sigma_pct(unit_sigma(&mismatch_card(), w, l).unwrap(), n);
    assert!((sigma - 0.081966).abs() < 1e-5, "{sigma}");
}

// The rows are the hand value a factor of 1.5 either side, and 1.5 times
// its 3 sigma
#[test]
fn rows_follow_the_hand_value() {
    let (w, l, n) = sampling_unit();
    let sigma = hand_sigma_pct(unit_sigma(&mismatch_card(), w, l).unwrap(), n);
    let spread = spec("cap_array_spread");
    let ratio = spec("cap_array_ratio");
    let near = |got: f64, want: f64| (got / want - 1.0).abs() < 1e-3;
    assert!(near(bound(&spread, "min"), sigma / 1.5), "min {}", bound(&spread, "min"));
    assert!(near(bound(&spread, "max"), sigma * 1.5), "max {}", bound(&spread, "max"));
    assert!(near(bound(&ratio, "max"), 4.5 * sigma), "max {}", bound(&ratio, "max"));
    assert!(near(-bound(&ratio, "min"), 4.5 * sigma), "min {}", bound(&ratio, "min"));
}

#[test]
fn card_without_area_scaling_or_spread_fails() {
    let card = mismatch_card();
    assert!(unit_sigma(&card.replace("sqrt(l*w*1e12)", "sqrt(l*w)"), 12.86, 12.86).unwrap_err().contains("1/sqrt(area)"));
    assert!(unit_sigma(&card.replace("agauss(1, 0.01", "agauss(1, x"), 12.86, 12.86).unwrap_err().contains("not a number"));
    assert!(unit_sigma("nothing here", 12.86, 12.86).is_err());
}

// ------------------------------------------------------------------------------
// Second simulation: Monte Carlo of the schematic on seeds of its own
// ------------------------------------------------------------------------------

fn sample(seed: u64) -> f64 {
    let models = common::kit_root().join("ihp-sg13g2/libs.tech/ngspice/models");
    let bench_deck = common::read("benches/cap_array.sp");
    let body: String = bench_deck.lines().skip(1).map(|l| format!("{l}\n")).collect();
    let deck = format!(
        "cap_array second simulation\n.lib {} cap_typ_mismatch\n.option seed={seed}\n.temp 30\n{}{body}",
        models.join("cornerCAP.lib").display(),
        common::read("design/cap_array.spice")
    );
    let dir = std::env::temp_dir().join(format!("altis_cap_array_{}_{seed}", std::process::id()));
    let out = bench::ngspice(&dir, &deck).unwrap();
    std::fs::remove_dir_all(&dir).ok();
    bench::figure(&out, "err_pct").unwrap()
}

fn sample_sigma(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

#[test]
fn monte_carlo_within_a_factor_of_one_and_a_half() {
    let (w, l, n) = sampling_unit();
    let hand = hand_sigma_pct(unit_sigma(&mismatch_card(), w, l).unwrap(), n);
    let values: Vec<f64> = (FIRST_SEED..FIRST_SEED + SAMPLES).map(sample).collect();
    let sigma = sample_sigma(&values);
    println!("{SAMPLES} samples: sigma {sigma:.5}%, hand {hand:.5}%, ratio {:.3}", sigma / hand);
    assert!(sigma > hand / 1.5 && sigma < hand * 1.5, "sigma {sigma}% against hand {hand}%");
}

#[test]
fn sample_sigma_of_known_values() {
    assert!((sample_sigma(&[1.0, 2.0, 3.0, 4.0]) - 1.290994).abs() < 1e-6);
    assert!((sample_sigma(&[4.0, 3.0, 2.0, 1.0]) - 1.290994).abs() < 1e-6);
}
