// ==============================================================================
// main.rs: the altis command
// ==============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: altis build [--out DIR]";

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
