// ==============================================================================
// placement.rs: placement record writer shared by the arrays
// ==============================================================================

use crate::geom::Point;

pub struct Header<'a> {
    pub cell: &'a str,
    pub primitive: &'a str,
    pub source: &'a str,
    pub device: &'a str,
    pub origin: &'a str,
    pub ground: &'a str,
    pub groups: &'a [usize],
    pub instances: usize,
    pub grid: (usize, usize),
    pub pitch: (i64, i64),
    pub ring_kind: &'a str,
    pub ring_width: i64,
    pub extra: Vec<(&'static str, String)>,
}

// One placed device; `keys` go between its orientation and its unit
pub struct Entry {
    pub grid: (usize, usize),
    pub origin: Point,
    pub orientation: &'static str,
    pub keys: Vec<(&'static str, String)>,
    pub unit: Option<usize>,
    pub group: Option<usize>,
    pub terminal: String,
    pub rule: String,
}

pub fn quote(s: &str) -> String {
    format!("\"{}\"", s.replace('\\', "\\\\").replace('"', "\\\""))
}

// Written as TOML by hand, so that the order of keys and entries is fixed
pub fn write(header: &Header, entries: &[Entry]) -> String {
    let h = header;
    let mut out = format!(
        "# Placement record of {}, written by `altis build` from its {}\n\
         # description ({}). Generated: do not edit.\n\n",
        h.cell, h.primitive, h.source
    );
    out.push_str(&format!("cell = {}\n", quote(h.cell)));
    out.push_str(&format!("primitive = {}\n", quote(h.primitive)));
    out.push_str(&format!("device = {}\n", quote(h.device)));
    out.push_str(&format!("origin = {}\n", quote(h.origin)));
    out.push_str(&format!("ground = {}\n", quote(h.ground)));
    let groups: Vec<String> = h.groups.iter().map(|g| g.to_string()).collect();
    out.push_str(&format!("groups = [{}]\n", groups.join(", ")));
    out.push_str(&format!("instances = {}\n", h.instances));
    out.push_str(&format!("grid = [{}, {}]\n", h.grid.0, h.grid.1));
    out.push_str(&format!("pitch_nm = [{}, {}]\n", h.pitch.0, h.pitch.1));
    out.push_str(&format!("ring_kind = {}\n", quote(h.ring_kind)));
    out.push_str(&format!("ring_width_nm = {}\n", h.ring_width));
    for (key, value) in &h.extra {
        out.push_str(&format!("{key} = {value}\n"));
    }
    let role = |v: Option<usize>| v.map_or("\"dummy\"".to_string(), |k| k.to_string());
    for e in entries {
        out.push_str("\n[[instance]]\n");
        out.push_str(&format!("grid = [{}, {}]\n", e.grid.0, e.grid.1));
        out.push_str(&format!("origin_nm = [{}, {}]\n", e.origin.x, e.origin.y));
        out.push_str(&format!("orientation = {}\n", quote(e.orientation)));
        for (key, value) in &e.keys {
            out.push_str(&format!("{key} = {value}\n"));
        }
        out.push_str(&format!("unit = {}\n", role(e.unit)));
        out.push_str(&format!("group = {}\n", role(e.group)));
        out.push_str(&format!("terminal = {}\n", quote(&e.terminal)));
        out.push_str(&format!("rule = {}\n", quote(&e.rule)));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quotes_are_escaped() {
        assert_eq!(quote("a\"b\\c"), "\"a\\\"b\\\\c\"");
    }

    #[test]
    fn extra_keys_follow_the_orientation() {
        let header = Header {
            cell: "a",
            primitive: "MosPair",
            source: "altis/src/primitive/mos_array.rs",
            device: "sg13_lv_nmos",
            origin: "gate centre",
            ground: "VSS",
            groups: &[1, 1],
            instances: 2,
            grid: (4, 1),
            pitch: (3270, 0),
            ring_kind: "psub",
            ring_width: 600,
            extra: vec![("sides", "2".into())],
        };
        let entry = Entry {
            grid: (1, 0),
            origin: Point::new(10, 20),
            orientation: "R0",
            keys: vec![("gate_nm", "[1000, 4000]".into())],
            unit: None,
            group: Some(1),
            terminal: "DB".into(),
            rule: "row".into(),
        };
        let text = write(&header, &[entry]);
        assert!(text.contains("orientation = \"R0\"\ngate_nm = [1000, 4000]\nunit = \"dummy\"\ngroup = 1\n"), "{text}");
        assert!(text.contains("groups = [1, 1]\ninstances = 2\ngrid = [4, 1]\npitch_nm = [3270, 0]\n"), "{text}");
        assert!(text.contains("ring_width_nm = 600\nsides = 2\n\n[[instance]]"), "{text}");
        assert!(text.starts_with("# Placement record of a, written by `altis build` from its MosPair\n"), "{text}");
    }
}
