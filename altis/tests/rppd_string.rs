// ==============================================================================
// rppd_string.rs: loop resistor against the kit's rppd card
// ==============================================================================

mod common;

use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use altis::bench::{self, Rppd};
use altis::testcells;

const CELL: &str = "rppd_string";
const TOLERANCE: f64 = 0.01;

// ------------------------------------------------------------------------------
// Corners of the primitive limits
// ------------------------------------------------------------------------------

struct Corner {
    name: String,
    section: String,
    temp: f64,
}

// The resistor section of each corner, res_typ where it names none
fn corners() -> Vec<Corner> {
    let limits: toml::Table = common::read("signoff/primitives.limits.toml").parse().expect("the primitive limits do not parse");
    let rows = limits["corner"].as_array().expect("no [[corner]] rows");
    rows.iter()
        .map(|row| {
            let name = row["name"].as_str().expect("a corner without a name").to_string();
            let section = match row.get("res").map(|r| r.as_str().expect("res is not a string")) {
                None => "res_typ".to_string(),
                Some(kind) => format!("res_{kind}"),
            };
            let temp = row["temp"].as_float().or_else(|| row["temp"].as_integer().map(|t| t as f64));
            let temp = temp.unwrap_or_else(|| panic!("corner {name} has no temperature"));
            Corner { name, section, temp }
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Simulation
// ------------------------------------------------------------------------------

static RUNS: AtomicUsize = AtomicUsize::new(0);

// The bench's circuit on the schematic, with the kit's resistor corner
fn resistance(program: &str, root: &PathBuf, corner: &Corner) -> Result<f64, String> {
    let models = root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib");
    if !models.is_file() {
        return Err(format!("the kit's model file {} is missing", models.display()));
    }
    let bench = common::read(&format!("benches/{CELL}.sp"));
    let circuit: String = bench.lines().skip(1).take_while(|l| !l.starts_with(".control")).map(|l| format!("{l}\n")).collect();
    let deck = format!(
        "{CELL} hand comparison\n.lib {} {}\n.temp {}\n.param vdd=3.3\n{}{circuit}\
         .control\nop\nlet r = (v(qr) - v(qb)) / i(vqb)\necho \"r_ohm = $&r\"\n.endc\n.end\n",
        models.display(),
        corner.section,
        corner.temp,
        common::read(&format!("design/{CELL}.spice"))
    );
    let n = RUNS.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("altis_{CELL}_{}_{n}", std::process::id()));
    let init = bench::kit_init(root)?;
    let out = bench::simulator_with(program, &dir, &deck, &init);
    std::fs::remove_dir_all(&dir).ok();
    bench::figure(&out?, "r_ohm")
}

// the segments of the test cell in series
fn hand(rppd: &Rppd, temp: f64) -> f64 {
    let string = testcells::rppd_string();
    string.segments as f64 * rppd.resistance(string.w as f64 * 1e-9, string.l as f64 * 1e-9, temp)
}

fn within(simulated: f64, hand: f64) -> Result<(), String> {
    let error = simulated / hand - 1.0;
    if error.abs() < TOLERANCE {
        Ok(())
    } else {
        Err(format!("{:.2} kohm simulated against {:.2} kohm by hand, {:+.2}% apart", simulated / 1e3, hand / 1e3, error * 100.0))
    }
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[test]
fn string_at_every_corner_against_the_card() {
    let root = common::kit_root();
    let corners = corners();
    assert_eq!(corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt", "slow", "fast"]);
    for corner in &corners {
        let rppd = Rppd::from_kit(&root, &corner.section).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
        let simulated = resistance("ngspice", &root, corner).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
        let hand = hand(&rppd, corner.temp);
        eprintln!("{} ({}, {} C): {:.3} kohm simulated, {:.3} kohm by hand", corner.name, corner.section, corner.temp, simulated / 1e3, hand / 1e3);
        within(simulated, hand).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
    }
}

// a sheet resistance 10% over the card's is caught at the typical corner
#[test]
fn planted_sheet_resistance_is_caught() {
    let root = common::kit_root();
    let tt = corners().into_iter().find(|c| c.name == "tt").expect("no corner tt");
    let mut planted = Rppd::from_kit(&root, &tt.section).unwrap();
    planted.sheet *= 1.1;
    let simulated = resistance("ngspice", &root, &tt).unwrap();
    let err = within(simulated, hand(&planted, tt.temp)).unwrap_err();
    assert!(err.contains("apart"), "{err}");
}

#[test]
fn missing_simulator_or_models_fail() {
    let root = common::kit_root();
    let tt = corners().into_iter().find(|c| c.name == "tt").expect("no corner tt");
    let err = resistance("nokit_ngspice", &root, &tt).unwrap_err();
    assert!(err.contains("nokit_ngspice could not be started"), "{err}");

    let empty = std::env::temp_dir().join(format!("altis_{CELL}_empty_{}", std::process::id()));
    std::fs::create_dir_all(&empty).unwrap();
    let err = resistance("ngspice", &empty, &tt).unwrap_err();
    assert!(err.contains("cornerRES.lib is missing"), "{err}");
    assert!(Rppd::from_kit(&empty, "res_typ").unwrap_err().contains("cornerRES.lib"));
    std::fs::remove_dir_all(&empty).unwrap();
}

#[test]
fn garbled_figure_fails() {
    assert!(bench::figure("r_ohm = nan\n", "r_ohm").is_err());
    assert!(bench::figure("r_kohm = 55.1\n", "r_ohm").is_err());
    assert!(within(55151.0 * 1.0101, 55151.0).is_err());
    assert!(within(55151.0 * 1.0099, 55151.0).is_ok());
}
