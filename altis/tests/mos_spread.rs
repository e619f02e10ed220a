// ==============================================================================
// mos_spread.rs: MOS mirror and pair mismatch against Pelgrom hand values
// ==============================================================================

use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

use altis::bench;

fn project(path: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..").join(path)
}

fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

fn kit_models() -> PathBuf {
    kit_root().join("ihp-sg13g2/libs.tech/ngspice/models")
}

fn read(path: &str) -> String {
    std::fs::read_to_string(project(path)).unwrap_or_else(|_| panic!("{path} is missing"))
}

// An own row's bounds, statistic and sample count
struct Row {
    min: f64,
    max: f64,
    statistic: String,
    samples: i64,
}

fn row(name: &str) -> Row {
    let text = read("signoff/primitives.limits.toml");
    let limits: toml::Table = text.parse().expect("the primitive limits do not parse");
    let rows = limits["spec"].as_array().expect("no [[spec]] rows");
    let row = rows.iter().find(|r| r["name"].as_str() == Some(name)).unwrap_or_else(|| panic!("no row {name}"));
    let bound = |key: &str| {
        let value = row.get(key).unwrap_or_else(|| panic!("row {name} has no {key}"));
        value.as_float().or_else(|| value.as_integer().map(|v| v as f64)).unwrap_or_else(|| panic!("row {name} has no number {key}"))
    };
    Row {
        min: bound("min"),
        max: bound("max"),
        statistic: row.get("statistic").and_then(|v| v.as_str()).unwrap_or_else(|| panic!("row {name} has no statistic")).to_string(),
        samples: row.get("samples").and_then(|v| v.as_integer()).unwrap_or_else(|| panic!("row {name} has no samples")),
    }
}

// ------------------------------------------------------------------------------
// Kit mismatch parameters
// ------------------------------------------------------------------------------

// Per-instance sigmas as the kit's subcircuits apply them. delvto (V um) and
// factuo (um) are divided by sqrt(w l) in um2, with w the width of all
// fingers, and dw and dl (m) are absolute.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Mismatch {
    delvto: f64,
    factuo: f64,
    dw: f64,
    dl: f64,
}

impl Mismatch {
    fn parse(text: &str, device: &str) -> Result<Mismatch, String> {
        let value = |term: &str| -> Result<f64, String> {
            let name = format!("{device}_{term}_mm");
            let mut found = Vec::new();
            for line in text.lines() {
                let mut words = line.split_whitespace();
                if words.next() != Some(".param") {
                    continue;
                }
                let rest: String = words.collect::<Vec<_>>().join(" ");
                if let Some((key, value)) = rest.split_once('=') {
                    if key.trim() == name {
                        found.push(value.trim().to_string());
                    }
                }
            }
            match found.as_slice() {
                [value] => value.parse::<f64>().map_err(|_| format!("{name} = '{value}' is not a number")),
                [] => Err(format!("{name} is not in the mismatch file")),
                _ => Err(format!("{name} is given {} times", found.len())),
            }
        };
        Ok(Mismatch { delvto: value("delvto")?, factuo: value("factuo")?, dw: value("dw")?, dl: value("dl")? })
    }

    // sg13_hv_pmos takes its figures from sg13g2_moshv_mismatch.lib
    fn from_kit(model: &str) -> Result<Mismatch, String> {
        let device = model.replacen("sg13_", "sg13g2_", 1);
        let family = if device.contains("_hv_") { "hv" } else { "lv" };
        let path = kit_models().join(format!("sg13g2_mos{family}_mismatch.lib"));
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        Mismatch::parse(&text, &device)
    }
}

// model, w and l (um) of one instance line of a schematic
fn device(netlist: &str, name: &str) -> (String, f64, f64) {
    let line = netlist
        .lines()
        .find(|l| l.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no instance {name}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let model = words.get(5).unwrap_or_else(|| panic!("{name} has no model")).to_string();
    let size = |key: &str| {
        let word = words.iter().find_map(|w| w.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("{name} has no {key}"));
        word.strip_suffix('u').expect("sizes are given in um").parse::<f64>().unwrap()
    };
    (model, size("w"), size("l"))
}

// ------------------------------------------------------------------------------
// Hand values
// ------------------------------------------------------------------------------

#[derive(Clone, Copy)]
enum Kind {
    // signed current error of an output in %
    Ratio,
    // input offset in mV
    Offset,
}

// One device's share of the variance. A ratio takes (gm/Id) sigma(Vt) and
// sigma(beta), an offset sigma(Vt) and (Id/gm) sigma(beta). The dw and dl
// draws are left out, since the largest of them, 3 nm of dl on the hv pair,
// simulates to 0.28 mV of 3 sigma alone against 1.35 mV in all.
fn share(kind: Kind, mismatch: Mismatch, w: f64, l: f64, gm_id: f64) -> f64 {
    let root = (w * l).sqrt();
    let threshold = mismatch.delvto / root;
    let beta = mismatch.factuo / root;
    match kind {
        Kind::Ratio => (gm_id * threshold).powi(2) + beta.powi(2),
        Kind::Offset => threshold.powi(2) + (beta / gm_id).powi(2),
    }
}

fn three_sigma(kind: Kind, shares: &[f64]) -> f64 {
    let sigma = shares.iter().sum::<f64>().sqrt();
    match kind {
        Kind::Ratio => 3.0 * sigma * 100.0,
        Kind::Offset => 3.0 * sigma * 1e3,
    }
}

// ------------------------------------------------------------------------------
// Cells, their figures and rows
// ------------------------------------------------------------------------------

#[derive(Clone, Copy)]
enum Cell {
    MirrorHv,
    MirrorLv,
    MirrorLvShortCascode,
    PairHv,
    PairLv,
    PairLvNarrow,
}

struct Figure {
    name: &'static str,
    kind: Kind,
    devices: [&'static str; 2],
    row: &'static str,
}

impl Cell {
    fn name(self) -> &'static str {
        match self {
            Cell::MirrorHv => "mirror_hv",
            Cell::MirrorLv => "mirror_lv",
            Cell::MirrorLvShortCascode => "mirror_lv_short_cascode",
            Cell::PairHv => "pair_hv",
            Cell::PairLv => "pair_lv",
            Cell::PairLvNarrow => "pair_lv_narrow",
        }
    }

    fn family(self) -> &'static str {
        match self {
            Cell::MirrorHv | Cell::PairHv => "hv",
            Cell::MirrorLv | Cell::MirrorLvShortCascode | Cell::PairLv | Cell::PairLvNarrow => "lv",
        }
    }

    fn figures(self) -> Vec<Figure> {
        let ratio = |name, devices, row| Figure { name, kind: Kind::Ratio, devices, row };
        let offset = |row| Figure { name: "vos_mv", kind: Kind::Offset, devices: ["XMA", "XMB"], row };
        match self {
            Cell::MirrorHv => vec![
                ratio("err1_pct", ["XM0", "XM1"], "mirror_hv_spread"),
                ratio("err2_pct", ["XM0", "XM2"], "mirror_hv_spread2"),
            ],
            Cell::MirrorLv => vec![ratio("err1_pct", ["XM0", "XM1"], "mirror_lv_spread")],
            Cell::MirrorLvShortCascode => vec![ratio("err1_pct", ["XM0", "XM1"], "mirror_lv_short_cascode_spread")],
            Cell::PairHv => vec![offset("pair_hv_offset")],
            Cell::PairLv => vec![offset("pair_lv_offset")],
            Cell::PairLvNarrow => vec![offset("pair_lv_narrow_offset")],
        }
    }

    fn schematic(self) -> String {
        read(&format!("design/{}.spice", self.name()))
    }

    fn bench(self) -> String {
        read(&format!("benches/{}.sp", self.name()))
    }

    fn hand(self, figure: &Figure, gm_id: f64) -> f64 {
        let schematic = self.schematic();
        let shares: Vec<f64> = figure
            .devices
            .iter()
            .map(|name| {
                let (model, w, l) = device(&schematic, name);
                let mismatch = Mismatch::from_kit(&model).unwrap();
                share(figure.kind, mismatch, w, l, gm_id)
            })
            .collect();
        three_sigma(figure.kind, &shares)
    }
}

// ------------------------------------------------------------------------------
// Decks
// ------------------------------------------------------------------------------

// Only the kit models of the cell's own family are read, which halves the
// time of a run and leaves the draws as they are with both
fn header(cell: Cell, section: &str, seed: Option<u32>) -> String {
    let models = kit_models().join(format!("cornerMOS{}.lib", cell.family()));
    assert!(models.is_file(), "the kit's models {} are missing", models.display());
    let seed = seed.map(|s| format!(".option seed={s}\n")).unwrap_or_default();
    format!("{} spread\n.lib {} {section}\n{seed}.temp 30\n.param vdd=3.3\n{}", cell.name(), models.display(), cell.schematic())
}

// the bench as signoff runs it, title dropped
fn plain(cell: Cell, bench: &str, section: &str, seed: Option<u32>) -> String {
    let body: String = bench.lines().skip(1).map(|l| format!("{l}\n")).collect();
    format!("{}{body}", header(cell, section, seed))
}

// One control line for one copy. Nets, sources and the bench's own
// variables take the copy's names, and literals such as 1.01u stay.
fn rename(line: &str, copy: usize, variables: &[String]) -> String {
    let characters: Vec<char> = line.chars().collect();
    let mut text = String::new();
    let mut at = 0;
    let word_end = |from: usize| {
        let mut end = from;
        while end < characters.len() && (characters[end].is_ascii_alphanumeric() || characters[end] == '_') {
            end += 1;
        }
        end
    };
    while at < characters.len() {
        let character = characters[at];
        let number = character.is_ascii_digit() || (character == '.' && characters.get(at + 1).is_some_and(|next| next.is_ascii_digit()));
        if number {
            let mut end = at;
            while end < characters.len() && (characters[end].is_ascii_alphanumeric() || characters[end] == '.') {
                end += 1;
            }
            text.extend(&characters[at..end]);
            at = end;
        } else if character.is_ascii_alphabetic() || character == '_' {
            let end = word_end(at);
            let word: String = characters[at..end].iter().collect();
            let probe = (word == "v" || word == "i") && characters.get(end) == Some(&'(');
            if probe {
                let inner = word_end(end + 1);
                let name: String = characters[end + 1..inner].iter().collect();
                if word == "v" {
                    text += &format!("v(xcopy{copy}.{name}");
                } else {
                    text += &format!("i({}.xcopy{copy}.{name}", &name[..1]);
                }
                at = inner;
            } else if word == "alter" && at == 0 {
                let start = end + characters[end..].iter().take_while(|space| space.is_whitespace()).count();
                let inner = word_end(start);
                let name: String = characters[start..inner].iter().collect();
                text += &format!("alter {}.xcopy{copy}.{name}", &name[..1]);
                at = inner;
            } else {
                text += &word;
                if variables.contains(&word) {
                    text += &format!("_{copy}");
                }
                at = end;
            }
        } else {
            text.push(character);
            at += 1;
        }
    }
    text
}

// ngspice draws the kit's agauss mismatch once for every instance as it
// reads the netlist, and reading the kit's models takes most of a run. So
// one deck holds `count` copies of the bench, each with draws of its own,
// and each analysis of the bench runs once for all of them.
fn copies(bench: &str, count: usize) -> Result<String, String> {
    let lines: Vec<&str> = bench.lines().skip(1).collect();
    let start = lines.iter().position(|l| l.trim() == ".control").ok_or("the bench has no .control block")?;
    let end = lines.iter().position(|l| l.trim() == ".endc").ok_or("the bench's .control block has no end")?;
    let control: Vec<&str> = lines[start + 1..end].iter().map(|l| l.trim()).filter(|l| !l.is_empty() && !l.starts_with('*')).collect();

    let mut variables = Vec::new();
    for line in &control {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().copied() {
            Some("let") | Some("set") => variables.push(words.get(1).ok_or(format!("'{line}' names nothing"))?.to_string()),
            Some("op") | Some("echo") | Some("alter") => {}
            _ => return Err(format!("copies of the bench cannot hold '{line}'")),
        }
    }

    let mut segments: Vec<Vec<&str>> = vec![Vec::new()];
    for line in control {
        if line == "op" {
            segments.push(Vec::new());
        } else {
            segments.last_mut().unwrap().push(line);
        }
    }

    let mut deck = String::from(".subckt bench_copy\n");
    for line in &lines[..start] {
        deck += &format!("{line}\n");
    }
    deck += ".ends bench_copy\n";
    for copy in 0..count {
        deck += &format!("Xcopy{copy} bench_copy\n");
    }
    deck += ".control\n";
    for (index, segment) in segments.iter().enumerate() {
        if index > 0 {
            deck += "op\n";
        }
        for copy in 0..count {
            for line in segment {
                let renamed = match line.strip_prefix("echo \"").and_then(|l| l.strip_suffix('"')).and_then(|l| l.split_once(" = ")) {
                    Some((name, value)) => format!("echo \"{name} = {}\"", rename(value, copy, &variables)),
                    None => rename(line, copy, &variables),
                };
                deck += &format!("{renamed}\n");
            }
        }
    }
    deck += ".endc\n.end\n";
    Ok(deck)
}

// every value printed under a name, exactly `count` of them
fn figures(output: &str, name: &str, count: usize) -> Result<Vec<f64>, String> {
    let mut values = Vec::new();
    for line in output.lines() {
        if let Some((key, value)) = line.split_once('=') {
            if key.trim() == name {
                values.push(value.trim().parse::<f64>().map_err(|_| format!("figure {name} = '{}' is not a number", value.trim()))?);
            }
        }
    }
    if values.len() != count {
        return Err(format!("figure {name} is printed {} times, not {count}", values.len()));
    }
    Ok(values)
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

static RUNS: AtomicUsize = AtomicUsize::new(0);

fn simulate(cell: Cell, deck: &str) -> Result<String, String> {
    let run = RUNS.fetch_add(1, Ordering::SeqCst);
    let folder = std::env::temp_dir().join(format!("altis_mos_{}_{run}_{}", std::process::id(), cell.name()));
    let models = bench::kit_init(&kit_root())?;
    let output = bench::ngspice_with(&folder, deck, &models);
    std::fs::remove_dir_all(&folder).ok();
    output
}

// gm/Id printed by the bench at tt, 30 C, without mismatch
fn nominal_gm_id(cell: Cell) -> f64 {
    let output = simulate(cell, &plain(cell, &cell.bench(), "mos_tt", None)).unwrap();
    bench::figure(&output, "gm_id").unwrap()
}

fn draws_deck(cell: Cell, bench: &str, seed: u32, count: usize) -> Result<String, String> {
    Ok(format!("{}{}", header(cell, "mos_tt_mismatch", Some(seed)), copies(bench, count)?))
}

// one figure of every copy under one seed
fn draws(cell: Cell, bench: &str, seed: u32, count: usize, figure: &str) -> Result<Vec<f64>, String> {
    figures(&simulate(cell, &draws_deck(cell, bench, seed, count)?)?, figure, count)
}

const SEEDS: [u32; 4] = [1, 2, 3, 4];
const COPIES: usize = 25;

fn three_sigma_of(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0);
    3.0 * variance.sqrt()
}

// ------------------------------------------------------------------------------
// Spread against the hand value and the rows
// ------------------------------------------------------------------------------

fn spread(cell: Cell) {
    let bench = cell.bench();
    let gm_id = nominal_gm_id(cell);

    // Copy 0 draws first, so it must repeat the bench run alone
    let alone = simulate(cell, &plain(cell, &bench, "mos_tt_mismatch", Some(SEEDS[0]))).unwrap();
    let runs: Vec<String> = SEEDS.iter().map(|&seed| simulate(cell, &draws_deck(cell, &bench, seed, COPIES).unwrap()).unwrap()).collect();

    for figure in cell.figures() {
        let hand = cell.hand(&figure, gm_id);
        let mut values = Vec::new();
        for run in &runs {
            values.extend(figures(run, figure.name, COPIES).unwrap());
        }
        let single = bench::figure(&alone, figure.name).unwrap();
        assert!((values[0] - single).abs() <= 1e-3 + 1e-4 * single.abs(), "{}: copy 0 gave {} against {single} alone", figure.row, values[0]);

        let mut distinct = values.clone();
        distinct.sort_by(f64::total_cmp);
        distinct.dedup();
        assert_eq!(distinct.len(), values.len(), "{}: the draws repeat a value", figure.row);

        let simulated = three_sigma_of(&values);
        eprintln!("{}: gm/Id {gm_id:.4}/V, hand 3 sigma {hand:.4}, simulated {simulated:.4} over {} samples", figure.row, values.len());

        // signoff's 3sigma statistic holds mean - 3 sigma and mean + 3 sigma
        // to the bounds, which a spread row cannot meet, so the rows bound
        // the sample sigma, a third of the hand value
        let row = row(figure.row);
        let sigma = hand / 3.0;
        assert_eq!((row.statistic.as_str(), row.samples), ("sigma", 30), "row {} is not a sigma of 30 samples", figure.row);
        assert!(
            (row.min / (sigma / 1.5) - 1.0).abs() < 0.02 && (row.max / (sigma * 1.5) - 1.0).abs() < 0.02,
            "row {} has {} to {} against {:.4} to {:.4}",
            figure.row,
            row.min,
            row.max,
            sigma / 1.5,
            sigma * 1.5
        );
        assert!(
            simulated > hand / 1.5 && simulated < hand * 1.5,
            "{}: 3 sigma {simulated:.4} over {} samples is not within a factor of 1.5 of {hand:.4}",
            figure.row,
            values.len()
        );
    }
}

#[test]
fn mirror_hv_spread() {
    spread(Cell::MirrorHv);
}

#[test]
fn mirror_lv_spread() {
    spread(Cell::MirrorLv);
}

#[test]
fn mirror_lv_short_cascode_spread() {
    spread(Cell::MirrorLvShortCascode);
}

#[test]
fn pair_hv_offset() {
    spread(Cell::PairHv);
}

#[test]
fn pair_lv_offset() {
    spread(Cell::PairLv);
}

#[test]
fn pair_lv_narrow_offset() {
    spread(Cell::PairLvNarrow);
}

// ------------------------------------------------------------------------------
// Seeds, missing figures and a garbled kit
// ------------------------------------------------------------------------------

#[test]
fn seed_fixes_the_draws() {
    let cell = Cell::PairLv;
    let bench = cell.bench();
    let first = draws(cell, &bench, 1, 5, "vos_mv").unwrap();
    let again = draws(cell, &bench, 1, 5, "vos_mv").unwrap();
    let other = draws(cell, &bench, 2, 5, "vos_mv").unwrap();
    assert_eq!(first, again, "seed 1 drew {first:?} and then {again:?}");
    assert!(first.iter().zip(&other).all(|(a, b)| a != b), "seeds 1 and 2 share a draw: {first:?} and {other:?}");
}

#[test]
fn missing_figure_fails() {
    let cell = Cell::PairLv;
    let bench = cell.bench();
    assert!(bench.contains("echo \"vos_mv = $&vos\"\n"), "the pair_lv bench no longer prints vos_mv as expected");
    let silent = bench.replace("echo \"vos_mv = $&vos\"\n", "");
    assert!(draws(cell, &silent, 1, 3, "vos_mv").is_err());
    assert!(figures("gm_id = 29.8\n", "vos_mv", 1).is_err());
    assert!(figures("vos_mv = 0.2\nvos_mv = nan mV\n", "vos_mv", 2).is_err());
    assert!(figures("vos_mv = 0.2\n", "vos_mv", 2).is_err());
    assert_eq!(figures("vos_mv = 0.2\nvos_mv = -1e-3\n", "vos_mv", 2).unwrap(), vec![0.2, -1e-3]);
}

#[test]
fn garbled_mismatch_file_fails() {
    let path = kit_models().join("sg13g2_moshv_mismatch.lib");
    let text = std::fs::read_to_string(&path).expect("the kit's hv mismatch file is missing");
    let good = Mismatch::parse(&text, "sg13g2_hv_pmos").unwrap();
    assert!(good.delvto > 0.0 && good.factuo > 0.0 && good.dw > 0.0 && good.dl > 0.0);

    let line = text.lines().find(|l| l.contains("sg13g2_hv_pmos_delvto_mm")).expect("no hv pmos delvto line").to_string();
    let value = line.split('=').nth(1).unwrap().trim().to_string();
    for bad in [
        text.replace(&line, ""),
        text.replace(&line, &line.replace(&value, &value.replace('.', ","))),
        text.replace(&line, &format!("{line}\n{line}")),
        text.replace(&line, &line.replace("=", "")),
    ] {
        assert!(Mismatch::parse(&bad, "sg13g2_hv_pmos").is_err(), "a garbled file was read:\n{bad}");
    }
    assert!(Mismatch::parse(&text, "sg13g2_hv_nfet").is_err());
}

// 3 sqrt(2 ((12.08 x 4.5 mV um / 4 um)^2 + (0.004 um / 4 um)^2)) = 5.78 %
// and 3 sqrt(2 ((4.5 mV um)^2 + (0.004 um / 21.84)^2) / 200 um2) = 1.351 mV
#[test]
fn hand_formula_with_known_numbers() {
    let hv = Mismatch { delvto: 0.0045, factuo: 0.004, dw: 3e-9, dl: 3e-9 };
    let mirror = three_sigma(Kind::Ratio, &[share(Kind::Ratio, hv, 8.0, 2.0, 12.08); 2]);
    assert!((mirror - 5.782).abs() < 0.002, "{mirror} %");
    let pair = three_sigma(Kind::Offset, &[share(Kind::Offset, hv, 80.0, 2.5, 21.84); 2]);
    assert!((pair - 1.3511).abs() < 0.0005, "{pair} mV");
}

#[test]
fn copies_rename_nets_sources_and_variables() {
    let variables = vec!["vg".to_string(), "gm_id".to_string()];
    assert_eq!(rename("let gm_id = ln(1.01) / abs(v(d0) - vg)", 3, &variables), "let gm_id_3 = ln(1.01) / abs(v(xcopy3.d0) - vg_3)");
    assert_eq!(rename("alter iref dc = 1.01u", 0, &variables), "alter i.xcopy0.iref dc = 1.01u");
    assert_eq!(rename("let i0 = i(vref) * 1m", 2, &variables), "let i0 = i(v.xcopy2.vref) * 1m");
    assert!(copies("t\nV1 a 0 1\n.control\nop\ndc v1 0 1 0.1\n.endc\n", 2).is_err());
}
