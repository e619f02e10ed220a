// ==============================================================================
// geom.rs: integer nanometre geometry on the manufacturing grid
// ==============================================================================

use crate::tech::Layer;

pub const GRID: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(GRID) == 0)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Shape {
    Rect(Rect),
    Polygon(Vec<Point>),
}

impl Shape {
    pub fn shifted(&self, dx: i64, dy: i64) -> Shape {
        match self {
            Shape::Rect(r) => Shape::Rect(r.shifted(dx, dy)),
            Shape::Polygon(pts) => Shape::Polygon(pts.iter().map(|p| Point::new(p.x + dx, p.y + dy)).collect()),
        }
    }

    pub fn bbox(&self) -> Rect {
        match self {
            Shape::Rect(r) => *r,
            Shape::Polygon(pts) => {
                let xs = pts.iter().map(|p| p.x);
                let ys = pts.iter().map(|p| p.y);
                Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
            }
        }
    }

    pub fn points(&self) -> Vec<Point> {
        match self {
            Shape::Rect(r) => vec![
                Point::new(r.x0, r.y0),
                Point::new(r.x1, r.y0),
                Point::new(r.x1, r.y1),
                Point::new(r.x0, r.y1),
            ],
            Shape::Polygon(pts) => pts.clone(),
        }
    }

    pub fn on_grid(&self) -> bool {
        self.points().iter().all(|p| p.x.rem_euclid(GRID) == 0 && p.y.rem_euclid(GRID) == 0)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Drawn {
    pub layer: Layer,
    pub shape: Shape,
}
