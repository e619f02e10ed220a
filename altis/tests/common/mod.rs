// ==============================================================================
// common/mod.rs: paths and the kit PCell script for the tests
// ==============================================================================

// Each test crate uses a part of these
#![allow(dead_code)]

use std::path::PathBuf;
use std::process::{Command, Output};

pub fn project(path: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..").join(path)
}

pub fn read(path: &str) -> String {
    std::fs::read_to_string(project(path)).unwrap_or_else(|_| panic!("{path} is missing"))
}

pub fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

pub fn kit_gds() -> PathBuf {
    kit_root().join("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
}

// ------------------------------------------------------------------------------
// Kit PCells drawn by kit_pcell.py
// ------------------------------------------------------------------------------

pub fn script() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/kit_pcell.py")
}

pub fn python() -> String {
    std::env::var("PYTHON_EXE").expect("PYTHON_EXE must name a Python with the klayout module")
}

pub fn scratch(prefix: &str, tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("altis_{prefix}_{}_{tag}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn run_with(command: &mut Command, args: &[String]) -> Output {
    command.arg(script()).args(args).output().unwrap_or_else(|e| panic!("cannot start {command:?}: {e}"))
}

pub fn run(args: &[String]) -> Output {
    run_with(&mut Command::new(python()), args)
}

pub fn stderr(out: &Output) -> String {
    String::from_utf8_lossy(&out.stderr).trim().to_string()
}

// Every case drawn in one run of the script, each as `kit.gds` in a folder
// named after it; the folder of all cases and the files, in case order
pub fn draw(prefix: &str, cases: &[(String, Vec<String>)]) -> (PathBuf, Vec<PathBuf>) {
    let dir = scratch(prefix, "cases");
    let mut args = Vec::new();
    let mut files = Vec::new();
    for (name, words) in cases {
        let gds = dir.join(name).join("kit.gds");
        args.extend(words.iter().cloned());
        args.push(gds.display().to_string());
        files.push(gds);
    }
    let out = run(&args);
    assert!(out.status.success(), "kit_pcell.py failed: {}", stderr(&out));
    (dir, files)
}

// A run that cannot draw fails with `message` and writes no GDS
pub fn expect_failure(prefix: &str, tag: &str, command: &mut Command, words: &[&str], message: &str) {
    let dir = scratch(prefix, tag);
    let gds = dir.join("kit.gds");
    let mut args: Vec<String> = words.iter().map(|s| s.to_string()).collect();
    args.push(gds.display().to_string());
    let out = run_with(command, &args);
    assert!(!out.status.success(), "{tag}: kit_pcell.py succeeded");
    assert!(stderr(&out).contains(message), "{tag}: no message '{message}' in: {}", stderr(&out));
    assert!(!gds.exists(), "{tag}: a GDS was written");
    std::fs::remove_dir_all(&dir).unwrap();
}
