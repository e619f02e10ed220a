// ==============================================================================
// tsense_bias.rs: bias generator unit current against hand values
// ==============================================================================

mod common;

use std::sync::atomic::{AtomicUsize, Ordering};

use altis::bench::{self, Rppd};

// w and l (m) of one instance line of a netlist
fn size(netlist: &str, name: &str) -> (f64, f64) {
    let line = netlist
        .lines()
        .find(|l| l.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no instance {name}"));
    let value = |key: &str| {
        let word = line
            .split_whitespace()
            .find_map(|w| w.strip_prefix(&format!("{key}=")))
            .unwrap_or_else(|| panic!("{name} has no {key}"));
        word.strip_suffix('u').expect("sizes are given in um").parse::<f64>().unwrap() * 1e-6
    };
    (value("w"), value("l"))
}

// ------------------------------------------------------------------------------
// Operating point of the bench netlist
// ------------------------------------------------------------------------------

struct Point {
    unit_current: f64,
    dvbe: f64,
    temp_c: f64,
}

static RUNS: AtomicUsize = AtomicUsize::new(0);

// The bench's own circuit, loads and replicas included, with an operating
// point in place of its analyses
fn operating_point(temp: f64) -> Point {
    operating_point_with(temp, None, 0.0)
}

// The same with `amount` amperes injected into a node of the schematic
fn operating_point_with(temp: f64, node: Option<&str>, amount: f64) -> Point {
    let models = common::kit_root().join("ihp-sg13g2/libs.tech/ngspice/models");
    let lib = |file: &str, section: &str| format!(".lib {} {section}\n", models.join(file).display());
    let bench = common::read("benches/bias.sp");
    let circuit: String = bench.lines().skip(1).take_while(|l| !l.starts_with(".control")).map(|l| format!("{l}\n")).collect();
    let deck = format!(
        "tsense_bias hand comparison\n{}{}{}{}.temp {temp}\n.param vdd=3.3\n{}{circuit}\
         .control\nop\nlet iu = i(vix) * 1e6\nlet dv = (v(qa) - v(xdut.qb)) * 1e3\nlet tc = v(temp_c)\n\
         echo \"unit_current_ua = $&iu\"\necho \"dvbe_mv = $&dv\"\necho \"temp_c = $&tc\"\n.endc\n.end\n",
        lib("cornerMOShv.lib", "mos_tt"),
        lib("cornerHBT.lib", "hbt_typ"),
        lib("cornerRES.lib", "res_typ"),
        lib("cornerCAP.lib", "cap_typ"),
        schematic_with(node, amount)
    );
    let n = RUNS.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("altis_bias_{}_{n}_{temp}", std::process::id()));
    let init = bench::kit_init(&common::kit_root()).unwrap();
    let out = bench::ngspice_with(&dir, &deck, &init).unwrap();
    std::fs::remove_dir_all(&dir).ok();
    let figure = |name: &str| bench::figure(&out, name).unwrap();
    Point { unit_current: figure("unit_current_ua") * 1e-6, dvbe: figure("dvbe_mv") * 1e-3, temp_c: figure("temp_c") }
}

fn schematic_with(node: Option<&str>, amount: f64) -> String {
    let design = common::read("design/tsense_bias.spice");
    match node {
        None => design,
        Some(node) => {
            assert!(design.contains(&format!(" {node} ")), "the schematic has no node {node}");
            design.replace(".ends tsense_bias", &format!("Iprobe VSS {node} dc {amount:e}\n.ends tsense_bias"))
        }
    }
}

// the two segments between TB and QB that set the current
fn loop_resistance(rppd: &Rppd, temp: f64) -> f64 {
    let design = common::read("design/tsense_bias.spice");
    ["XR1", "XR2"]
        .iter()
        .map(|name| {
            let (w, l) = size(&design, name);
            rppd.resistance(w, l, temp)
        })
        .sum()
}

// ------------------------------------------------------------------------------
// Hand values
// ------------------------------------------------------------------------------

#[test]
fn unit_current_is_dvbe_over_the_drawn_resistance() {
    let rppd = Rppd::from_kit(&common::kit_root(), "res_typ").unwrap();
    let point = operating_point(30.0);
    assert_eq!(point.temp_c, 30.0);
    let hand = point.dvbe / loop_resistance(&rppd, 30.0);
    let error = point.unit_current / hand - 1.0;
    eprintln!("30 C: unit current {:.4} uA, dVBE {:.3} mV, R {:.1} kohm, dVBE/R {:.4} uA", point.unit_current * 1e6, point.dvbe * 1e3, loop_resistance(&rppd, 30.0) / 1e3, hand * 1e6);
    assert!(
        error.abs() < 0.03,
        "unit current {:.4} uA against dVBE/R = {:.4} uA, {:.2}% apart",
        point.unit_current * 1e6,
        hand * 1e6,
        error * 100.0
    );
}

// (kT/q) ln 8 over R, with the body and head coefficients of the kit's rppd
#[test]
fn unit_current_over_temperature() {
    let rppd = Rppd::from_kit(&common::kit_root(), "res_typ").unwrap();
    let cold = operating_point(-40.0);
    let hot = operating_point(125.0);
    assert_eq!((cold.temp_c, hot.temp_c), (-40.0, 125.0));
    let simulated = hot.unit_current / cold.unit_current;
    let hand = bench::delta_vbe(125.0, 8.0) / bench::delta_vbe(-40.0, 8.0) * loop_resistance(&rppd, -40.0) / loop_resistance(&rppd, 125.0);
    eprintln!("125 C over -40 C: {simulated:.4} simulated, {hand:.4} by hand");
    assert!(
        (simulated / hand - 1.0).abs() < 0.05,
        "current at 125 C over -40 C is {simulated:.4} against {hand:.4}"
    );
}

// A current into QA raises the single unit's VBE alone, so the unit current
// moves by n Vt / (I R) of it, n Vt being dVBE / ln 8. A current into TB runs
// through the loop resistor and the eight units, and takes the unit current
// down by one plus that. A current into VE raises both emitters alike and
// moves nothing. 1% of the unit current is injected at each node.
#[test]
fn injected_current_against_hand() {
    let rppd = Rppd::from_kit(&common::kit_root(), "res_typ").unwrap();
    let base = operating_point(30.0);
    let resistance = loop_resistance(&rppd, 30.0);
    let thermal = base.dvbe / 8f64.ln();
    let small = thermal / (base.unit_current * resistance);
    let injected = 0.01 * base.unit_current;
    for (node, hand) in [("QA", small), ("TB", -(1.0 + small))] {
        let point = operating_point_with(30.0, Some(node), injected);
        let simulated = (point.unit_current / base.unit_current - 1.0) / 0.01;
        eprintln!("{node}: {simulated:.4} of the injected current simulated, {hand:.4} by hand");
        assert!((simulated / hand - 1.0).abs() < 0.10, "{node}: {simulated:.4} against {hand:.4}");
    }
    let common = (operating_point_with(30.0, Some("VE"), injected).unit_current / base.unit_current - 1.0) / 0.01;
    eprintln!("VE: {common:.4} of the injected current simulated, 0 by hand");
    assert!(common.abs() < 0.01, "VE: {common:.4} against 0");
}

#[test]
fn probe_on_a_missing_node_is_refused() {
    assert!(std::panic::catch_unwind(|| schematic_with(Some("NOWHERE"), 1e-9)).is_err());
    assert_eq!(schematic_with(None, 0.0), common::read("design/tsense_bias.spice"));
}

// Replicas and loads of the bench stand for devices of the schematic, so
// their sizes must follow it
#[test]
fn bench_replicas_match_the_schematic() {
    let design = common::read("design/tsense_bias.spice");
    let bench = common::read("benches/bias.sp");
    for (replica, device) in [("XRT", "XMT"), ("XRC", "XMC"), ("XPX", "XPA"), ("XPXC", "XPAC"), ("XPY", "XPB"), ("XPYC", "XPBC"), ("XRR", "XR1"), ("XRR2", "XR2")] {
        assert_eq!(size(&bench, replica), size(&design, device), "{replica} of the bench against {device}");
    }
}

#[test]
fn sizes_missing_or_in_other_units_are_refused() {
    let good = "XA d g s b sg13_hv_nmos w=4u l=2u\n";
    assert_eq!(size(good, "XA"), (4e-6, 2e-6));
    for bad in ["XA d g s b sg13_hv_nmos w=4u\n", "XA d g s b sg13_hv_nmos w=4e-6 l=2u\n", "XB d g s b sg13_hv_nmos w=4u l=2u\n"] {
        assert!(std::panic::catch_unwind(|| size(bad, "XA")).is_err(), "{bad} was read");
    }
}
