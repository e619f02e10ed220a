// ==============================================================================
// via_stack_drc.rs: wires, via stacks and contacts through the kit's DRC
// ==============================================================================

mod common;

use std::path::Path;
use std::process::Command;

use altis::cell::{Cell, Library};
use altis::geom::{Point, Rect};
use altis::route::{self, End};
use altis::tech::sg13g2::*;
use altis::gds;

fn test_cell() -> Library {
    let mut c = Cell::new("stacks");
    let counts = route::via_stack(&mut c, METAL1, TOPMETAL2, Rect::new(0, 0, 2000, 2000)).unwrap();
    assert_eq!(counts, [20, 20, 20, 20, 1, 1]);

    // contacts on a poly pad, with the wider space past 4 by 4
    c.rect(GATPOLY, Rect::new(10000, 0, 12000, 2000));
    assert_eq!(route::contacts(&mut c, Rect::new(10000, 0, 12000, 2000)).unwrap(), 30);

    // three by three and four by four arrays, and wires that bend
    route::via_stack(&mut c, METAL2, METAL3, Rect::new(0, 6000, 1330, 7330)).unwrap();
    route::via_stack(&mut c, METAL3, METAL4, Rect::new(4000, 6000, 5740, 7740)).unwrap();
    let p = |x, y| Point::new(x, y);
    route::route(&mut c, METAL2, 400, &[p(20000, 0), p(24000, 0), p(24000, 3000), p(28000, 3000)], End::Square).unwrap();
    route::route(&mut c, METAL1, 160, &[p(20000, 6000), p(22000, 6000), p(22000, 8000)], End::Flush).unwrap();
    route::route(&mut c, TOPMETAL1, 1640, &[p(20000, 12000), p(30000, 12000)], End::Square).unwrap();
    let mut lib = Library::default();
    lib.add(c).unwrap();
    lib
}

// Violations in a KLayout report database, by category
fn violations(report: &Path) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(report).map_err(|e| format!("no report {}: {e}", report.display()))?;
    if !text.contains("<report-database>") {
        return Err(format!("{} is no report database", report.display()));
    }
    let mut out = Vec::new();
    for item in text.split("<item>").skip(1) {
        let category = item.split("<category>").nth(1).and_then(|c| c.split("</category>").next()).unwrap_or("?");
        out.push(category.trim_matches('\'').to_string());
    }
    Ok(out)
}

fn run_deck(deck: &str, gds: &Path, report: &Path, mode: &str) {
    let deck = common::kit_root().join("ihp-sg13g2/libs.tech/klayout/tech/drc").join(deck);
    assert!(deck.is_file(), "the kit's DRC deck {} is missing", deck.display());
    let out = Command::new("klayout")
        .args(["-b", "-r"])
        .arg(&deck)
        .args(["-rd", &format!("input={}", gds.display()), "-rd", &format!("report={}", report.display())])
        .args(["-rd", "topcell=stacks", "-rd", "top_cell=stacks", "-rd", "thr=1", "-rd", "threads=1"])
        .args(["-rd", &format!("run_mode={mode}"), "-rd", "log=/dev/null", "-rd", "no_recommended=false"])
        .output()
        .unwrap_or_else(|e| panic!("klayout could not be started: {e}"));
    assert!(out.status.success(), "klayout failed on {}: {}", deck.display(), String::from_utf8_lossy(&out.stderr));
}

#[test]
fn kit_decks_find_nothing() {
    let dir = common::scratch("stacks", "drc");
    let path = dir.join("stacks.gds");
    gds::write(&test_cell(), "stacks", &path).unwrap();
    for (deck, mode) in [("ihp-sg13g2.drc", "deep"), ("rule_decks/sg13g2_maximal.drc", "flat")] {
        let report = dir.join(format!("{}.lyrdb", mode));
        run_deck(deck, &path, &report, mode);
        let found = violations(&report).unwrap();
        assert!(found.is_empty(), "{deck}: {found:?}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

// Four by four Via1 at the plain space both ways, as the stack would draw
// them without Vn.b1, must be seen by the full deck
#[test]
fn plain_space_four_by_four_is_caught() {
    let mut c = Cell::new("stacks");
    c.rect(METAL1, Rect::new(0, 0, 1740, 1740));
    c.rect(METAL2, Rect::new(0, 0, 1740, 1740));
    for j in 0..4 {
        for i in 0..4 {
            let (x, y) = (50 + i * 410, 50 + j * 410);
            c.rect(VIA1, Rect::new(x, y, x + V1_A, y + V1_A));
        }
    }
    let mut lib = Library::default();
    lib.add(c).unwrap();
    let dir = common::scratch("stacks", "planted");
    let path = dir.join("stacks.gds");
    gds::write(&lib, "stacks", &path).unwrap();
    let report = dir.join("flat.lyrdb");
    run_deck("rule_decks/sg13g2_maximal.drc", &path, &report, "flat");
    let found = violations(&report).unwrap();
    assert!(found.iter().any(|v| v == "V1.b1"), "{found:?}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn report_reader_counts_and_refuses() {
    let dir = common::scratch("stacks", "reader");
    let report = dir.join("r.lyrdb");
    std::fs::write(&report, "<report-database><items><item><category>'V1.b1'</category></item><item><category>'M1.a'</category></item></items></report-database>").unwrap();
    assert_eq!(violations(&report).unwrap(), ["V1.b1", "M1.a"]);
    std::fs::write(&report, "garbled").unwrap();
    assert!(violations(&report).is_err());
    assert!(violations(&dir.join("none.lyrdb")).is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}
