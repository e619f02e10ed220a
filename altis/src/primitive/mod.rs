// ==============================================================================
// primitive/mod.rs: layout primitives
// ==============================================================================

pub mod cap_array;
pub mod centroid;
pub mod guard_ring;
pub mod hbt_array;
pub mod mos_array;
pub mod placement;
pub mod rppd_string;
