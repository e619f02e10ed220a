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

    // An odd size is refused rather than shortened, because it cannot be
    // centred on whole nanometres.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Result<Self, String> {
        if width % 2 != 0 || height % 2 != 0 {
            return Err(format!("a {width} by {height} nm box cannot be centred on ({cx}, {cy})"));
        }
        Ok(Rect::new(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2))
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

    // bottom, top, left, right
    pub fn frame(&self, width: i64) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + width),
            Rect::new(self.x0, self.y1 - width, self.x1, self.y1),
            Rect::new(self.x0, self.y0 + width, self.x0 + width, self.y1 - width),
            Rect::new(self.x1 - width, self.y0 + width, self.x1, self.y1 - width),
        ]
    }

    pub fn holds(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    // area outside the holes, in columns
    pub fn subtract(&self, holes: &[Rect]) -> Vec<Rect> {
        let holes: Vec<&Rect> = holes.iter().filter(|h| h.overlaps(self)).collect();
        let mut xs = vec![self.x0, self.x1];
        for h in &holes {
            xs.extend([h.x0.clamp(self.x0, self.x1), h.x1.clamp(self.x0, self.x1)]);
        }
        xs.sort();
        xs.dedup();

        let mut columns: Vec<(i64, i64, Vec<(i64, i64)>)> = Vec::new();
        for pair in xs.windows(2) {
            let (x0, x1) = (pair[0], pair[1]);
            let mut cuts: Vec<(i64, i64)> =
                holes.iter().filter(|h| h.x0 <= x0 && h.x1 >= x1).map(|h| (h.y0.max(self.y0), h.y1.min(self.y1))).collect();
            cuts.sort();
            let mut free = Vec::new();
            let mut y = self.y0;
            for (c0, c1) in cuts {
                if c0 > y {
                    free.push((y, c0));
                }
                y = y.max(c1);
            }
            if y < self.y1 {
                free.push((y, self.y1));
            }
            match columns.last_mut() {
                Some(last) if last.1 == x0 && last.2 == free => last.1 = x1,
                _ => columns.push((x0, x1, free)),
            }
        }

        let mut out = Vec::new();
        for (x0, x1, free) in columns {
            out.extend(free.into_iter().map(|(y0, y1)| Rect::new(x0, y0, x1, y1)));
        }
        out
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

#[cfg(test)]
mod tests {
    use super::*;

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(|r| r.width() * r.height()).sum()
    }

    #[test]
    fn odd_sizes_are_not_centred() {
        assert_eq!(Rect::centred(0, 0, 190, 190).unwrap(), Rect::new(-95, -95, 95, 95));
        assert!(Rect::centred(0, 0, 605, 190).is_err());
        assert!(Rect::centred(0, 0, 190, 615).is_err());
    }

    #[test]
    fn subtract_leaves_the_area_outside_holes() {
        let outer = Rect::new(0, 0, 1000, 800);
        let pin = Rect::new(400, 600, 600, 800);
        let left = outer.subtract(&[pin]);
        assert_eq!(area(&left), 1000 * 800 - 200 * 200);
        assert!(left.iter().all(|r| !r.overlaps(&pin)));
        assert_eq!(left.len(), 3);
    }

    #[test]
    fn subtract_with_overlapping_and_outside_holes() {
        let outer = Rect::new(0, 0, 1000, 1000);
        let holes = [Rect::new(-100, 200, 300, 400), Rect::new(200, 300, 500, 600), Rect::new(2000, 0, 2100, 100)];
        let left = outer.subtract(&holes);
        let cut = 300 * 200 + 300 * 300 - 100 * 100;
        assert_eq!(area(&left), 1000 * 1000 - cut);
        for r in &left {
            assert!(holes.iter().all(|h| !r.overlaps(h)));
        }
        assert_eq!(outer.subtract(&[]), vec![outer]);
        assert!(outer.subtract(&[outer.grown(10)]).is_empty());
    }
}
