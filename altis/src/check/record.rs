// ==============================================================================
// record.rs: placement record reader
// ==============================================================================

use std::collections::BTreeSet;
use std::path::Path;

use toml::{Table, Value};

use crate::tech::sg13g2::{NPN13G2_A, NPN13G2_WE};

#[derive(Clone, Debug, PartialEq)]
pub struct RecordInstance {
    pub grid: (i64, i64),
    pub origin: (i64, i64),
    pub turns: u8,
    pub mirrored: bool,
    pub gate: Option<(i64, i64)>,
    pub gate_net: Option<String>,
    pub top: Option<String>,
    pub mim: Option<(i64, i64)>,
    pub unit: Option<usize>,
    pub group: Option<usize>,
    pub terminal: String,
    pub rule: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Hbt,
    Mos,
    Mim,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub cell: String,
    pub device: String,
    pub kind: Kind,
    pub window: (i64, i64),
    pub ring_kind: String,
    pub ground: String,
    pub emitter: String,
    pub groups: Vec<usize>,
    pub instances_per_unit: usize,
    pub ring_width: i64,
    pub sides: usize,
    pub twins: Vec<(String, String)>,
    pub instances: Vec<RecordInstance>,
}

const TOP_KEYS: [&str; 16] = [
    "cell",
    "primitive",
    "device",
    "origin",
    "ground",
    "emitter",
    "groups",
    "instances",
    "grid",
    "pitch_nm",
    "ring_kind",
    "ring_width_nm",
    "sides",
    "unit_nm",
    "twins",
    "instance",
];
const INSTANCE_KEYS: [&str; 11] =
    ["grid", "origin_nm", "orientation", "gate_nm", "gate_net", "mim_nm", "top", "unit", "group", "terminal", "rule"];

// Unmirrored placements; a mirrored npn13G2 reads as the turn that puts its
// collector on the same side
pub const ORIENTATIONS: [&str; 4] = ["R0", "R90", "R180", "R270"];

// A MOS finger has its gate head below the Activ at R0 and above it at MX
pub const MOS_ORIENTATIONS: [&str; 2] = ["R0", "MX"];

// A MIM unit is square to its grid and drawn as the kit draws it
pub const MIM_ORIENTATIONS: [&str; 1] = ["R0"];

// Devices that the checks can find in a layout, with the origin, ring kind
// and orientations that they read. An npn13G2 has one emitter window, width
// by height at R0. A MOS finger's gate size comes from its gate_nm entry,
// and a MIM unit's size from the record's unit_nm.
pub struct Device {
    pub name: &'static str,
    pub kind: Kind,
    pub window: (i64, i64),
    pub origin: &'static str,
    pub ring_kind: &'static str,
    pub orientations: &'static [&'static str],
}

const fn mos_device(name: &'static str, ring_kind: &'static str) -> Device {
    Device { name, kind: Kind::Mos, window: (0, 0), origin: "gate centre", ring_kind, orientations: &MOS_ORIENTATIONS }
}

pub const DEVICES: [Device; 6] = [
    Device {
        name: "npn13G2",
        kind: Kind::Hbt,
        window: (NPN13G2_WE, NPN13G2_A),
        origin: "emitter window centre",
        ring_kind: "psub",
        orientations: &ORIENTATIONS,
    },
    mos_device("sg13_lv_nmos", "psub"),
    mos_device("sg13_hv_nmos", "psub"),
    mos_device("sg13_lv_pmos", "nwell"),
    mos_device("sg13_hv_pmos", "nwell"),
    Device {
        name: "cap_cmim",
        kind: Kind::Mim,
        window: (0, 0),
        origin: "MIM centre",
        ring_kind: "psub",
        orientations: &MIM_ORIENTATIONS,
    },
];

// GDS coordinates are 32-bit
const GDS_LIMIT: i64 = i32::MAX as i64;

fn in_gds(value: i64, key: &str, at: &str) -> Result<i64, String> {
    if value < -GDS_LIMIT - 1 || value > GDS_LIMIT {
        return Err(format!("{at}: {key} holds {value}, outside the 32-bit coordinates of a GDS"));
    }
    Ok(value)
}

// A value from a known list, the list being a device's own where one is named
fn one_of(table: &Table, key: &str, known: &[&str], device: Option<&str>, at: &str) -> Result<String, String> {
    let value = string(table, key, at)?;
    if !known.contains(&value.as_str()) {
        let whose = device.map_or(String::new(), |d| format!(" for {d}"));
        return Err(format!("{at}: {key} \"{value}\" is not one the checks read{whose} ({})", known.join(", ")));
    }
    Ok(value)
}

fn string(table: &Table, key: &str, at: &str) -> Result<String, String> {
    match table.get(key) {
        Some(Value::String(s)) => Ok(s.clone()),
        Some(_) => Err(format!("{at}: {key} is not a string")),
        None => Err(format!("{at}: {key} is missing")),
    }
}

fn pair(table: &Table, key: &str, at: &str) -> Result<(i64, i64), String> {
    match table.get(key) {
        Some(Value::Array(a)) if a.len() == 2 => match (&a[0], &a[1]) {
            (Value::Integer(x), Value::Integer(y)) => Ok((*x, *y)),
            _ => Err(format!("{at}: {key} does not hold two integers")),
        },
        Some(_) => Err(format!("{at}: {key} is not a pair of integers")),
        None => Err(format!("{at}: {key} is missing")),
    }
}

fn unknown(table: &Table, known: &[&str], at: &str) -> Result<(), String> {
    match table.keys().find(|k| !known.contains(&k.as_str())) {
        Some(k) => Err(format!("{at}: unknown key {k}")),
        None => Ok(()),
    }
}

pub fn parse(text: &str, cell: &str) -> Result<Record, String> {
    let table: Table = text.parse().map_err(|e: toml::de::Error| format!("record is garbled: {}", e.message()))?;
    unknown(&table, &TOP_KEYS, "record")?;
    let name = string(&table, "cell", "record")?;
    if name != cell {
        return Err(format!("record is of cell {name}, not {cell}"));
    }
    let names: Vec<&str> = DEVICES.iter().map(|d| d.name).collect();
    let device = one_of(&table, "device", &names, None, "record")?;
    let Some(model) = DEVICES.iter().find(|d| d.name == device) else {
        return Err(format!("record: device {device} has no entry"));
    };
    one_of(&table, "origin", &[model.origin], Some(&device), "record")?;
    let ring_kind = one_of(&table, "ring_kind", &[model.ring_kind], Some(&device), "record")?;
    string(&table, "primitive", "record")?;
    for key in ["grid", "pitch_nm"] {
        let (a, b) = pair(&table, key, "record")?;
        in_gds(a, key, "record")?;
        in_gds(b, key, "record")?;
    }
    let ground = string(&table, "ground", "record")?;

    // npn13G2 emitters may sit on a net of their own above the substrate
    let emitter = match (table.get("emitter"), model.kind) {
        (None, _) => ground.clone(),
        (Some(_), Kind::Hbt) => {
            let net = string(&table, "emitter", "record")?;
            if net == ground {
                return Err(format!("record: emitter {net} repeats the ground"));
            }
            net
        }
        (Some(_), _) => return Err(format!("record: emitter is read for npn13G2 arrays, not for {device}")),
    };
    let groups = match table.get("groups") {
        Some(Value::Array(a)) if !a.is_empty() => a
            .iter()
            .map(|v| match v {
                Value::Integer(n) if *n > 0 => Ok(*n as usize),
                _ => Err("record: groups holds a size that is not a positive integer".to_string()),
            })
            .collect::<Result<Vec<usize>, String>>()?,
        _ => return Err("record: groups is missing or empty".into()),
    };
    let instances_per_unit = match table.get("instances") {
        Some(Value::Integer(n)) if *n > 0 => *n as usize,
        _ => return Err("record: instances is missing or not a positive integer".into()),
    };
    let ring_width = match table.get("ring_width_nm") {
        Some(Value::Integer(w)) if *w > 0 => in_gds(*w, "ring_width_nm", "record")?,
        _ => return Err("record: ring_width_nm is missing or not a positive integer".into()),
    };

    // MIM arrays give their unit size and their sides, one or two mirrored
    let (window, sides) = if model.kind == Kind::Mim {
        let (w, l) = pair(&table, "unit_nm", "record")?;
        if w <= 0 || l <= 0 {
            return Err(format!("record: unit_nm [{w}, {l}] is not a positive size"));
        }
        let sides = match table.get("sides") {
            Some(Value::Integer(n)) if *n == 1 || *n == 2 => *n as usize,
            Some(other) => return Err(format!("record: sides {other} is neither 1 nor 2")),
            None => return Err("record: sides is missing".into()),
        };
        if groups.len() % sides != 0 {
            return Err(format!("record: {} groups do not split into {sides} mirrored sides", groups.len()));
        }
        ((in_gds(w, "unit_nm", "record")?, in_gds(l, "unit_nm", "record")?), sides)
    } else {
        if let Some(key) = ["sides", "unit_nm", "twins"].into_iter().find(|k| table.contains_key(*k)) {
            return Err(format!("record: {key} is read for MIM arrays, not for {device}"));
        }
        (model.window, 1)
    };

    // nets of side P and their twins on side N, bottom plates and top plate
    let twins = match (table.get("twins"), sides) {
        (None, 1) => Vec::new(),
        (Some(_), 1) => return Err("record: twins is read for two sides, not one".into()),
        (None, _) => return Err("record: twins is missing for two sides".into()),
        (Some(Value::Array(pairs)), _) => pairs
            .iter()
            .map(|p| match p.as_array().map(|a| a.as_slice()) {
                Some([Value::String(a), Value::String(b)]) => Ok((a.clone(), b.clone())),
                _ => Err("record: twins holds an entry that is not two names".to_string()),
            })
            .collect::<Result<Vec<_>, String>>()?,
        (Some(_), _) => return Err("record: twins is not a list of name pairs".into()),
    };

    let entries = match table.get("instance") {
        Some(Value::Array(a)) if !a.is_empty() => a,
        _ => return Err("record: no [[instance]] is listed".into()),
    };
    let role = |t: &Table, key: &str, at: &str| -> Result<Option<usize>, String> {
        match t.get(key) {
            Some(Value::String(s)) if s == "dummy" => Ok(None),
            Some(Value::Integer(k)) if *k >= 0 => Ok(Some(*k as usize)),
            Some(other) => Err(format!("{at}: {key} {other} is neither a number nor \"dummy\"")),
            None => Err(format!("{at}: {key} is missing")),
        }
    };
    let mut instances = Vec::new();
    for (n, entry) in entries.iter().enumerate() {
        let at = format!("record, instance {n}");
        let t = entry.as_table().ok_or_else(|| format!("{at}: not a table"))?;
        unknown(t, &INSTANCE_KEYS, &at)?;
        let group = role(t, "group", &at)?;
        if let Some(g) = group.filter(|&g| g >= groups.len()) {
            return Err(format!("{at}: group {g} is not a listed group"));
        }
        let unit = role(t, "unit", &at)?;
        if unit.is_some() != group.is_some() {
            return Err(format!("{at}: unit and group must both be numbers or both \"dummy\""));
        }
        let origin = pair(t, "origin_nm", &at)?;
        in_gds(origin.0, "origin_nm", &at)?;
        in_gds(origin.1, "origin_nm", &at)?;
        let orientation = one_of(t, "orientation", model.orientations, Some(&device), &at)?;
        let turns = ORIENTATIONS.iter().position(|o| *o == orientation).unwrap_or(0) as u8;
        if model.kind != Kind::Mos {
            if let Some(key) = ["gate_nm", "gate_net"].into_iter().find(|k| t.contains_key(*k)) {
                return Err(format!("{at}: {key} is read for MOS devices, not for {device}"));
            }
        }
        let top = match model.kind {
            Kind::Mim => Some(string(t, "top", &at)?),
            _ if t.contains_key("top") => return Err(format!("{at}: top is read for MIM units, not for {device}")),
            _ => None,
        };
        let mim = match model.kind {
            Kind::Mim => {
                let (w, l) = pair(t, "mim_nm", &at)?;
                if w <= 0 || l <= 0 {
                    return Err(format!("{at}: mim_nm [{w}, {l}] is not a positive size"));
                }
                Some((in_gds(w, "mim_nm", &at)?, in_gds(l, "mim_nm", &at)?))
            }
            _ if t.contains_key("mim_nm") => return Err(format!("{at}: mim_nm is read for MIM units, not for {device}")),
            _ => None,
        };
        let (gate, gate_net) = match model.kind {
            Kind::Mos => {
                let (l, w) = pair(t, "gate_nm", &at)?;
                if l <= 0 || w <= 0 {
                    return Err(format!("{at}: gate_nm [{l}, {w}] is not a positive length and width"));
                }
                (Some((in_gds(l, "gate_nm", &at)?, in_gds(w, "gate_nm", &at)?)), Some(string(t, "gate_net", &at)?))
            }
            Kind::Hbt | Kind::Mim => (None, None),
        };
        instances.push(RecordInstance {
            grid: pair(t, "grid", &at)?,
            origin,
            turns,
            mirrored: orientation == "MX",
            gate,
            gate_net,
            top,
            mim,
            unit,
            group,
            terminal: string(t, "terminal", &at)?,
            rule: string(t, "rule", &at)?,
        });
    }

    // units, sizes and terminals agree with the groups
    let units: BTreeSet<usize> = instances.iter().filter_map(|i| i.unit).collect();
    for &u in &units {
        let members: Vec<&RecordInstance> = instances.iter().filter(|i| i.unit == Some(u)).collect();
        if members.len() != instances_per_unit {
            return Err(format!("record: unit {u} lists {} instances, instances gives {instances_per_unit}", members.len()));
        }
        if members.iter().any(|m| m.terminal != members[0].terminal || m.group != members[0].group) {
            return Err(format!("record: the instances of unit {u} differ in terminal or group"));
        }
    }

    // Units of one group may share a terminal, as the ratio units of a MOS
    // group share its output and the outer units of a 1:8 npn pair its pin
    for i in instances.iter().filter(|i| i.group.is_some()) {
        if instances.iter().any(|v| v.terminal == i.terminal && v.group.is_some() && v.group != i.group) {
            return Err(format!("record: terminal {} belongs to more than one group", i.terminal));
        }
    }

    // Each MOS unit holds the same gates as every other, cascode fingers
    // included
    if model.kind == Kind::Mos {
        let gates = |u: usize| {
            let mut sizes: Vec<(i64, i64)> = instances.iter().filter(|i| i.unit == Some(u)).filter_map(|i| i.gate).collect();
            sizes.sort();
            sizes
        };
        if let Some(&first) = units.first() {
            if let Some(&u) = units.iter().find(|&&u| gates(u) != gates(first)) {
                return Err(format!("record: unit {u} lists other gate sizes than unit {first}"));
            }
        }
    }
    for (g, &size) in groups.iter().enumerate() {
        let listed = instances.iter().filter(|i| i.group == Some(g)).filter_map(|i| i.unit).collect::<BTreeSet<_>>().len();
        if listed != size {
            return Err(format!("record: group {g} lists {listed} units, groups gives {size}"));
        }
    }
    for i in &instances {
        if i.unit.is_none() && i.terminal != emitter {
            return Err(format!("record: dummy at {:?} is on {}, not on {emitter}", i.grid, i.terminal));
        }
        if i.unit.is_some() && (i.terminal == ground || i.terminal == emitter) {
            return Err(format!("record: unit {} is on {}, the ground or the emitter", i.unit.unwrap_or(0), i.terminal));
        }
        if let (Some(size), Some(u)) = (i.mim, i.unit) {
            if size != window {
                return Err(format!("record: unit {u} is {} by {} nm, unit_nm gives {} by {}", size.0, size.1, window.0, window.1));
            }
        }
        match (&i.top, i.unit) {
            (Some(net), None) if *net != ground => {
                return Err(format!("record: dummy at {:?} has its top plate on {net}, not on the ground {ground}", i.grid));
            }
            (Some(net), Some(u)) if *net == ground => {
                return Err(format!("record: unit {u} has its top plate on the ground {ground}"));
            }
            _ => {}
        }
        match (&i.gate_net, i.unit) {
            (Some(net), None) if *net != ground => {
                return Err(format!("record: dummy at {:?} has its gate on {net}, not on the ground {ground}", i.grid));
            }
            (Some(net), Some(u)) if *net == ground => {
                return Err(format!("record: unit {u} has a gate on the ground {ground}, which holds it off"));
            }
            _ => {}
        }
        if instances.iter().filter(|v| v.grid == i.grid || v.origin == i.origin).count() > 1 {
            return Err(format!("record: two instances share grid {:?} or origin {:?}", i.grid, i.origin));
        }
    }
    Ok(Record {
        cell: name,
        device,
        kind: model.kind,
        window,
        ring_kind,
        ground,
        emitter,
        groups,
        instances_per_unit,
        ring_width,
        sides,
        twins,
        instances,
    })
}

pub fn read(path: &Path, cell: &str) -> Result<Record, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read record {}: {e}", path.display()))?;
    parse(&text, cell).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    // one [[instance]] table per entry of unit, group, terminal and rule,
    // along x at a 100 nm pitch
    fn record(header: &str, entries: &[(&str, &str, &str, &str)]) -> String {
        let mut text = format!(
            "cell = \"a\"\nprimitive = \"HbtArray\"\ndevice = \"npn13G2\"\norigin = \"emitter window centre\"\n\
             ground = \"VSS\"\n{header}grid = [4, 1]\npitch_nm = [100, 100]\nring_kind = \"psub\"\nring_width_nm = 600\n"
        );
        for (x, (unit, group, terminal, rule)) in entries.iter().enumerate() {
            text.push_str(&format!(
                "\n[[instance]]\ngrid = [{x}, 0]\norigin_nm = [{}, 0]\norientation = \"R0\"\nunit = {unit}\ngroup = {group}\nterminal = \"{terminal}\"\nrule = \"{rule}\"\n",
                100 * x
            ));
        }
        text
    }

    fn good() -> String {
        record(
            "groups = [1, 2]\ninstances = 1\n",
            &[
                ("0", "1", "N0", "pair 0"),
                ("1", "0", "N1", "centre unit"),
                ("2", "1", "N2", "point reflection of (0,0)"),
                ("\"dummy\"", "\"dummy\"", "VSS", "dummy ring"),
            ],
        )
    }

    // two units of two instances in one group
    fn pairs() -> String {
        record(
            "groups = [2]\ninstances = 2\n",
            &[
                ("0", "0", "N0", "pair 0"),
                ("1", "0", "N1", "pair 1"),
                ("1", "0", "N1", "point reflection of (1,0)"),
                ("0", "0", "N0", "point reflection of (0,0)"),
            ],
        )
    }

    // Ratio units of two fingers each, one of group 0 and two of group 1 on
    // its one output, with a dummy at either end
    fn mos() -> String {
        let mut text = String::from(
            "cell = \"a\"\nprimitive = \"MosMirror\"\ndevice = \"sg13_hv_pmos\"\norigin = \"gate centre\"\n\
             ground = \"VDD\"\ngroups = [1, 2]\ninstances = 2\ngrid = [8, 1]\npitch_nm = [200, 0]\n\
             ring_kind = \"nwell\"\nring_width_nm = 600\n",
        );
        let roles = ["\"dummy\"", "1", "1", "0", "0", "2", "2", "\"dummy\""];
        for (x, unit) in roles.iter().enumerate() {
            let (group, terminal, gate) = match *unit {
                "0" => ("0", "D0", "G"),
                "\"dummy\"" => (*unit, "VDD", "VDD"),
                _ => ("1", "D1", "G"),
            };
            text.push_str(&format!(
                "\n[[instance]]\ngrid = [{x}, 0]\norigin_nm = [{}, 0]\norientation = \"{}\"\ngate_nm = [2000, 1000]\n\
                 gate_net = \"{gate}\"\nunit = {unit}\ngroup = {group}\nterminal = \"{terminal}\"\nrule = \"row\"\n",
                100 * x,
                if x % 2 == 0 { "R0" } else { "MX" }
            ));
        }
        text
    }

    // Two mirrored sides of one unit each, with a dummy on either side
    fn mim() -> String {
        let mut text = String::from(
            "cell = \"a\"\nprimitive = \"CapArray\"\ndevice = \"cap_cmim\"\norigin = \"MIM centre\"\n\
             ground = \"VSS\"\ngroups = [1, 1]\ninstances = 1\ngrid = [4, 1]\npitch_nm = [14660, 15700]\n\
             ring_kind = \"psub\"\nring_width_nm = 600\nsides = 2\nunit_nm = [12860, 12860]\n\
             twins = [[\"BP0\", \"BN0\"], [\"TP\", \"TN\"]]\n",
        );
        for (x, (unit, terminal, top)) in
            [("\"dummy\"", "VSS", "VSS"), ("0", "BP0", "TP"), ("1", "BN0", "TN"), ("\"dummy\"", "VSS", "VSS")].iter().enumerate()
        {
            text.push_str(&format!(
                "\n[[instance]]\ngrid = [{x}, 0]\norigin_nm = [{}, 0]\norientation = \"R0\"\nmim_nm = [{}, 12860]\n\
                 top = \"{top}\"\nunit = {unit}\ngroup = {unit}\nterminal = \"{terminal}\"\nrule = \"row\"\n",
                14660 * x,
                if *unit == "\"dummy\"" { 3000 } else { 12860 }
            ));
        }
        text
    }

    #[test]
    fn reads_a_mim_record() {
        let r = parse(&mim(), "a").unwrap();
        assert_eq!((r.kind, r.sides, r.window), (Kind::Mim, 2, (12860, 12860)));
        assert_eq!(r.instances[1].top.as_deref(), Some("TP"));
        assert_eq!(parse(&good(), "a").unwrap().sides, 1);
        assert_eq!(r.twins, [("BP0".to_string(), "BN0".to_string()), ("TP".to_string(), "TN".to_string())]);
        assert_eq!((r.instances[0].mim, r.instances[1].mim), (Some((3000, 12860)), Some((12860, 12860))));
        let single = mim().replace("sides = 2", "sides = 1").replace("twins = [[\"BP0\", \"BN0\"], [\"TP\", \"TN\"]]\n", "");
        assert_eq!(parse(&single, "a").unwrap().sides, 1);
    }

    #[test]
    fn bad_mim_records_fail() {
        let cases = [
            (mim().replace("unit_nm = [12860, 12860]\n", ""), "unit_nm is missing"),
            (mim().replace("unit_nm = [12860, 12860]", "unit_nm = [0, 12860]"), "not a positive size"),
            (mim().replace("sides = 2\n", ""), "sides is missing"),
            (mim().replace("sides = 2", "sides = 3"), "neither 1 nor 2"),
            (mim().replace("groups = [1, 1]", "groups = [2]").replace("unit = 1\ngroup = 1", "unit = 1\ngroup = 0"), "do not split"),
            (mim().replacen("top = \"VSS\"", "top = \"TP\"", 1), "top plate on TP, not on the ground"),
            (mim().replace("top = \"TN\"", "top = \"VSS\""), "unit 1 has its top plate on the ground"),
            (mim().replacen("top = \"TP\"\n", "", 1), "top is missing"),
            (mim().replacen("orientation = \"R0\"", "orientation = \"MX\"", 1), "orientation \"MX\""),
            (mim().replacen("top = \"TP\"", "top = \"TP\"\ngate_net = \"G\"", 1), "gate_net is read for MOS devices"),
            (good().replace("ring_width_nm = 600\n", "ring_width_nm = 600\nsides = 1\n"), "sides is read for MIM arrays"),
            (good().replacen("orientation = \"R0\"", "orientation = \"R0\"\ntop = \"T\"", 1), "top is read for MIM units"),
            (good().replacen("orientation = \"R0\"", "orientation = \"R0\"\nmim_nm = [1, 1]", 1), "mim_nm is read for MIM units"),
            (mim().replacen("mim_nm = [12860, 12860]\n", "", 1), "mim_nm is missing"),
            (mim().replacen("mim_nm = [12860, 12860]", "mim_nm = [12855, 12860]", 1), "unit 0 is 12855 by 12860 nm"),
            (mim().replacen("mim_nm = [3000, 12860]", "mim_nm = [3000, -1]", 1), "not a positive size"),
            (mim().replace("twins = [[\"BP0\", \"BN0\"], [\"TP\", \"TN\"]]\n", ""), "twins is missing for two sides"),
            (mim().replace("sides = 2", "sides = 1"), "twins is read for two sides"),
            (mim().replace("[\"TP\", \"TN\"]]", "[\"TP\"]]"), "not two names"),
            (mim().replace("twins = [[\"BP0\", \"BN0\"], [\"TP\", \"TN\"]]", "twins = 3"), "not a list of name pairs"),
            (good().replace("ring_width_nm = 600\n", "ring_width_nm = 600\ntwins = []\n"), "twins is read for MIM arrays"),
        ];
        for (text, says) in cases {
            let err = parse(&text, "a").unwrap_err();
            assert!(err.contains(says), "{says}: {err}");
        }
    }

    #[test]
    fn reads_a_mos_record() {
        let r = parse(&mos(), "a").unwrap();
        assert_eq!((r.kind, r.ring_kind.as_str()), (Kind::Mos, "nwell"));
        assert_eq!(r.instances[1].gate, Some((2000, 1000)));
        assert_eq!((r.instances[0].gate_net.as_deref(), r.instances[1].gate_net.as_deref()), (Some("VDD"), Some("G")));
        assert_eq!((r.instances[0].mirrored, r.instances[1].mirrored), (false, true));
        assert_eq!(r.instances.iter().filter(|i| i.terminal == "D1").count(), 4);
        let n = mos().replace("sg13_hv_pmos", "sg13_lv_nmos").replace("nwell", "psub").replace("VDD", "VSS");
        assert_eq!(parse(&n, "a").unwrap().kind, Kind::Mos);
        assert_eq!(parse(&good(), "a").unwrap().instances[0].gate, None);
    }

    #[test]
    fn bad_mos_records_fail() {
        let cases = [
            (mos().replacen("gate_nm = [2000, 1000]\n", "", 1), "instance 0: gate_nm is missing"),
            (mos().replacen("gate_nm = [2000, 1000]", "gate_nm = [2000]", 1), "gate_nm is not a pair"),
            (mos().replacen("gate_nm = [2000, 1000]", "gate_nm = [2000, \"w\"]", 1), "gate_nm does not hold two integers"),
            (mos().replacen("gate_nm = [2000, 1000]", "gate_nm = [0, 1000]", 1), "gate_nm [0, 1000] is not a positive"),
            (mos().replacen("gate_nm = [2000, 1000]", "gate_nm = [2000, 4294967296]", 1), "gate_nm holds 4294967296"),
            (mos().replacen("gate_nm = [2000, 1000]", "gate_nm = [2005, 1000]", 4), "unit 1 lists other gate sizes than unit 0"),
            (mos().replacen("orientation = \"R0\"", "orientation = \"R180\"", 1), "orientation \"R180\" is not one the checks read for sg13_hv_pmos"),
            (mos().replace("ring_kind = \"nwell\"", "ring_kind = \"psub\""), "ring_kind \"psub\" is not one the checks read for sg13_hv_pmos (nwell)"),
            (mos().replace("sg13_hv_pmos", "sg13_lv_nmos"), "ring_kind \"nwell\" is not one the checks read for sg13_lv_nmos (psub)"),
            (mos().replace("origin = \"gate centre\"", "origin = \"emitter window centre\""), "origin \"emitter window centre\""),
            (mos().replacen("terminal = \"D1\"", "terminal = \"D0\"", 1), "the instances of unit 1 differ"),
            (mos().replace("terminal = \"D1\"", "terminal = \"D0\""), "terminal D0 belongs to more than one group"),
            (mos().replace("sg13_hv_pmos", "sg13_hv_pmos_x"), "device \"sg13_hv_pmos_x\" is not one"),
            (mos().replacen("gate_net = \"VDD\"\n", "", 1), "instance 0: gate_net is missing"),
            (mos().replacen("gate_net = \"VDD\"", "gate_net = 3", 1), "instance 0: gate_net is not a string"),
            (mos().replacen("gate_net = \"VDD\"", "gate_net = \"G\"", 1), "dummy at (0, 0) has its gate on G, not on the ground VDD"),
            (mos().replacen("gate_net = \"G\"", "gate_net = \"VDD\"", 1), "unit 1 has a gate on the ground VDD"),
        ];
        for (text, cause) in cases {
            let err = parse(&text, "a").unwrap_err();
            assert!(err.contains(cause), "expected '{cause}' in '{err}'");
        }

        // gate_nm, gate_net and MX belong to MOS records only
        let npn = good().replacen("orientation = \"R0\"", "orientation = \"R0\"\ngate_nm = [70, 900]", 1);
        assert!(parse(&npn, "a").unwrap_err().contains("gate_nm is read for MOS devices, not for npn13G2"));
        let npn = good().replacen("orientation = \"R0\"", "orientation = \"R0\"\ngate_net = \"N0\"", 1);
        assert!(parse(&npn, "a").unwrap_err().contains("gate_net is read for MOS devices, not for npn13G2"));
        let npn = good().replacen("orientation = \"R0\"", "orientation = \"MX\"", 1);
        assert!(parse(&npn, "a").unwrap_err().contains("orientation \"MX\" is not one the checks read for npn13G2"));
    }

    // The outer units of a 1:8 pair on one pin, in both orders of the groups
    #[test]
    fn units_of_one_group_share_a_terminal() {
        let one_eight = record(
            "groups = [1, 2]\ninstances = 1\n",
            &[("0", "0", "A", "centre unit"), ("1", "1", "B", "pair 0"), ("2", "1", "B", "point reflection of (1,0)")],
        );
        let r = parse(&one_eight, "a").unwrap();
        assert_eq!(r.instances.iter().filter(|i| i.terminal == "B").count(), 2);
        let eight_one = record(
            "groups = [2, 1]\ninstances = 1\n",
            &[("0", "0", "B", "pair 0"), ("1", "1", "A", "centre unit"), ("2", "0", "B", "point reflection of (0,0)")],
        );
        assert_eq!(parse(&eight_one, "a").unwrap().groups, vec![2, 1]);
        let across = one_eight.replacen("terminal = \"A\"", "terminal = \"B\"", 1);
        assert!(parse(&across, "a").unwrap_err().contains("terminal B belongs to more than one group"));
    }

    #[test]
    fn reads_a_record() {
        let r = parse(&good(), "a").unwrap();
        assert_eq!(r.groups, vec![1, 2]);
        assert_eq!(r.instances.len(), 4);
        assert_eq!(r.instances[3].group, None);
        assert_eq!(r.instances[1].origin, (100, 0));
        let p = parse(&pairs(), "a").unwrap();
        assert_eq!(p.instances_per_unit, 2);
        assert_eq!(p.instances.iter().filter(|i| i.unit == Some(1)).count(), 2);
    }

    #[test]
    fn bad_records_fail() {
        let cases = [
            (good().replace("ring_width_nm = 600", ""), "ring_width_nm"),
            (good().replace("instances = 1", ""), "instances is missing"),
            (good().replace("group = 0", "group = 2"), "group 2"),
            (good().replace("groups = [1, 2]", "groups = [2, 1]"), "lists"),
            (good().replace("terminal = \"VSS\"", "terminal = \"N5\""), "dummy"),
            (good().replace("unit = \"dummy\"", "unit = 3"), "both"),
            (good().replace("origin_nm = [100, 0]", "origin_nm = [0, 0]"), "share"),
            (good().replace("terminal = \"N2\"", "terminal = \"N1\""), "terminal N1 belongs to more than one group"),
            (good().replace("rule = \"centre unit\"", "rule = \"centre unit\"\nangle = 3"), "unknown key"),
            (good().replace("[[instance]]", "[[instance"), "garbled"),
            (good().replace("[[instance]]", "[[unit]]"), "unknown key unit"),
            (good().replace("origin_nm = [100, 0]", "origin_nm = [100]"), "pair"),
            (pairs().replace("instances = 2", "instances = 4"), "unit 0 lists 2 instances"),
            (pairs().replacen("terminal = \"N0\"", "terminal = \"N2\"", 1), "differ"),
            (pairs().replacen("unit = 1", "unit = 0", 1), "lists 3 instances"),
            (good().replace("device = \"npn13G2\"", "device = \"pnpMPA\""), "device \"pnpMPA\" is not one"),
            (good().replace("device = \"npn13G2\"\n", ""), "device is missing"),
            (good().replace("origin = \"emitter window centre\"", "origin = \"cell corner\""), "origin \"cell corner\""),
            (good().replace("ring_kind = \"psub\"", "ring_kind = \"nwell\""), "ring_kind \"nwell\""),
            (good().replacen("orientation = \"R0\"", "orientation = \"R45\"", 1), "orientation \"R45\""),
            (good().replacen("orientation = \"R0\"\n", "", 1), "orientation is missing"),
            (good().replace("primitive = \"HbtArray\"\n", ""), "primitive is missing"),
            (good().replace("pitch_nm = [100, 100]", "pitch_nm = [100, 4294967296]"), "pitch_nm holds 4294967296"),
        ];
        for (text, cause) in cases {
            let err = parse(&text, "a").unwrap_err();
            assert!(err.contains(cause), "expected '{cause}' in '{err}'");
        }
        assert!(parse(&good(), "b").unwrap_err().contains("not b"));
    }

    // One past the 32-bit range at either end, and the wrapping value of
    // the probe, which doubled gave a plausible origin
    #[test]
    fn values_past_a_gds_coordinate_fail() {
        let origin = |x: i64| good().replace("origin_nm = [100, 0]", &format!("origin_nm = [{x}, 0]"));
        for x in [2147483648, -2147483649, -9223372036854759858] {
            let err = parse(&origin(x), "a").unwrap_err();
            assert!(err.contains(&format!("instance 1: origin_nm holds {x}")), "{err}");
        }
        for x in [2147483647, -2147483648] {
            assert_eq!(parse(&origin(x), "a").unwrap().instances[1].origin, (x, 0));
        }
        let err = parse(&good().replace("ring_width_nm = 600", "ring_width_nm = 2147483648"), "a").unwrap_err();
        assert!(err.contains("ring_width_nm holds 2147483648"), "{err}");
        let turned = good().replacen("orientation = \"R0\"", "orientation = \"R270\"", 2);
        let r = parse(&turned, "a").unwrap();
        assert_eq!((r.instances[0].turns, r.instances[1].turns, r.instances[2].turns), (3, 3, 0));
    }
}
