// ==============================================================================
// bench.rs: running ngspice decks and reading their figures
// ==============================================================================

use std::path::Path;
use std::process::Command;

// k/q in V/K
pub const K_OVER_Q: f64 = 1.380649e-23 / 1.602176634e-19;

// ideal delta VBE
pub fn delta_vbe(temp_c: f64, ratio: f64) -> f64 {
    K_OVER_Q * (temp_c + 273.15) * ratio.ln()
}

// one printed figure
pub fn figure(output: &str, name: &str) -> Result<f64, String> {
    let mut found: Vec<&str> = Vec::new();
    for line in output.lines() {
        if let Some((key, value)) = line.split_once('=') {
            if key.trim() == name {
                found.push(value.trim());
            }
        }
    }
    match found.as_slice() {
        [] => Err(format!("figure {name} is not in the output")),
        [value] => match value.parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => Err(format!("figure {name} = '{value}' is not a number")),
        },
        _ => Err(format!("figure {name} is printed {} times", found.len())),
    }
}

// batch run on one thread
pub fn ngspice(dir: &Path, deck: &str) -> Result<String, String> {
    ngspice_with(dir, deck, "")
}

// batch run with extra .spiceinit lines, such as the kit's compiled models
pub fn ngspice_with(dir: &Path, deck: &str, init: &str) -> Result<String, String> {
    simulator_with("ngspice", dir, deck, init)
}

// the same with the simulator named
pub fn simulator_with(program: &str, dir: &Path, deck: &str, init: &str) -> Result<String, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("creating {}: {e}", dir.display()))?;
    std::fs::write(dir.join("run.sp"), deck).map_err(|e| format!("writing deck: {e}"))?;
    let spiceinit = format!("set num_threads=1\n{init}");
    std::fs::write(dir.join(".spiceinit"), spiceinit).map_err(|e| format!("writing .spiceinit: {e}"))?;
    let out = Command::new(program)
        .args(["-b", "run.sp"])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("{program} could not be started: {e}"))?;
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    if !out.status.success() {
        return Err(format!("ngspice exited with {}:\n{text}", out.status));
    }
    if text.contains("Error") || text.contains("error:") {
        return Err(format!("ngspice reported an error:\n{text}"));
    }
    Ok(text)
}

// ------------------------------------------------------------------------------
// Kit models
// ------------------------------------------------------------------------------

fn kit_models(root: &Path) -> std::path::PathBuf {
    root.join("ihp-sg13g2/libs.tech/ngspice")
}

// .spiceinit lines that load the kit's compiled MOS and resistor models
pub fn kit_init(root: &Path) -> Result<String, String> {
    let mut init = String::new();
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        let path = kit_models(root).join("osdi").join(name);
        if !path.is_file() {
            return Err(format!("the kit's model {} is missing", path.display()));
        }
        init += &format!("osdi '{}'\n", path.display());
    }
    Ok(init)
}

// One value "name = number" or "+name=number" of a model file
fn card_value(text: &str, name: &str) -> Result<f64, String> {
    let mut found = Vec::new();
    for line in text.lines() {
        let body = line.split(';').next().unwrap_or("");
        let tight = body.split('=').map(str::trim).collect::<Vec<_>>().join("=");
        for word in tight.split_whitespace() {
            if let Some((key, value)) = word.trim_start_matches('+').split_once('=') {
                if key == name {
                    found.push(value.to_string());
                }
            }
        }
    }
    match found.as_slice() {
        [value] => value.parse::<f64>().map_err(|_| format!("{name} = '{value}' is not a number")),
        [] => Err(format!("{name} is not in the model text")),
        _ => Err(format!("{name} is given {} times", found.len())),
    }
}

// The rppd card: sheet resistance of one corner, temperature coefficients of
// the body and of the heads, head resistance and width growth
#[derive(Clone, Copy, Debug)]
pub struct Rppd {
    pub sheet: f64,
    pub tc1: f64,
    pub tc2: f64,
    pub head_tc1: f64,
    pub head: f64,
    pub grow: f64,
}

// the kit's model temperature
pub const TNOM: f64 = 27.0;

impl Rppd {
    // Reads the resistor section of cornerRES.lib and the res_rppd card
    pub fn from_kit(root: &Path, section: &str) -> Result<Rppd, String> {
        let folder = kit_models(root).join("models");
        let corners = std::fs::read_to_string(folder.join("cornerRES.lib")).map_err(|e| format!("cornerRES.lib: {e}"))?;
        let start = corners.find(&format!(".LIB {section}\n")).ok_or(format!("no section {section} in cornerRES.lib"))?;
        let end = corners[start..].find(".ENDL").ok_or(format!("section {section} has no end"))? + start;
        let card = std::fs::read_to_string(folder.join("resistors_mod.lib")).map_err(|e| format!("resistors_mod.lib: {e}"))?;
        let from = card.find(".subckt rppd ").ok_or("no rppd subcircuit in resistors_mod.lib")?;
        let to = card[from..].find(".ends rppd").ok_or("the rppd subcircuit has no end")? + from;
        Rppd::parse(&corners[start..end], &card[from..to])
    }

    pub fn parse(corner: &str, card: &str) -> Result<Rppd, String> {
        let at = card.find(".model res_rppd").ok_or("no res_rppd model")?;
        let (sub, model) = card.split_at(at);
        // weff = w + 0.006e-6 in the subcircuit, and xw (um) in the card
        let grow = 0.006e-6 + card_value(model, "xw")? * 1e-6;
        Ok(Rppd {
            sheet: card_value(corner, "rsh_rppd")?,
            tc1: card_value(model, "tc1")?,
            tc2: card_value(model, "tc2")?,
            head_tc1: card_value(model, "tc1rc")?,
            head: card_value(sub, "rzspec")?,
            grow,
        })
    }

    // one segment of width w and length l (m) at a temperature
    pub fn resistance(&self, w: f64, l: f64, temp_c: f64) -> f64 {
        let dt = temp_c - TNOM;
        let body = self.sheet * l / (w + self.grow) * (1.0 + self.tc1 * dt + self.tc2 * dt * dt);
        let heads = 2.0 * self.head / w * (1.0 + self.head_tc1 * dt);
        body + heads
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn thermal_voltage_at_30c() {
        assert!((delta_vbe(30.0, 8.0) * 1e3 - 54.33).abs() < 0.01);
        assert!((delta_vbe(-40.0, 8.0) - delta_vbe(125.0, 8.0)).abs() > 0.01);
    }

    #[test]
    fn one_figure_is_read() {
        assert_eq!(figure("x\ndvbe_mv = 55.25\nvbe_mv = 700\n", "dvbe_mv").unwrap(), 55.25);
        assert_eq!(figure("vbe_mv = 700\ndvbe_mv = -1e-3\n", "dvbe_mv").unwrap(), -1e-3);
    }

    const CORNER: &str = ".LIB res_typ\n  .param rsh_rhigh = 1360\n  .param rsh_rppd  = 260.0\n";
    const CARD: &str = "+rzspec=35e-6\n+rqrc=4.5e-6\n.model res_rppd r3_cmc\n+rsh=rsh_rppd\n+xw=0.006\n+tc1=170e-6\n+tc2=0.4e-6\n+tc1rc=-950e-6\n";

    // Second simulation: one 0.5 um by 50 um segment of the kit's rppd gave
    // 25296, 25543 and 26038 ohm at -40, 30 and 125 C in ngspice
    #[test]
    fn rppd_hand_value_against_the_simulated_segment() {
        let rppd = Rppd::parse(CORNER, CARD).unwrap();
        for (temp, simulated) in [(-40.0, 25296.0), (30.0, 25543.0), (125.0, 26038.0)] {
            let hand = rppd.resistance(0.5e-6, 50e-6, temp);
            assert!((hand / simulated - 1.0).abs() < 2e-4, "{hand} ohm against {simulated} ohm at {temp} C");
        }
        assert!(rppd.resistance(0.5e-6, 50e-6, 125.0) > rppd.resistance(0.5e-6, 50e-6, -40.0));
    }

    #[test]
    fn rppd_card_missing_or_garbled_fails() {
        assert!(Rppd::parse(CORNER, &CARD.replace("+tc1=170e-6\n", "")).is_err());
        assert!(Rppd::parse(CORNER, &CARD.replace("+tc2=0.4e-6", "+tc2=0,4e-6")).is_err());
        assert!(Rppd::parse(CORNER, &CARD.replace(".model res_rppd r3_cmc", ".model res_other r3_cmc")).is_err());
        assert!(Rppd::parse(".LIB res_typ\n", CARD).is_err());
        assert!(Rppd::parse(&format!("{CORNER}  .param rsh_rppd = 234.0\n"), CARD).is_err());
    }

    #[test]
    fn missing_garbled_or_repeated_fails() {
        assert!(figure("vbe_mv = 700\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = nan mV\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = nan\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = inf\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = \n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = 1\ndvbe_mv = 2\n", "dvbe_mv").is_err());
    }
}
