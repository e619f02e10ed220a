// ==============================================================================
// testcells.rs: one test cell per primitive
// ==============================================================================

use crate::cell::Library;
use crate::primitive::hbt_array::HbtArray;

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
        dummy_ring: 1,
        guard_ring_width: 600,
    }
}

// A built test cell, with its placement record if it is an array
pub struct Built {
    pub name: String,
    pub placement: Option<String>,
}

pub fn build(lib: &mut Library) -> Result<Vec<Built>, String> {
    let mut built = Vec::new();
    for array in [hbt_array_3x3(), hbt_array_9x4()] {
        array.build(lib)?;
        built.push(Built { name: array.name.clone(), placement: Some(array.placement()?) });
    }
    Ok(built)
}
