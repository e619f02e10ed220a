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
        [value] => value.parse::<f64>().map_err(|_| format!("figure {name} = '{value}' is not a number")),
        _ => Err(format!("figure {name} is printed {} times", found.len())),
    }
}

// batch run on one thread
pub fn ngspice(dir: &Path, deck: &str) -> Result<String, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("creating {}: {e}", dir.display()))?;
    std::fs::write(dir.join("run.sp"), deck).map_err(|e| format!("writing deck: {e}"))?;
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").map_err(|e| format!("writing .spiceinit: {e}"))?;
    let out = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("ngspice could not be started: {e}"))?;
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    if !out.status.success() {
        return Err(format!("ngspice exited with {}:\n{text}", out.status));
    }
    if text.contains("Error") || text.contains("error:") {
        return Err(format!("ngspice reported an error:\n{text}"));
    }
    Ok(text)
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

    #[test]
    fn missing_garbled_or_repeated_fails() {
        assert!(figure("vbe_mv = 700\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = nan mV\n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = \n", "dvbe_mv").is_err());
        assert!(figure("dvbe_mv = 1\ndvbe_mv = 2\n", "dvbe_mv").is_err());
    }
}
