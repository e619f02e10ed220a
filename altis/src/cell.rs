// ==============================================================================
// cell.rs: cells, ports, pins, instances and device cards
// ==============================================================================

use crate::geom::{Drawn, Point, Rect, Shape};
use crate::tech::Layer;

// ------------------------------------------------------------------------------
// Ports, pins and labels
// ------------------------------------------------------------------------------

// LEF pin use
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Analog,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub usage: PinUse,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

// text on a drawing layer
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

// ------------------------------------------------------------------------------
// Instances and device cards
// ------------------------------------------------------------------------------

// Placement of a child about its own origin: MX mirrors y, MY mirrors x
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum Orientation {
    #[default]
    R0,
    MX,
    MY,
    R180,
}

impl Orientation {
    pub fn apply(&self, p: Point) -> Point {
        match self {
            Orientation::R0 => p,
            Orientation::MX => Point::new(p.x, -p.y),
            Orientation::MY => Point::new(-p.x, p.y),
            Orientation::R180 => Point::new(-p.x, -p.y),
        }
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (a, b) = (self.apply(Point::new(r.x0, r.y0)), self.apply(Point::new(r.x1, r.y1)));
        Rect::new(a.x.min(b.x), a.y.min(b.y), a.x.max(b.x), a.y.max(b.y))
    }

    pub fn shape(&self, shape: &Shape) -> Shape {
        match shape {
            Shape::Rect(r) => Shape::Rect(self.rect(r)),
            Shape::Polygon(pts) => Shape::Polygon(pts.iter().map(|p| self.apply(*p)).collect()),
        }
    }

    // GDS reflects about the x axis first and turns after
    pub fn gds(&self) -> (bool, f64) {
        match self {
            Orientation::R0 => (false, 0.0),
            Orientation::MX => (true, 0.0),
            Orientation::MY => (true, 180.0),
            Orientation::R180 => (false, 180.0),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Orientation::R0 => "R0",
            Orientation::MX => "MX",
            Orientation::MY => "MY",
            Orientation::R180 => "R180",
        }
    }
}

// nets in the child's port order
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub origin: Point,
    pub orientation: Orientation,
    pub nets: Vec<String>,
}

// kit model and parameters
#[derive(Clone, Debug, PartialEq)]
pub struct Card {
    pub model: String,
    pub params: Vec<(String, String)>,
}

// ------------------------------------------------------------------------------
// Cell
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub drawn: Vec<Drawn>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub card: Option<Card>,
    pub keepout: Vec<(Layer, Rect)>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn port(&mut self, name: &str, usage: PinUse) {
        self.ports.push(Port { name: name.to_string(), usage });
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|p| p.name.as_str()).collect()
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.drawn.push(Drawn { layer, shape: Shape::Rect(rect) });
    }

    pub fn polygon(&mut self, layer: Layer, points: &[(i64, i64)]) {
        let pts = points.iter().map(|&(x, y)| Point::new(x, y)).collect();
        self.drawn.push(Drawn { layer, shape: Shape::Polygon(pts) });
    }

    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.rect(layer, rect);
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    pub fn label(&mut self, text: &str, layer: Layer, at: Point) {
        self.labels.push(Label { text: text.to_string(), layer, at });
    }

    pub fn place(&mut self, name: &str, cell: &str, origin: Point, nets: &[&str]) {
        self.place_oriented(name, cell, origin, Orientation::R0, nets);
    }

    pub fn place_oriented(&mut self, name: &str, cell: &str, origin: Point, orientation: Orientation, nets: &[&str]) {
        self.instances.push(Instance {
            name: name.to_string(),
            cell: cell.to_string(),
            origin,
            orientation,
            nets: nets.iter().map(|n| n.to_string()).collect(),
        });
    }

    pub fn shift(&mut self, dx: i64, dy: i64) {
        for d in &mut self.drawn {
            d.shape = d.shape.shifted(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shifted(dx, dy);
        }
        for l in &mut self.labels {
            l.at = Point::new(l.at.x + dx, l.at.y + dy);
        }
        for i in &mut self.instances {
            i.origin = Point::new(i.origin.x + dx, i.origin.y + dy);
        }
        for (_, r) in &mut self.keepout {
            *r = r.shifted(dx, dy);
        }
    }

    // Names are compared without case, because SPICE folds them.
    pub fn validate(&self) -> Result<(), String> {
        let name = &self.name;
        if name.is_empty() {
            return Err("a cell has no name".into());
        }

        let mut ports: Vec<String> = self.ports.iter().map(|p| p.name.to_lowercase()).collect();
        ports.sort();
        if let Some(pair) = ports.windows(2).find(|w| w[0] == w[1]) {
            return Err(format!("cell {name}: port {} is repeated", pair[0]));
        }
        if let Some(pin) = self.pins.iter().find(|p| !ports.contains(&p.name.to_lowercase())) {
            return Err(format!("cell {name}: pin {} is not a port", pin.name));
        }

        let mut instances: Vec<String> = self.instances.iter().map(|i| i.name.to_lowercase()).collect();
        if instances.iter().any(|i| i.is_empty()) {
            return Err(format!("cell {name}: an instance has no name"));
        }
        instances.sort();
        if let Some(pair) = instances.windows(2).find(|w| w[0] == w[1]) {
            return Err(format!("cell {name}: instance name {} is repeated", pair[0]));
        }

        if self.card.is_some() && (!self.instances.is_empty() || self.ports.is_empty()) {
            return Err(format!("cell {name}: a device cell needs terminals and holds no instances"));
        }
        Ok(())
    }
}

// ------------------------------------------------------------------------------
// Library
// ------------------------------------------------------------------------------

// children before parents
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    // An equal cell may be added again, because every array adds its device cell.
    pub fn add(&mut self, cell: Cell) -> Result<(), String> {
        cell.validate()?;
        if let Some(old) = self.get(&cell.name) {
            return if *old == cell { Ok(()) } else { Err(format!("cell {} is already defined with other contents", cell.name)) };
        }
        for inst in &cell.instances {
            let child = self
                .get(&inst.cell)
                .ok_or_else(|| format!("cell {}: instance {} places {}, which is not defined yet", cell.name, inst.name, inst.cell))?;
            if inst.nets.len() != child.ports.len() {
                return Err(format!(
                    "cell {}: instance {} has {} nets for the {} ports of {}",
                    cell.name,
                    inst.name,
                    inst.nets.len(),
                    child.ports.len(),
                    child.name
                ));
            }
        }
        self.cells.push(cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    // devices at or below
    pub fn netlisted(&self, name: &str) -> bool {
        match self.get(name) {
            Some(cell) => cell.card.is_some() || cell.instances.iter().any(|i| self.netlisted(&i.cell)),
            None => false,
        }
    }

    // shapes with instances expanded
    pub fn flatten(&self, name: &str) -> Result<Vec<Drawn>, String> {
        let cell = self.get(name).ok_or_else(|| format!("cell {name} is not in the library"))?;
        let mut out = cell.drawn.clone();
        for inst in &cell.instances {
            for d in self.flatten(&inst.cell)? {
                let shape = inst.orientation.shape(&d.shape).shifted(inst.origin.x, inst.origin.y);
                out.push(Drawn { layer: d.layer, shape });
            }
        }
        Ok(out)
    }

    pub fn bbox(&self, name: &str) -> Result<Rect, String> {
        let shapes = self.flatten(name)?;
        let mut boxes = shapes.iter().map(|d| d.shape.bbox());
        let first = boxes.next().ok_or_else(|| format!("cell {name} is empty"))?;
        Ok(boxes.fold(first, |a, b| a.union(&b)))
    }

    // cells to write, leaves first
    pub fn closure(&self, name: &str) -> Result<Vec<&Cell>, String> {
        let cell = self.get(name).ok_or_else(|| format!("cell {name} is not in the library"))?;
        let mut out: Vec<&Cell> = Vec::new();
        for inst in &cell.instances {
            for c in self.closure(&inst.cell)? {
                if !out.iter().any(|o| o.name == c.name) {
                    out.push(c);
                }
            }
        }
        out.push(cell);
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::sg13g2::METAL1;

    fn device(name: &str) -> Cell {
        let mut c = Cell::new(name);
        c.port("A", PinUse::Analog);
        c.port("B", PinUse::Analog);
        c.rect(METAL1, Rect::new(0, 0, 500, 500));
        c.card = Some(Card { model: "npn13G2".into(), params: vec![] });
        c
    }

    #[test]
    fn one_name_one_drawing() {
        let mut lib = Library::default();
        lib.add(device("unit")).unwrap();
        lib.add(device("unit")).unwrap();
        assert_eq!(lib.cells.len(), 1);
        let mut wider = device("unit");
        wider.rect(METAL1, Rect::new(0, 0, 1000, 500));
        let err = lib.add(wider).unwrap_err();
        assert!(err.contains("unit") && err.contains("other contents"), "{err}");
    }

    #[test]
    fn repeated_instance_names_are_refused() {
        let mut lib = Library::default();
        lib.add(device("unit")).unwrap();
        let mut top = Cell::new("top");
        top.port("N1", PinUse::Analog);
        top.place("Q1", "unit", Point::new(0, 0), &["N1", "N1"]);
        top.place("q1", "unit", Point::new(1000, 0), &["N1", "N1"]);
        assert!(lib.add(top).unwrap_err().contains("q1"));
    }

    #[test]
    fn instances_must_fit_their_cell() {
        let mut lib = Library::default();
        lib.add(device("unit")).unwrap();
        let mut short = Cell::new("short");
        short.place("Q0", "unit", Point::new(0, 0), &["N1"]);
        assert!(lib.add(short).unwrap_err().contains("1 nets for the 2 ports"));
        let mut orphan = Cell::new("orphan");
        orphan.place("Q0", "missing", Point::new(0, 0), &[]);
        assert!(lib.add(orphan).unwrap_err().contains("missing"));
    }

    #[test]
    fn ports_and_pins_are_checked() {
        let mut twice = Cell::new("twice");
        twice.port("VSS", PinUse::Ground);
        twice.port("vss", PinUse::Ground);
        assert!(twice.validate().is_err());
        let mut stray = Cell::new("stray");
        stray.pin("N0", METAL1, Rect::new(0, 0, 500, 500));
        assert!(stray.validate().unwrap_err().contains("N0"));
    }

    #[test]
    fn netlisted_follows_the_tree() {
        let mut lib = Library::default();
        lib.add(device("unit")).unwrap();
        let mut ring = Cell::new("ring");
        ring.rect(METAL1, Rect::new(0, 0, 500, 500));
        lib.add(ring).unwrap();
        let mut top = Cell::new("top");
        top.place("RING", "ring", Point::new(0, 0), &[]);
        lib.add(top.clone()).unwrap();
        assert!(!lib.netlisted("ring") && !lib.netlisted("top"));
        let mut second = top;
        second.name = "second".into();
        second.place("Q0", "unit", Point::new(0, 0), &["X", "Y"]);
        lib.add(second).unwrap();
        assert!(lib.netlisted("second") && lib.netlisted("unit"));
    }
}
