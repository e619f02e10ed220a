// ==============================================================================
// tech/mod.rs: process selection
// ==============================================================================

pub mod sg13g2;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(number: i16, datatype: i16) -> Self {
        Layer { number, datatype }
    }
}

pub const KIT: &str = "ihp-sg13g2";

// SG13G2 only
pub fn check_kit(name: &str) -> Result<(), String> {
    if name == KIT {
        Ok(())
    } else {
        Err(format!("kit '{name}' is not supported: ALTIS draws for {KIT} only"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_name() {
        assert!(check_kit("ihp-sg13g2").is_ok());
        let err = check_kit("nokit").unwrap_err();
        assert!(err.contains("nokit"));
    }
}
