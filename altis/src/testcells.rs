// ==============================================================================
// testcells.rs: one test cell per primitive
// ==============================================================================

use crate::cell::Library;
use crate::device::mos::{Flavour, Polarity};
use crate::primitive::cap_array::{CapArray, Side};
use crate::primitive::hbt_array::HbtArray;
use crate::primitive::mos_array::{MosMirror, MosPair, Plan};
use crate::primitive::rppd_string::{RppdString, Tap};

// sensing core of the sensor
pub fn hbt_array_3x3() -> HbtArray {
    HbtArray {
        name: "hbt_array_3x3".into(),
        cols: 3,
        rows: 3,
        instances: 1,
        groups: vec![9],
        terminals: (0..9).map(|k| format!("N{k}")).collect(),
        ground: "VSS".into(),
        emitter: "VSS".into(),
        dummy_ring: 1,
        guard_ring_width: 600,
    }
}

// sensing core of four-instance units
pub fn hbt_array_9x4() -> HbtArray {
    HbtArray {
        name: "hbt_array_9x4".into(),
        cols: 6,
        rows: 6,
        instances: 4,
        groups: vec![9],
        terminals: (0..9).map(|k| format!("N{k}")).collect(),
        ground: "VSS".into(),
        emitter: "VSS".into(),
        dummy_ring: 1,
        guard_ring_width: 600,
    }
}

// The bias generator's pair: one unit of four instances on QA against eight
// on QB, every emitter on VE above the substrate
pub fn hbt_bias_pair() -> HbtArray {
    let mut terminals = vec!["QA".to_string()];
    terminals.extend(std::iter::repeat("QB".to_string()).take(8));
    HbtArray { name: "hbt_bias_pair".into(), groups: vec![1, 8], terminals, emitter: "VE".into(), ..hbt_array_9x4() }
}

// cascoded hv pmos sources of the bias generator, 1:1:2
pub fn mirror_hv() -> MosMirror {
    MosMirror {
        name: "mirror_hv".into(),
        polarity: Polarity::P,
        flavour: Flavour::Hv,
        w: 2000,
        l: 2000,
        cascode_l: Some(1000),
        ratios: vec![1, 1, 2],
        unit_fingers: 4,
        outputs: vec!["D0".into(), "D1".into(), "D2".into()],
        gate: "G".into(),
        cascode_gate: "GC".into(),
        rail: "VDD".into(),
        ring_width: 600,
    }
}

pub fn mirror_lv() -> MosMirror {
    MosMirror {
        name: "mirror_lv".into(),
        polarity: Polarity::N,
        flavour: Flavour::Lv,
        w: 2000,
        l: 1000,
        cascode_l: None,
        ratios: vec![1, 2],
        unit_fingers: 4,
        outputs: vec!["D0".into(), "D1".into()],
        gate: "G".into(),
        cascode_gate: "GC".into(),
        rail: "VSS".into(),
        ring_width: 600,
    }
}

// input pair of the integrator amplifier, 200 um2 a side
pub fn pair_hv() -> MosPair {
    MosPair {
        name: "pair_hv".into(),
        polarity: Polarity::P,
        flavour: Flavour::Hv,
        w: 10000,
        l: 2500,
        islands: 4,
        quad: true,
        inputs: ["INP".into(), "INN".into()],
        drains: ["DA".into(), "DB".into()],
        tail: "TAIL".into(),
        rail: "VDD".into(),
        ring_width: 600,
    }
}

pub fn pair_lv() -> MosPair {
    MosPair {
        name: "pair_lv".into(),
        polarity: Polarity::N,
        flavour: Flavour::Lv,
        w: 4000,
        l: 1000,
        islands: 2,
        quad: false,
        inputs: ["INP".into(), "INN".into()],
        drains: ["DA".into(), "DB".into()],
        tail: "TAIL".into(),
        rail: "VSS".into(),
        ring_width: 600,
    }
}

// A cascode row 150 nm shorter than the mirror row, whose islands' implant
// boxes fell under pSD.b apart before each row got one box
pub fn mirror_lv_short_cascode() -> MosMirror {
    MosMirror {
        name: "mirror_lv_short_cascode".into(),
        polarity: Polarity::P,
        cascode_l: Some(850),
        ratios: vec![1, 1],
        rail: "VDD".into(),
        ..mirror_lv()
    }
}

// The narrowest pair finger that carries three strip tracks and keeps Mn.b
// from the gate track
pub fn pair_lv_narrow() -> MosPair {
    MosPair { name: "pair_lv_narrow".into(), w: 1320, ..pair_lv() }
}

// Sampling capacitors of the integrator: ten 0.25 pF units a side, each
// side one group with a bottom plate a unit, in a ring of 3 um dummy strips
pub fn cap_array() -> CapArray {
    let side = |tag: &str| Side { bottoms: (0..10).map(|k| format!("B{tag}{k}")).collect(), top: format!("T{tag}") };
    CapArray {
        name: "cap_array".into(),
        w: 12860,
        l: 12860,
        cols: 5,
        rows: 2,
        groups: vec![10],
        sides: vec![side("P"), side("N")],
        ground: "VSS".into(),
        dummy_ring: 1,
        dummy_width: 3000,
        ring_width: 600,
    }
}

pub fn mos_plans() -> Result<Vec<Plan>, String> {
    Ok(vec![
        mirror_hv().plan()?,
        mirror_lv().plan()?,
        pair_hv().plan()?,
        pair_lv().plan()?,
        mirror_lv_short_cascode().plan()?,
        pair_lv_narrow().plan()?,
    ])
}

// loop resistor of the bias generator, QR to QB with its middle joint R1
pub fn rppd_string() -> RppdString {
    RppdString {
        name: "rppd_string".into(),
        w: 500,
        l: 54000,
        segments: 2,
        first: "QR".into(),
        last: "QB".into(),
        taps: vec![Tap { joint: 1, name: "R1".into() }],
        bulk: "VSS".into(),
        ring_width: Some(600),
    }
}

// A built test cell, with its placement record if it is an array
pub struct Built {
    pub name: String,
    pub placement: Option<String>,
}

pub fn build(lib: &mut Library) -> Result<Vec<Built>, String> {
    let mut built = Vec::new();
    for array in [hbt_array_3x3(), hbt_array_9x4(), hbt_bias_pair()] {
        array.build(lib)?;
        built.push(Built { name: array.name.clone(), placement: Some(array.placement()?) });
    }
    let caps = cap_array();
    caps.build(lib)?;
    built.push(Built { name: caps.name.clone(), placement: Some(caps.placement()?) });
    for plan in mos_plans()? {
        let record = plan.build(lib)?;
        built.push(Built { name: plan.name.clone(), placement: Some(record) });
    }
    let string = rppd_string();
    string.build(lib)?;
    built.push(Built { name: string.name.clone(), placement: None });
    Ok(built)
}
