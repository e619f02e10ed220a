// ==============================================================================
// cell.rs: cells, pins, instances and device lines
// ==============================================================================

use crate::geom::{Drawn, Point, Rect, Shape};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

// A text on a drawing layer, such as the device name that DRC recognition reads
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub origin: Point,
}

// One line of the SPICE subcircuit, in the kit's model names
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub terminals: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub drawn: Vec<Drawn>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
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

    pub fn place(&mut self, cell: &str, origin: Point) {
        self.instances.push(Instance { cell: cell.to_string(), origin });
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
    }
}

// Cells in definition order: every cell after the cells it places
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn add(&mut self, cell: Cell) {
        if !self.cells.iter().any(|c| c.name == cell.name) {
            self.cells.push(cell);
        }
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    // All shapes of a cell with its instances expanded
    pub fn flatten(&self, name: &str) -> Result<Vec<Drawn>, String> {
        let cell = self.get(name).ok_or_else(|| format!("cell {name} is not in the library"))?;
        let mut out = cell.drawn.clone();
        for inst in &cell.instances {
            for d in self.flatten(&inst.cell)? {
                out.push(Drawn { layer: d.layer, shape: d.shape.shifted(inst.origin.x, inst.origin.y) });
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

    // Cells needed to write one cell, leaves first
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
