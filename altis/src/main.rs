// ==============================================================================
// main.rs: the altis command
// ==============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: altis build [--out DIR]\n       altis check CELL [--gds FILE] [--record FILE]";

fn run(args: &[String]) -> Result<(), String> {
    let kit = std::env::var("PDK").unwrap_or_else(|_| altis::tech::KIT.to_string());
    match args.first().map(String::as_str) {
        Some("build") => {
            let mut out = PathBuf::from("build");
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--out" => out = PathBuf::from(rest.next().ok_or(USAGE)?),
                    other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
                }
            }
            for name in altis::build_all(&out, &kit)? {
                println!("built {name}");
            }
            Ok(())
        }
        Some("check") => {
            let cell = args.get(1).filter(|a| !a.starts_with("--")).ok_or(USAGE)?;
            let mut gds = PathBuf::from(format!("build/gds/{cell}.gds"));
            let mut record = PathBuf::from(format!("build/placement/{cell}.toml"));
            let mut rest = args[2..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--gds" => gds = PathBuf::from(rest.next().ok_or(USAGE)?),
                    "--record" => record = PathBuf::from(rest.next().ok_or(USAGE)?),
                    other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
                }
            }
            let (lines, passed) = altis::check::report(cell, &gds, &record);
            for line in lines {
                println!("{line}");
            }
            if passed {
                Ok(())
            } else {
                Err(format!("check {cell}: failed"))
            }
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("altis: {e}");
            ExitCode::FAILURE
        }
    }
}
