// ==============================================================================
// hbt_dvbe.rs: delta VBE of the HBT arrays against hand values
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

// The arrays and the benches that hold them
#[derive(Clone, Copy)]
enum Array {
    Single,
    Four,
}

impl Array {
    fn cell(self) -> &'static str {
        match self {
            Array::Single => "hbt_array_3x3",
            Array::Four => "hbt_array_9x4",
        }
    }

    fn bench(self) -> &'static str {
        match self {
            Array::Single => "hbt_dvbe",
            Array::Four => "hbt_dvbe_9x4",
        }
    }
}

// ngspice draws the agauss area factors when it reads the netlist, and only
// .option seed fixes them there. The rndseed variable and setseed in
// .spiceinit leave the draws to change from run to run.
fn deck(array: Array, section: &str, temp: f64, seed: Option<u32>) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let models = PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib");
    assert!(models.is_file(), "the kit's models {} are missing", models.display());
    let mut lib = Library::default();
    testcells::build(&mut lib).unwrap();
    let cell = spice::subcircuit(&lib, array.cell()).unwrap();
    let path = format!("benches/{}.sp", array.bench());
    let bench = std::fs::read_to_string(project(&path)).unwrap_or_else(|_| panic!("{path} is missing"));
    let body: String = bench.lines().skip(1).map(|l| format!("{l}\n")).collect();
    let seed = seed.map(|s| format!(".option seed={s}\n")).unwrap_or_default();
    format!(
        "{} hand comparison\n.lib {} {section}\n{seed}.temp {temp}\n.param vdd=3.3\n{cell}{body}",
        array.bench(),
        models.display()
    )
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

fn run_array(array: Array, section: &str, temp: f64, seed: Option<u32>) -> Run {
    let n = RUNS.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("altis_dvbe_{}_{n}_{}_{section}_{temp}", std::process::id(), array.cell()));
    let out = bench::ngspice(&dir, &deck(array, section, temp, seed)).unwrap();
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

fn run(section: &str, temp: f64) -> Run {
    run_array(Array::Single, section, temp, None)
}

// ------------------------------------------------------------------------------
// Hand values
// ------------------------------------------------------------------------------

// typical run at 30 C against the hand value and the bounds of the array's row
fn within_the_row(array: Array) {
    let (min, max) = row_bounds(array.bench());
    let hand = bench::delta_vbe(30.0, 8.0) * 1e3;
    let simulated = run_array(array, "hbt_typ", 30.0, None);
    assert_eq!(simulated.temp_c, 30.0);
    let difference = simulated.vbe_mv - simulated.vbe_group_mv;
    assert!((difference - simulated.dvbe_mv).abs() < 0.01, "VBE {difference} mV apart against delta VBE {}", simulated.dvbe_mv);
    let excess = (simulated.dvbe_mv / hand - 1.0) * 100.0;
    assert!((excess - simulated.excess_pct).abs() < 0.01, "bench excess {} against {excess}", simulated.excess_pct);
    assert!(
        (min..=max).contains(&excess),
        "{}: delta VBE {:.3} mV is {excess:.2}% over the hand value {hand:.3} mV, outside {min} to {max}%",
        array.cell(),
        simulated.dvbe_mv
    );
}

#[test]
fn dvbe_within_the_row_of_the_hand_value() {
    within_the_row(Array::Single);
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

// ------------------------------------------------------------------------------
// Four-instance units
// ------------------------------------------------------------------------------

const SAMPLES: u32 = 12;

// kit's 1-sigma area factor of one npn13G2 instance
const AREA_SIGMA: f64 = 0.1;

// The unit sums 4 independent area factors and the group 32, so the ratio
// of their saturation currents spreads by sqrt(1/4 + 1/32) of one factor.
fn spread_mv(temp_c: f64) -> f64 {
    let thermal = bench::K_OVER_Q * (temp_c + 273.15);
    thermal * (AREA_SIGMA.powi(2) / 4.0 + AREA_SIGMA.powi(2) / 32.0).sqrt() * 1e3
}

fn mean_and_sigma(values: &[f64]) -> (f64, f64) {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0);
    (mean, variance.sqrt())
}

#[test]
fn spread_formula_at_30c() {
    // 26.123 mV x sqrt(0.0028125) = 1.3854 mV
    assert!((spread_mv(30.0) - 1.3854).abs() < 0.001, "{} mV", spread_mv(30.0));
}

#[test]
fn four_instance_dvbe_within_the_row_of_the_hand_value() {
    within_the_row(Array::Four);
}

#[test]
fn seed_fixes_the_mismatch_draws() {
    let first = run_array(Array::Four, "hbt_typ_mismatch", 30.0, Some(1)).dvbe_mv;
    let again = run_array(Array::Four, "hbt_typ_mismatch", 30.0, Some(1)).dvbe_mv;
    let other = run_array(Array::Four, "hbt_typ_mismatch", 30.0, Some(2)).dvbe_mv;
    assert_eq!(first, again, "seed 1 gave {first} and then {again} mV");
    assert_ne!(first, other, "seeds 1 and 2 both gave {first} mV");
}

#[test]
fn mismatch_spread_against_the_hand_value() {
    let samples: Vec<Run> = (1..=SAMPLES).map(|seed| run_array(Array::Four, "hbt_typ_mismatch", 30.0, Some(seed))).collect();
    assert!(samples.iter().all(|s| s.temp_c == 30.0));
    let dvbe: Vec<f64> = samples.iter().map(|s| s.dvbe_mv).collect();

    let mut distinct = dvbe.clone();
    distinct.sort_by(f64::total_cmp);
    distinct.dedup();
    assert_eq!(distinct.len(), dvbe.len(), "seeds 1 to {SAMPLES} repeat a value: {dvbe:?}");

    let (mean, sigma) = mean_and_sigma(&dvbe);
    let hand = spread_mv(30.0);
    assert!(
        sigma > hand / 1.5 && sigma < hand * 1.5,
        "sigma {sigma:.3} mV of {dvbe:?} is not within a factor of 1.5 of {hand:.3} mV"
    );

    // The sign-off row must carry the same bounds, to its printed 1 uV
    let (low, high) = row_bounds("hbt_dvbe_9x4_spread");
    assert!(
        (low - hand / 1.5).abs() < 1e-3 && (high - hand * 1.5).abs() < 1e-3,
        "row hbt_dvbe_9x4_spread has {low} to {high} mV against {:.4} to {:.4}",
        hand / 1.5,
        hand * 1.5
    );

    let (min, max) = row_bounds("hbt_dvbe_9x4");
    let excess = (mean / (bench::delta_vbe(30.0, 8.0) * 1e3) - 1.0) * 100.0;
    assert!(
        (min..=max).contains(&excess),
        "mean delta VBE {mean:.3} mV is {excess:.2}% over the hand value, outside {min} to {max}%"
    );
}
