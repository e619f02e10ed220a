// ==============================================================================
// path_outline.rs: path outlines read by altis against KLayout's
// ==============================================================================

use std::path::PathBuf;
use std::process::Command;

use altis::gds;
use altis::tech::Layer;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStruct, GdsUnits};

const PATH_LAYER: Layer = Layer::new(10, 0);
const WIDTH: i32 = 200;

// Fixed-seed draw of Manhattan paths, each leg turning a quarter from the
// last, with legs about the width, where short legs are refused
fn drawn_paths() -> Vec<(Vec<(i32, i32)>, i16)> {
    let lengths = [10, 100, 190, 200, 210, 300, 600, 1000];
    let mut state: u64 = 12345;
    let mut next = |n: usize| {
        state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((state >> 33) % n as u64) as usize
    };
    let mut out = Vec::new();
    for _ in 0..400 {
        let legs = 1 + next(4);
        let mut at = (0, 0);
        let mut points = vec![at];
        let mut along_x = next(2) == 0;
        for _ in 0..legs {
            let length = lengths[next(lengths.len())] * if next(2) == 0 { 1 } else { -1 };
            at = if along_x { (at.0 + length, at.1) } else { (at.0, at.1 + length) };
            points.push(at);
            along_x = !along_x;
        }
        out.push((points, if next(2) == 0 { 0 } else { 2 }));
    }
    out
}

fn library() -> GdsLibrary {
    let mut lib = GdsLibrary::new("paths");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib
}

#[test]
fn path_outlines_match_klayout() {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE must name a Python with the klayout module");
    let dir = std::env::temp_dir().join(format!("altis_path_outline_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let (paths_file, outlines_file) = (dir.join("paths.gds"), dir.join("outlines.gds"));

    let mut drawn = library();
    let all = drawn_paths();
    for (k, (points, path_type)) in all.clone().into_iter().enumerate() {
        let mut cell = GdsStruct::new(format!("p{k}"));
        cell.elems.push(GdsElement::GdsPath(GdsPath {
            layer: PATH_LAYER.number,
            datatype: PATH_LAYER.datatype,
            xy: points.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(),
            width: Some(WIDTH),
            path_type: Some(path_type),
            ..Default::default()
        }));
        drawn.structs.push(cell);
    }
    drawn.save(&paths_file).unwrap();

    // each cell as altis reads it, refused ones left out
    let mut read = library();
    let mut refused = Vec::new();
    for s in &drawn.structs {
        match gds::read(&paths_file, &s.name, Some(&[PATH_LAYER])) {
            Ok(drawing) => {
                let mut cell = GdsStruct::new(s.name.clone());
                for polygon in &drawing.polygons[&PATH_LAYER] {
                    let mut xy: Vec<GdsPoint> = polygon.iter().map(|p| GdsPoint::new(p.x as i32, p.y as i32)).collect();
                    xy.push(xy[0].clone());
                    cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: 11, datatype: 0, xy, ..Default::default() }));
                }
                read.structs.push(cell);
            }
            Err(e) => refused.push(e),
        }
    }
    read.save(&outlines_file).unwrap();

    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/path_outline.py");
    let out = Command::new(&python).arg(script).arg(&paths_file).arg(&outlines_file).output().unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8(out.stdout).unwrap();
    let mut compared = 0;
    let mut wrong = Vec::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.as_slice() {
            [_, "missing"] => {}
            [name, xor, _] if *xor == "0" => compared += 1,
            [name, xor, area] => {
                let (points, path_type) = &all[name[1..].parse::<usize>().unwrap()];
                wrong.push(format!("{name}: {xor} nm2 of {area} differ, type {path_type} through {points:?}"))
            }
            _ => panic!("unparsed line '{line}'"),
        }
    }
    std::fs::remove_dir_all(&dir).ok();
    println!("{compared} outlines equal KLayout's, {} refused", refused.len());
    for cause in &refused {
        println!("refused: {cause}");
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
    assert!(compared >= 150, "only {compared} paths compared");
    assert!(refused.iter().all(|e| e.contains("shorter than the 200 nm width, in a bent path")), "{refused:?}");
    assert_eq!(compared + refused.len(), 400);
}
