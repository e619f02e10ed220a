// ==============================================================================
// orientation.rs: placed orientations written to GDS and read back
// ==============================================================================

mod common;

use altis::cell::{Cell, Library, Orientation};
use altis::geom::{Point, Rect};
use altis::tech::sg13g2::{METAL1, METAL2};
use altis::{gds, xor};

// An L of two rectangles and a polygon, none symmetric about either axis
fn child() -> Cell {
    let mut c = Cell::new("child");
    c.rect(METAL1, Rect::new(100, 200, 1100, 500));
    c.rect(METAL1, Rect::new(100, 500, 400, 1500));
    c.polygon(METAL2, &[(0, 0), (800, 0), (800, 300), (300, 300), (300, 900), (0, 900)]);
    c
}

fn placed(orientations: &[Orientation]) -> Library {
    let mut lib = Library::default();
    lib.add(child()).unwrap();
    let mut top = Cell::new("top");
    for (k, o) in orientations.iter().enumerate() {
        top.place_oriented(&format!("I{k}"), "child", Point::new(5000 * k as i64, 3000), *o, &[]);
    }
    lib.add(top).unwrap();
    lib
}

const ALL: [Orientation; 4] = [Orientation::R0, Orientation::MX, Orientation::MY, Orientation::R180];

// The flattening of the library and the GDS reader of the checks agree on
// every orientation
#[test]
fn gds_reads_back_every_orientation() {
    let lib = placed(&ALL);
    let dir = common::scratch("orientation", "all");
    let path = dir.join("top.gds");
    gds::write(&lib, "top", &path).unwrap();
    let read = xor::from_gds(&path, "top").unwrap();
    let ours = xor::from_shapes(&lib.flatten("top").unwrap());
    for (layer, area) in xor::compare(&ours, &read, &[METAL1, METAL2]) {
        assert_eq!(area, 0.0, "XOR on {layer:?} is {area} nm2");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

// Each orientation by hand: the corner (1100, 500) of the first rectangle
#[test]
fn corners_by_hand() {
    let r = Rect::new(100, 200, 1100, 500);
    assert_eq!(Orientation::R0.rect(&r), r);
    assert_eq!(Orientation::MX.rect(&r), Rect::new(100, -500, 1100, -200));
    assert_eq!(Orientation::MY.rect(&r), Rect::new(-1100, 200, -100, 500));
    assert_eq!(Orientation::R180.rect(&r), Rect::new(-1100, -500, -100, -200));
}

// Two different orientations of one child differ, in both orders, so a
// writer that dropped the orientation would be seen
#[test]
fn orientations_differ_from_each_other() {
    for (a, b) in [(Orientation::MX, Orientation::MY), (Orientation::MY, Orientation::MX), (Orientation::R0, Orientation::R180)] {
        let one = xor::from_shapes(&placed(&[a]).flatten("top").unwrap());
        let other = xor::from_shapes(&placed(&[b]).flatten("top").unwrap());
        let diff: f64 = xor::compare(&one, &other, &[METAL1]).iter().map(|d| d.1).sum();
        assert!(diff > 0.0, "{} and {} draw alike", a.name(), b.name());
    }
}
