// ==============================================================================
// lib.rs: ALTIS layout primitives for IHP SG13G2
// ==============================================================================

pub mod bench;
pub mod cell;
pub mod check;
pub mod device;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod netlist;
pub mod primitive;
pub mod route;
pub mod spice;
pub mod tech;
pub mod testcells;
pub mod xor;

use std::path::Path;

// views of every test cell
pub fn build_all(out: &Path, kit: &str) -> Result<Vec<String>, String> {
    tech::check_kit(kit)?;
    let mut lib = cell::Library::default();
    let built = testcells::build(&mut lib)?;
    for dir in ["gds", "spice", "lef", "placement"] {
        std::fs::create_dir_all(out.join(dir)).map_err(|e| format!("creating {}/{dir}: {e}", out.display()))?;
    }
    let mut names = Vec::new();
    for testcells::Built { name, placement } in &built {
        if let Some(record) = placement {
            let path = out.join("placement").join(format!("{name}.toml"));
            std::fs::write(&path, record).map_err(|e| format!("writing {}: {e}", path.display()))?;
        }
        names.push(name.clone());
        gds::write(&lib, name, &out.join("gds").join(format!("{name}.gds")))?;
        let text = spice::subcircuit(&lib, name)?;
        let path = out.join("spice").join(format!("{name}.spice"));
        std::fs::write(&path, text).map_err(|e| format!("writing {}: {e}", path.display()))?;
        lef::write(&lib, name, &out.join("lef").join(format!("{name}.lef")))?;
    }
    Ok(names)
}
