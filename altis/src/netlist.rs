// ==============================================================================
// netlist.rs: SPICE subcircuit reader and device-level comparison
// ==============================================================================

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub nodes: Vec<String>,
    pub target: String,
    pub params: Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
}

// Device with top-level nets
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct FlatDevice {
    pub model: String,
    pub params: Vec<(String, String)>,
    pub terminals: Vec<String>,
}

// ------------------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------------------

// One joined line without comments
struct Card {
    number: usize,
    text: String,
}

const SCALES: [(&str, f64); 9] = [
    ("meg", 1e6),
    ("f", 1e-15),
    ("p", 1e-12),
    ("n", 1e-9),
    ("u", 1e-6),
    ("m", 1e-3),
    ("k", 1e3),
    ("g", 1e9),
    ("t", 1e12),
];

// A `$` or `;` starts a comment only at the start of a word, so that
// extracted net names such as net$1 survive
fn strip_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (index, c) in line.char_indices() {
        if (c == '$' || c == ';') && previous.is_whitespace() {
            return &line[..index];
        }
        previous = c;
    }
    line
}

fn cards(text: &str) -> Result<Vec<Card>, String> {
    let mut cards: Vec<Card> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = strip_comment(raw).trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some(card)) => {
                card.text.push(' ');
                card.text.push_str(rest.trim());
            }
            (Some(_), None) => return Err(format!("line {}: continuation with no line before it", index + 1)),
            (None, _) => cards.push(Card { number: index + 1, text: line.to_string() }),
        }
    }
    Ok(cards)
}

// Lower-case words, parameters glued
fn tokens(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let mut glue = false;
    for word in text.to_lowercase().split_whitespace() {
        match out.last_mut() {
            Some(last) if glue || word.starts_with('=') => last.push_str(word),
            _ => out.push(word.to_string()),
        }
        glue = word.ends_with('=');
    }
    out
}

// Number with scale suffix
fn number(text: &str) -> Result<f64, String> {
    let (mantissa, scale) = SCALES
        .iter()
        .find_map(|&(suffix, scale)| text.strip_suffix(suffix).map(|rest| (rest, scale)))
        .unwrap_or((text, 1.0));
    match mantissa.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value * scale),
        _ => Err(format!("value {text} is not a number")),
    }
}

fn element(words: &[String]) -> Result<Element, String> {
    let target = words
        .iter()
        .rposition(|w| !w.contains('='))
        .filter(|&index| index > 0)
        .ok_or("no subcircuit or model name")?;
    let nodes = &words[1..target];
    if nodes.is_empty() {
        return Err("no nodes".to_string());
    }
    if let Some(word) = nodes.iter().find(|w| w.contains('=')) {
        return Err(format!("parameter {word} before the model name"));
    }

    let mut params = Vec::new();
    for (key, value) in words[target + 1..].iter().filter_map(|w| w.split_once('=')) {
        if key.is_empty() {
            return Err(format!("parameter ={value} has no name"));
        }
        if params.iter().any(|(name, _)| name == key) {
            return Err(format!("parameter {key} is given twice"));
        }
        params.push((key.to_string(), number(value).map_err(|e| format!("parameter {key}: {e}"))?));
    }
    Ok(Element { name: words[0].clone(), nodes: nodes.to_vec(), target: words[target].clone(), params })
}

fn subckt_header(words: &[String]) -> Result<Subckt, String> {
    let name = words.get(1).ok_or("no subcircuit name")?;
    let is_param = |w: &String| w.contains('=') || w == "params:";
    let ports: Vec<String> = words[2..].iter().take_while(|w| !is_param(w)).cloned().collect();
    if let Some(word) = words[2 + ports.len()..].iter().find(|w| !is_param(w)) {
        return Err(format!("port {word} after the parameters"));
    }
    Ok(Subckt { name: name.clone(), ports, elements: Vec::new() })
}

// Only .subckt, .ends and X lines
pub fn parse(text: &str) -> Result<Netlist, String> {
    let mut netlist = Netlist::default();
    let mut open: Option<(usize, Subckt)> = None;

    for card in cards(text)? {
        let words = tokens(&card.text);
        let at = |message: String| format!("line {}: {message}: {}", card.number, card.text);

        match words[0].as_str() {
            ".subckt" => {
                if let Some((start, cell)) = &open {
                    return Err(at(format!(".subckt inside subcircuit {} of line {start}", cell.name)));
                }
                let cell = subckt_header(&words).map_err(at)?;
                if netlist.get(&cell.name).is_some() {
                    return Err(at(format!("subcircuit {} is defined twice", cell.name)));
                }
                open = Some((card.number, cell));
            }
            ".ends" => {
                let Some((_, cell)) = open.take() else {
                    return Err(at(".ends outside any subcircuit".to_string()));
                };
                if words.len() > 2 {
                    return Err(at("more than one name after .ends".to_string()));
                }
                if let Some(name) = words.get(1).filter(|&name| *name != cell.name) {
                    return Err(at(format!(".ends {name} closes subcircuit {}", cell.name)));
                }
                netlist.subckts.push(cell);
            }
            word if word.starts_with('.') => {
                return Err(at(format!("{word} is not allowed in a view or schematic")));
            }
            word if word.starts_with('x') => {
                let Some((_, cell)) = open.as_mut() else {
                    return Err(at("element outside any subcircuit".to_string()));
                };
                let element = element(&words).map_err(at)?;
                if cell.elements.iter().any(|e| e.name == element.name) {
                    return Err(at(format!("element {} is repeated in subcircuit {}", element.name, cell.name)));
                }
                cell.elements.push(element);
            }
            _ => return Err(at("only X elements are allowed".to_string())),
        }
    }

    match open {
        Some((start, cell)) => Err(format!("subcircuit {} of line {start} has no .ends", cell.name)),
        None => Ok(netlist),
    }
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("reading {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

// ------------------------------------------------------------------------------
// Flattening
// ------------------------------------------------------------------------------

// Canonical parameter value
fn canonical(value: f64) -> String {
    format!("{:.6e}", value + 0.0)
}

impl Netlist {
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        let name = name.to_lowercase();
        self.subckts.iter().find(|cell| cell.name == name)
    }

    pub fn flatten(&self, top: &str) -> Result<Vec<FlatDevice>, String> {
        let cell = self.get(top).ok_or_else(|| format!("subcircuit {top} is not in the netlist"))?;
        let ports: HashMap<String, String> = cell.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        let mut out = Vec::new();
        self.expand(cell, &ports, "", &mut vec![cell.name.clone()], &mut out)?;
        Ok(out)
    }

    fn expand(
        &self,
        cell: &Subckt,
        ports: &HashMap<String, String>,
        path: &str,
        stack: &mut Vec<String>,
        out: &mut Vec<FlatDevice>,
    ) -> Result<(), String> {
        // Node 0 keeps its name at any depth, because it is the global ground in SPICE
        let net = |node: &String| match ports.get(node) {
            Some(outer) => outer.clone(),
            None if node == "0" => node.clone(),
            None => format!("{path}{node}"),
        };

        for element in &cell.elements {
            let terminals: Vec<String> = element.nodes.iter().map(net).collect();
            let Some(child) = self.get(&element.target) else {
                let mut params: Vec<(String, String)> =
                    element.params.iter().map(|(key, value)| (key.clone(), canonical(*value))).collect();
                params.sort();
                out.push(FlatDevice { model: element.target.clone(), params, terminals });
                continue;
            };

            // Child subcircuit
            let place = format!("instance {}{} in subcircuit {}", path, element.name, cell.name);
            if stack.contains(&child.name) {
                let chain = format!("{} -> {}", stack.join(" -> "), child.name);
                return Err(format!("{place}: subcircuit {} instantiates itself ({chain})", child.name));
            }
            if terminals.len() != child.ports.len() {
                return Err(format!(
                    "{place}: {} nodes for the {} ports of subcircuit {}",
                    terminals.len(),
                    child.ports.len(),
                    child.name
                ));
            }
            if !element.params.is_empty() {
                return Err(format!("{place}: parameters on a subcircuit instance are not supported"));
            }
            let inner: HashMap<String, String> = child.ports.iter().cloned().zip(terminals).collect();
            stack.push(child.name.clone());
            self.expand(child, &inner, &format!("{path}{}/", element.name), stack, out)?;
            stack.pop();
        }
        Ok(())
    }
}

// ------------------------------------------------------------------------------
// Comparing
// ------------------------------------------------------------------------------

const SHOWN: usize = 5;

pub fn devices(flat: &[FlatDevice]) -> BTreeMap<FlatDevice, usize> {
    let mut count = BTreeMap::new();
    for device in flat {
        *count.entry(device.clone()).or_insert(0) += 1;
    }
    count
}

pub fn nets(flat: &[FlatDevice]) -> BTreeMap<String, usize> {
    let mut count = BTreeMap::new();
    for terminal in flat.iter().flat_map(|device| &device.terminals) {
        *count.entry(terminal.clone()).or_insert(0) += 1;
    }
    count
}

// Device as a nameless X line
fn line(device: &FlatDevice) -> String {
    let params: Vec<String> = device.params.iter().map(|(key, value)| format!("{key}={value}")).collect();
    format!("{} {} {}", device.terminals.join(" "), device.model, params.join(" ")).trim_end().to_string()
}

fn differences<K: Ord>(
    title: &str,
    built: &BTreeMap<K, usize>,
    schematic: &BTreeMap<K, usize>,
    show: impl Fn(&K) -> String,
) -> Option<String> {
    let keys: BTreeSet<&K> = built.keys().chain(schematic.keys()).collect();
    let lines: Vec<String> = keys
        .into_iter()
        .filter_map(|key| {
            let (ours, theirs) = (built.get(key).unwrap_or(&0), schematic.get(key).unwrap_or(&0));
            (ours != theirs).then(|| format!("  {}: {ours} built, {theirs} schematic", show(key)))
        })
        .collect();
    if lines.is_empty() {
        return None;
    }

    let mut text = format!("{title} multisets differ:\n{}", lines[..lines.len().min(SHOWN)].join("\n"));
    if lines.len() > SHOWN {
        text.push_str(&format!("\n  and {} more", lines.len() - SHOWN));
    }
    Some(text)
}

fn is_mos(model: &str) -> bool {
    ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"].contains(&model)
}

fn param_of(device: &FlatDevice, key: &str) -> Result<f64, String> {
    let value = device.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str()).unwrap_or("1");
    value.parse::<f64>().map_err(|_| format!("{} {key}={value} is not a number", device.model))
}

// One rule for every cell, as the sign-off LVS reduces both netlists before
// it compares them: a device with every terminal on one net is a shorted
// dummy and is dropped, MOS fingers in parallel merge by width and finger
// count with source and drain interchangeable, and other devices in parallel
// with equal sizes merge into a count (m). A dummy with a terminal on another
// net, as an npn13G2 dummy with its emitter raised above the substrate, stays.
pub fn reduce(flat: &[FlatDevice]) -> Result<Vec<FlatDevice>, String> {
    type Key = (String, Vec<String>, Vec<(String, String)>);
    let mut fingers: BTreeMap<Key, (f64, f64)> = BTreeMap::new();
    let mut counts: BTreeMap<Key, f64> = BTreeMap::new();
    for device in flat {
        if device.terminals.iter().all(|t| *t == device.terminals[0]) {
            continue;
        }
        if !is_mos(&device.model) || device.terminals.len() != 4 {
            let rest: Vec<(String, String)> = device.params.iter().filter(|(k, _)| k != "m").cloned().collect();
            *counts.entry((device.model.clone(), device.terminals.clone(), rest)).or_insert(0.0) += param_of(device, "m")?;
            continue;
        }
        let mut terminals = device.terminals.clone();
        if terminals[0] > terminals[2] {
            terminals.swap(0, 2);
        }
        let rest: Vec<(String, String)> = device.params.iter().filter(|(k, _)| k != "w" && k != "ng").cloned().collect();
        let entry = fingers.entry((device.model.clone(), terminals, rest)).or_insert((0.0, 0.0));
        entry.0 += param_of(device, "w")?;
        entry.1 += param_of(device, "ng")?;
    }
    let mut out = Vec::new();
    for ((model, terminals, rest), m) in counts {
        let mut params = rest;
        params.push(("m".into(), canonical(m)));
        params.sort();
        out.push(FlatDevice { model, params, terminals });
    }
    for ((model, terminals, rest), (w, ng)) in fingers {
        let mut params = rest;
        params.push(("w".into(), canonical(w)));
        params.push(("ng".into(), canonical(ng)));
        params.sort();
        out.push(FlatDevice { model, params, terminals });
    }
    Ok(out)
}

// Compare nets first: equal devices imply equal nets, and the net counts show
// a miswired terminal more plainly than two device lines do
pub fn compare(built: &Netlist, built_top: &str, schematic: &Netlist, schematic_top: &str) -> Result<(), String> {
    let ours = built.flatten(built_top).and_then(|f| reduce(&f)).map_err(|e| format!("built {built_top}: {e}"))?;
    let theirs = schematic.flatten(schematic_top).and_then(|f| reduce(&f)).map_err(|e| format!("schematic {schematic_top}: {e}"))?;
    let report: Vec<String> = [
        differences("net", &nets(&ours), &nets(&theirs), |net| net.clone()),
        differences("device", &devices(&ours), &devices(&theirs), line),
    ]
    .into_iter()
    .flatten()
    .collect();
    if report.is_empty() {
        Ok(())
    } else {
        Err(report.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLAT: &str = "\
.subckt top a b vss
xq0 a a vss vss npn13g2 le=0.9u we=0.07u
xq1 b b vss vss npn13g2 le=0.9u we=0.07u
.ends top
";

    fn netlist(text: &str) -> Netlist {
        parse(text).unwrap()
    }

    // Errors in both orders
    fn differ(left: &str, right: &str) -> [String; 2] {
        let (left, right) = (netlist(left), netlist(right));
        [compare(&left, "top", &right, "top"), compare(&right, "top", &left, "top")]
            .map(|result| result.expect_err("the netlists compare equal"))
    }

    fn parse_error(text: &str) -> String {
        parse(text).expect_err("the text was read")
    }

    // ------------------------------------------------------------------------------
    // Equal netlists
    // ------------------------------------------------------------------------------

    // ------------------------------------------------------------------------------
    // Reduction
    // ------------------------------------------------------------------------------

    const FINGERS: &str = "\
.subckt top d0 d1 g vss
xm0 d0 g vss vss sg13_lv_nmos w=4u l=1u ng=2
xm1 vss g d0 vss sg13_lv_nmos w=4u l=1u ng=2
xm2 d1 g vss vss sg13_lv_nmos w=4u l=1u ng=2
xm3 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends top
";

    // An HbtArray writes its 16 dummies with every terminal on VSS and its
    // units one instance a line, the schematic neither; a dummy with its
    // emitter raised stays, so the two differ
    #[test]
    fn npn_dummies_drop_and_units_merge() {
        let built = "\
.subckt top a b vss
xq0 a a vss vss npn13g2 le=0.9u we=0.07u
xq1 b b vss vss npn13g2 le=0.9u we=0.07u
xq2 b b vss vss npn13g2 le=0.9u we=0.07u
xd0 vss vss vss vss npn13g2 le=0.9u we=0.07u
xd1 vss vss vss vss npn13g2 le=0.9u we=0.07u
.ends top
";
        let schematic = "\
.subckt top a b vss
xq0 a a vss vss npn13g2 le=0.9u we=0.07u
xq1 b b vss vss npn13g2 le=0.9u we=0.07u m=2
.ends top
";
        compare(&netlist(built), "top", &netlist(schematic), "top").unwrap();
        compare(&netlist(schematic), "top", &netlist(built), "top").unwrap();
        let raised = built.replace("xd1 vss vss vss vss", "xd1 a a a vss");
        let [a, b] = differ(&raised, schematic);
        assert!(a.contains("device") && b.contains("device"), "{a}\n{b}");
        let unequal = schematic.replace("m=2", "m=3");
        differ(built, &unequal);
    }

    #[test]
    fn fingers_merge_and_dummies_drop() {
        let merged = "\
.subckt top d0 d1 g vss
xm0 d0 g vss vss sg13_lv_nmos w=8u l=1u ng=4
xm1 d1 g vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends top
";
        compare(&netlist(FINGERS), "top", &netlist(merged), "top").unwrap();
        compare(&netlist(merged), "top", &netlist(FINGERS), "top").unwrap();
    }

    #[test]
    fn unequal_widths_and_lengths_differ() {
        let wider = FINGERS.replace("xm2 d1 g vss vss sg13_lv_nmos w=4u", "xm2 d1 g vss vss sg13_lv_nmos w=4.04u");
        for [a, b] in [differ(FINGERS, &wider)] {
            assert!(a.contains("w=4") && b.contains("w=4"), "{a}\n{b}");
        }
        let longer = FINGERS.replace("xm1 vss g d0 vss sg13_lv_nmos w=4u l=1u", "xm1 vss g d0 vss sg13_lv_nmos w=4u l=1.1u");
        let [a, _] = differ(FINGERS, &longer);
        assert!(a.contains("l=1.100000e-6"), "{a}");
    }

    #[test]
    fn gate_on_the_drain_is_no_parallel_finger() {
        let moved = FINGERS.replace("xm1 vss g d0 vss", "xm1 vss d0 d0 vss");
        let [a, b] = differ(FINGERS, &moved);
        assert!(a.contains("net") && b.contains("net"), "{a}\n{b}");
    }

    #[test]
    fn garbled_width_fails_the_reduction() {
        let flat = vec![FlatDevice {
            model: "sg13_hv_pmos".into(),
            params: vec![("w".into(), "wide".into())],
            terminals: vec!["a".into(), "g".into(), "b".into(), "b".into()],
        }];
        assert!(reduce(&flat).unwrap_err().contains("wide"));
    }

    #[test]
    fn real_view_matches_schematic() {
        let root = env!("CARGO_MANIFEST_DIR");
        let schematic = read(Path::new(&format!("{root}/../design/hbt_array_3x3.spice"))).unwrap();
        let built = read(Path::new(&format!("{root}/../views/spice/hbt_array_3x3.spice"))).unwrap();
        compare(&built, "hbt_array_3x3", &schematic, "hbt_array_3x3").unwrap();

        let flat = built.flatten("hbt_array_3x3").unwrap();
        assert_eq!(flat.len(), 25);
        let mut expected: BTreeMap<String, usize> = (0..9).map(|i| (format!("n{i}"), 2)).collect();
        expected.insert("vss".to_string(), 9 * 2 + 16 * 4);
        assert_eq!(nets(&flat), expected);
    }

    #[test]
    fn two_levels_flatten_like_one() {
        let built = netlist(
            ".subckt unit c vss\n\
             xr c mid rppd w=0.5u l=2u\n\
             xq mid mid vss vss npn13g2 le=0.9u we=0.07u\n\
             .ends unit\n\
             .subckt top a b vss\n\
             xa a vss unit\n\
             xb b vss unit\n\
             .ends top\n",
        );
        let schematic = netlist(
            ".subckt top a b vss\n\
             xr1 a xa/mid rppd w=0.5u l=2u\n\
             xq1 xa/mid xa/mid vss vss npn13g2 le=0.9u we=0.07u\n\
             xr2 b xb/mid rppd w=0.5u l=2u\n\
             xq2 xb/mid xb/mid vss vss npn13g2 le=0.9u we=0.07u\n\
             .ends top\n",
        );
        compare(&built, "top", &schematic, "top").unwrap();
        assert_eq!(nets(&built.flatten("top").unwrap()), nets(&schematic.flatten("top").unwrap()));
    }

    #[test]
    fn equal_values_written_differently_match() {
        let other = FLAT.replace("le=0.9u we=0.07u", "le=900n we=7e-8").replacen("le=900n", "le = 0.90U", 1);
        compare(&netlist(FLAT), "top", &netlist(&other), "top").unwrap();
    }

    #[test]
    fn names_are_case_insensitive() {
        compare(&netlist(FLAT), "top", &netlist(&FLAT.to_uppercase()), "TOP").unwrap();
    }

    #[test]
    fn comments_and_continuations_are_read() {
        let text = "* header\n\
                    .subckt top a b vss ; ports\n\
                    \n\
                    xq0 a a vss vss $ diode\n\
                    + npn13g2 le=0.9u\n\
                    * between\n\
                    + we=0.07u\n\
                    xq1 b b vss vss npn13g2 le=0.9u we=0.07u\n\
                    .ends top\n";
        compare(&netlist(FLAT), "top", &netlist(text), "top").unwrap();
    }

    #[test]
    fn subckt_parameters_are_not_ports() {
        let text = ".subckt top a b vss mult=1\nxq0 a b vss npn13g2\n.ends\n";
        assert_eq!(netlist(text).get("top").unwrap().ports, ["a", "b", "vss"]);
    }

    // ------------------------------------------------------------------------------
    // Unequal netlists
    // ------------------------------------------------------------------------------

    #[test]
    fn moved_device_changes_nets() {
        let moved = FLAT.replace("xq1 b b", "xq1 a a");
        for error in differ(FLAT, &moved) {
            assert!(error.starts_with("net multisets differ"), "{error}");
        }
    }

    #[test]
    fn changed_parameter_changes_devices() {
        let changed = FLAT.replacen("le=0.9u", "le=0.8u", 1);
        for error in differ(FLAT, &changed) {
            assert!(error.starts_with("device multisets differ"), "{error}");
            assert!(error.contains("le=8.000000e-7"), "{error}");
        }
    }

    #[test]
    fn missing_device_differs() {
        let missing = FLAT.replace("xq1 b b vss vss npn13g2 le=0.9u we=0.07u\n", "");
        for error in differ(FLAT, &missing) {
            assert!(error.contains("b b vss vss npn13g2"), "{error}");
        }
    }

    #[test]
    fn extra_device_differs() {
        let extra = FLAT.replace(".ends", "xd0 a vss vss vss npn13g2 le=0.9u we=0.07u\n.ends");
        for error in differ(FLAT, &extra) {
            assert!(error.contains("a vss vss vss npn13g2"), "{error}");
        }
        let shorted = FLAT.replace(".ends", "xd0 vss vss vss vss npn13g2 le=0.9u we=0.07u\n.ends");
        compare(&netlist(FLAT), "top", &netlist(&shorted), "top").unwrap();
    }

    // ------------------------------------------------------------------------------
    // Garbled or missing input
    // ------------------------------------------------------------------------------

    #[test]
    fn missing_file_names_path() {
        let error = read(Path::new("/nonexistent/hbt_array_3x3.spice")).unwrap_err();
        assert!(error.contains("/nonexistent/hbt_array_3x3.spice"), "{error}");
    }

    #[test]
    fn unknown_element_letter_fails() {
        let error = parse_error(".subckt top a vss\nR1 a vss 1k\n.ends top\n");
        assert!(error.contains("line 2") && error.contains("R1 a vss 1k"), "{error}");
    }

    #[test]
    fn unterminated_subckt_fails() {
        assert!(parse_error(".subckt top a vss\nxq a a vss vss npn13g2\n").contains("no .ends"));
    }

    #[test]
    fn wrong_ends_name_fails() {
        assert!(parse_error(".subckt top a vss\nxq a a vss vss npn13g2\n.ends other\n").contains("line 3"));
    }

    #[test]
    fn nested_subckt_fails() {
        assert!(parse_error(".subckt top a\n.subckt inner b\n.ends inner\n.ends top\n").contains("line 2"));
    }

    #[test]
    fn element_outside_subckt_fails() {
        assert!(parse_error("xq a a vss vss npn13g2\n").contains("outside any subcircuit"));
    }

    #[test]
    fn bad_values_fail() {
        for value in ["0.9um", "abc", "inf"] {
            let error = parse_error(&FLAT.replacen("le=0.9u", &format!("le={value}"), 1));
            assert!(error.contains(&format!("value {value} ")), "{error}");
        }
    }

    #[test]
    fn repeated_parameter_fails() {
        let error = parse_error(&FLAT.replacen("le=0.9u", "le=0.9u le=0.9u", 1));
        assert!(error.contains("le is given twice"), "{error}");
    }

    #[test]
    fn x_line_without_nodes_fails() {
        assert!(parse_error(".subckt top\nxq npn13g2 le=1u\n.ends\n").contains("no nodes"));
        assert!(parse_error(".subckt top a\nxq a le=1u npn13g2\n.ends\n").contains("before the model"));
    }

    #[test]
    fn wrong_node_count_fails() {
        let text = ".subckt unit c vss\nxq c c vss vss npn13g2\n.ends\n.subckt top a vss\nxa a unit\n.ends\n";
        let error = netlist(text).flatten("top").unwrap_err();
        assert!(error.contains("1 nodes for the 2 ports"), "{error}");
    }

    #[test]
    fn self_instance_fails() {
        let text = ".subckt unit c vss\nxu c vss loop\n.ends\n.subckt loop c vss\nxu c vss unit\n.ends\n";
        let error = netlist(text).flatten("unit").unwrap_err();
        assert!(error.contains("instantiates itself"), "{error}");
    }

    #[test]
    fn repeated_names_fail() {
        assert!(parse_error(&FLAT.replace("xq1", "XQ0")).contains("repeated"));
        assert!(parse_error(&format!("{FLAT}{FLAT}")).contains("defined twice"));
    }

    #[test]
    fn missing_top_fails() {
        let error = compare(&netlist(FLAT), "top", &netlist(FLAT), "hbt_array_3x3").unwrap_err();
        assert!(error.contains("hbt_array_3x3 is not in the netlist"), "{error}");
    }

    #[test]
    fn include_line_fails() {
        let error = parse_error(&format!(".include models.lib\n{FLAT}"));
        assert!(error.contains("line 1") && error.contains(".include"), "{error}");
    }
}
