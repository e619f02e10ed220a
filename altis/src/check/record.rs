// ==============================================================================
// record.rs: placement record reader
// ==============================================================================

use std::path::Path;

use toml::{Table, Value};

#[derive(Clone, Debug, PartialEq)]
pub struct RecordUnit {
    pub grid: (i64, i64),
    pub origin: (i64, i64),
    pub group: Option<usize>,
    pub terminal: String,
    pub rule: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub cell: String,
    pub ground: String,
    pub groups: Vec<usize>,
    pub ring_width: i64,
    pub units: Vec<RecordUnit>,
}

const TOP_KEYS: [&str; 11] =
    ["cell", "primitive", "device", "origin", "ground", "groups", "grid", "pitch_nm", "ring_kind", "ring_width_nm", "unit"];
const UNIT_KEYS: [&str; 5] = ["grid", "origin_nm", "group", "terminal", "rule"];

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
    let ground = string(&table, "ground", "record")?;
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
    let ring_width = match table.get("ring_width_nm") {
        Some(Value::Integer(w)) if *w > 0 => *w,
        _ => return Err("record: ring_width_nm is missing or not a positive integer".into()),
    };

    let entries = match table.get("unit") {
        Some(Value::Array(a)) if !a.is_empty() => a,
        _ => return Err("record: no [[unit]] is listed".into()),
    };
    let mut units = Vec::new();
    for (n, entry) in entries.iter().enumerate() {
        let at = format!("record, unit {n}");
        let t = entry.as_table().ok_or_else(|| format!("{at}: not a table"))?;
        unknown(t, &UNIT_KEYS, &at)?;
        let group = match t.get("group") {
            Some(Value::String(s)) if s == "dummy" => None,
            Some(Value::Integer(g)) if *g >= 0 && (*g as usize) < groups.len() => Some(*g as usize),
            Some(other) => return Err(format!("{at}: group {other} is neither a listed group nor \"dummy\"")),
            None => return Err(format!("{at}: group is missing")),
        };
        units.push(RecordUnit {
            grid: pair(t, "grid", &at)?,
            origin: pair(t, "origin_nm", &at)?,
            group,
            terminal: string(t, "terminal", &at)?,
            rule: string(t, "rule", &at)?,
        });
    }

    // sizes and terminals agree with the groups
    for (g, &size) in groups.iter().enumerate() {
        let listed = units.iter().filter(|u| u.group == Some(g)).count();
        if listed != size {
            return Err(format!("record: group {g} lists {listed} units, groups gives {size}"));
        }
    }
    for u in &units {
        let same = units.iter().filter(|v| v.terminal == u.terminal);
        if u.group.is_none() && u.terminal != ground {
            return Err(format!("record: dummy at {:?} is on {}, not on the ground {ground}", u.grid, u.terminal));
        }
        if u.group.is_some() && (u.terminal == ground || same.clone().any(|v| v.group != u.group)) {
            return Err(format!("record: terminal {} belongs to more than one group", u.terminal));
        }
        if units.iter().filter(|v| v.grid == u.grid || v.origin == u.origin).count() > 1 {
            return Err(format!("record: two units share grid {:?} or origin {:?}", u.grid, u.origin));
        }
    }
    Ok(Record { cell: name, ground, groups, ring_width, units })
}

pub fn read(path: &Path, cell: &str) -> Result<Record, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read record {}: {e}", path.display()))?;
    parse(&text, cell).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
cell = "a"
ground = "VSS"
groups = [1, 2]
ring_width_nm = 600

[[unit]]
grid = [0, 0]
origin_nm = [0, 0]
group = 1
terminal = "N0"
rule = "pair 0"

[[unit]]
grid = [1, 0]
origin_nm = [100, 0]
group = 0
terminal = "N1"
rule = "centre unit"

[[unit]]
grid = [2, 0]
origin_nm = [200, 0]
group = 1
terminal = "N2"
rule = "point reflection of (0,0)"

[[unit]]
grid = [3, 0]
origin_nm = [300, 0]
group = "dummy"
terminal = "VSS"
rule = "dummy ring"
"#;

    #[test]
    fn reads_a_record() {
        let r = parse(GOOD, "a").unwrap();
        assert_eq!(r.groups, vec![1, 2]);
        assert_eq!(r.units.len(), 4);
        assert_eq!(r.units[3].group, None);
        assert_eq!(r.units[1].origin, (100, 0));
    }

    #[test]
    fn bad_records_fail() {
        let cases = [
            (GOOD.replace("ring_width_nm = 600", ""), "ring_width_nm"),
            (GOOD.replace("group = 0", "group = 2"), "group 2"),
            (GOOD.replace("groups = [1, 2]", "groups = [2, 1]"), "lists"),
            (GOOD.replace("terminal = \"VSS\"", "terminal = \"N5\""), "dummy"),
            (GOOD.replace("origin_nm = [100, 0]", "origin_nm = [0, 0]"), "share"),
            (GOOD.replace("terminal = \"N2\"", "terminal = \"N1\""), "more than one group"),
            (GOOD.replace("rule = \"centre unit\"", "rule = \"centre unit\"\nangle = 3"), "unknown key"),
            (GOOD.replace("[[unit]]", "[[unit"), "garbled"),
            (GOOD.replace("origin_nm = [100, 0]", "origin_nm = [100]"), "pair"),
        ];
        for (text, cause) in cases {
            let err = parse(&text, "a").unwrap_err();
            assert!(err.contains(cause), "expected '{cause}' in '{err}'");
        }
        assert!(parse(GOOD, "b").unwrap_err().contains("not b"));
    }
}
