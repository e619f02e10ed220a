// ==============================================================================
// region.rs: rectilinear regions on a compressed grid
// ==============================================================================

use std::collections::{BTreeMap, VecDeque};

use crate::geom::Rect;

// Cells between neighbouring grid lines are wholly in or out. The grid is
// padded by an empty cell on every side, so the border is always outside.
#[derive(Clone, Debug)]
pub struct Region {
    xs: Vec<i64>,
    ys: Vec<i64>,
    inside: Vec<bool>,
}

fn lines(values: impl Iterator<Item = i64>) -> Vec<i64> {
    let mut v: Vec<i64> = values.collect();
    v.sort();
    v.dedup();
    if let (Some(&first), Some(&last)) = (v.first(), v.last()) {
        v.insert(0, first - 1);
        v.push(last + 1);
    } else {
        v = vec![0, 1];
    }
    v
}

// cell holding coordinate v, if any
fn locate(lines: &[i64], v: i64) -> Option<usize> {
    if v < lines[0] || v >= *lines.last()? {
        return None;
    }
    Some(lines.partition_point(|&l| l <= v) - 1)
}

impl Region {
    fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }

    pub fn from_rects(rects: &[Rect]) -> Region {
        let xs = lines(rects.iter().flat_map(|r| [r.x0, r.x1]));
        let ys = lines(rects.iter().flat_map(|r| [r.y0, r.y1]));
        let mut region = Region { inside: vec![false; (xs.len() - 1) * (ys.len() - 1)], xs, ys };
        for r in rects.iter().filter(|r| r.width() > 0 && r.height() > 0) {
            let (i0, i1) = (region.xs.partition_point(|&l| l < r.x0), region.xs.partition_point(|&l| l < r.x1));
            let (j0, j1) = (region.ys.partition_point(|&l| l < r.y0), region.ys.partition_point(|&l| l < r.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    let k = region.index(i, j);
                    region.inside[k] = true;
                }
            }
        }
        region
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        match (locate(&self.xs, x), locate(&self.ys, y)) {
            (Some(i), Some(j)) => self.inside[self.index(i, j)],
            _ => false,
        }
    }

    fn combine(&self, other: &Region, keep: fn(bool, bool) -> bool) -> Region {
        let xs = lines(self.xs.iter().chain(&other.xs).copied());
        let ys = lines(self.ys.iter().chain(&other.ys).copied());
        let mut inside = Vec::with_capacity((xs.len() - 1) * (ys.len() - 1));
        for j in 0..ys.len() - 1 {
            for i in 0..xs.len() - 1 {
                inside.push(keep(self.contains(xs[i], ys[j]), other.contains(xs[i], ys[j])));
            }
        }
        Region { xs, ys, inside }
    }

    pub fn intersect(&self, other: &Region) -> Region {
        self.combine(other, |a, b| a && b)
    }

    pub fn subtract(&self, other: &Region) -> Region {
        self.combine(other, |a, b| a && !b)
    }

    // cell holding the point, if the grid reaches it
    pub fn cell_at(&self, x: i64, y: i64) -> Option<usize> {
        Some(self.index(locate(&self.xs, x)?, locate(&self.ys, y)?))
    }

    // Lower-left corners of the s by s squares that fit inside. A band
    // exactly s wide leaves no area, so erode by one step less than a width.
    pub fn erode(&self, s: i64) -> Region {
        let (nx, ny) = (self.nx(), self.ny());
        let mut sum = vec![0i64; (nx + 1) * (ny + 1)];
        for j in 0..ny {
            for i in 0..nx {
                let here = i64::from(self.inside[self.index(i, j)]);
                sum[(j + 1) * (nx + 1) + i + 1] =
                    here + sum[j * (nx + 1) + i + 1] + sum[(j + 1) * (nx + 1) + i] - sum[j * (nx + 1) + i];
            }
        }
        let count = |i0: usize, i1: usize, j0: usize, j1: usize| {
            sum[j1 * (nx + 1) + i1] - sum[j0 * (nx + 1) + i1] - sum[j1 * (nx + 1) + i0] + sum[j0 * (nx + 1) + i0]
        };

        // cells met by (p, p + s) for p in (a, b)
        let span = |lines: &[i64], a: i64, b: i64| -> Option<(usize, usize)> {
            let first = lines.partition_point(|&l| l < b).checked_sub(1)?;
            let last = lines.partition_point(|&l| l <= a + s).checked_sub(1)?;
            (last < lines.len() - 1 && first <= last).then_some((first, last + 1))
        };

        let xs = lines(self.xs.iter().flat_map(|&x| [x, x - s]));
        let ys = lines(self.ys.iter().flat_map(|&y| [y, y - s]));
        let mut inside = Vec::with_capacity((xs.len() - 1) * (ys.len() - 1));
        for j in 0..ys.len() - 1 {
            let rows = span(&self.ys, ys[j], ys[j + 1]);
            for i in 0..xs.len() - 1 {
                let fits = match (span(&self.xs, xs[i], xs[i + 1]), rows) {
                    (Some((i0, i1)), Some((j0, j1))) => {
                        count(i0, i1, j0, j1) == ((i1 - i0) * (j1 - j0)) as i64
                    }
                    _ => false,
                };
                inside.push(fits);
            }
        }
        Region { xs, ys, inside }
    }

    fn neighbours(&self, k: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = (k % self.nx(), k / self.nx());
        let mut out = Vec::with_capacity(4);
        if i > 0 {
            out.push(k - 1);
        }
        if i + 1 < self.nx() {
            out.push(k + 1);
        }
        if j > 0 {
            out.push(k - self.nx());
        }
        if j + 1 < self.ny() {
            out.push(k + self.nx());
        }
        out.into_iter()
    }

    fn flood(&self, seeds: &[usize], passable: &dyn Fn(usize) -> bool) -> Vec<bool> {
        let mut seen = vec![false; self.inside.len()];
        let mut queue: VecDeque<usize> = VecDeque::new();
        for &k in seeds {
            if passable(k) && !seen[k] {
                seen[k] = true;
                queue.push_back(k);
            }
        }
        while let Some(k) = queue.pop_front() {
            for n in self.neighbours(k) {
                if passable(n) && !seen[n] {
                    seen[n] = true;
                    queue.push_back(n);
                }
            }
        }
        seen
    }

    // Edge-connected parts, each a list of cells
    pub fn components(&self) -> Vec<Vec<usize>> {
        let mut done = vec![false; self.inside.len()];
        let mut out = Vec::new();
        for k in 0..self.inside.len() {
            if self.inside[k] && !done[k] {
                let seen = self.flood(&[k], &|c| self.inside[c]);
                let part: Vec<usize> = (0..seen.len()).filter(|&c| seen[c]).collect();
                for &c in &part {
                    done[c] = true;
                }
                out.push(part);
            }
        }
        out
    }

    pub fn component_at(&self, x: i64, y: i64) -> Option<Vec<usize>> {
        let (i, j) = (locate(&self.xs, x)?, locate(&self.ys, y)?);
        let k = self.index(i, j);
        self.components().into_iter().find(|part| part.contains(&k))
    }

    fn border(&self) -> Vec<usize> {
        let (nx, ny) = (self.nx(), self.ny());
        (0..self.inside.len()).filter(|&k| k % nx == 0 || k % nx == nx - 1 || k / nx == 0 || k / nx == ny - 1).collect()
    }

    // Cells outside `part` that the outside cannot reach
    fn holes(&self, part: &[usize]) -> Vec<bool> {
        let mut wall = vec![false; self.inside.len()];
        for &k in part {
            wall[k] = true;
        }
        let outside = self.flood(&self.border(), &|c| !wall[c]);
        (0..wall.len()).map(|k| !wall[k] && !outside[k]).collect()
    }

    // True when every point lies in a hole of `part`
    pub fn encloses(&self, part: &[usize], points: &[(i64, i64)]) -> bool {
        let holes = self.holes(part);
        points.iter().all(|&(x, y)| match (locate(&self.xs, x), locate(&self.ys, y)) {
            (Some(i), Some(j)) => holes[self.index(i, j)],
            _ => false,
        })
    }

    // Inner box of a closed band. Each side's inner edge is where the band
    // ends when entered from outside, taken where most of the side's length
    // agrees, so that taps and straps on short stretches do not move it.
    pub fn inner_box(&self, part: &[usize]) -> Option<Rect> {
        let mut mask = vec![false; self.inside.len()];
        for &k in part {
            mask[k] = true;
        }
        let (nx, ny) = (self.nx(), self.ny());
        let majority = |votes: Vec<(i64, i64)>| -> Option<i64> {
            let mut tally: BTreeMap<i64, i64> = BTreeMap::new();
            for (edge, length) in votes {
                *tally.entry(edge).or_default() += length;
            }
            tally.into_iter().max_by_key(|&(edge, length)| (length, -edge)).map(|(edge, _)| edge)
        };

        // end of the first run met walking along `steps`
        let run_end = |steps: &mut dyn Iterator<Item = usize>| -> Option<usize> {
            let mut started = None;
            for k in steps {
                match (started, mask[k]) {
                    (None, true) => started = Some(k),
                    (Some(_), false) => return Some(k),
                    _ => {}
                }
            }
            None
        };
        let (mut bottom, mut top, mut left, mut right) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
        for i in 0..nx {
            let length = self.xs[i + 1] - self.xs[i];
            if let Some(k) = run_end(&mut (0..ny).map(|j| self.index(i, j))) {
                bottom.push((self.ys[k / nx], length));
            }
            if let Some(k) = run_end(&mut (0..ny).rev().map(|j| self.index(i, j))) {
                top.push((self.ys[k / nx + 1], length));
            }
        }
        for j in 0..ny {
            let length = self.ys[j + 1] - self.ys[j];
            if let Some(k) = run_end(&mut (0..nx).map(|i| self.index(i, j))) {
                left.push((self.xs[k % nx], length));
            }
            if let Some(k) = run_end(&mut (0..nx).rev().map(|i| self.index(i, j))) {
                right.push((self.xs[k % nx + 1], length));
            }
        }
        let (x0, y0, x1, y1) = (majority(left)?, majority(bottom)?, majority(right)?, majority(top)?);
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }

    // True when every cell under the rectangle is inside
    pub fn covers(&self, r: &Rect) -> bool {
        if r.width() <= 0 || r.height() <= 0 {
            return false;
        }
        let (Some(i0), Some(j0)) = (locate(&self.xs, r.x0), locate(&self.ys, r.y0)) else {
            return false;
        };
        let (Some(i1), Some(j1)) = (locate(&self.xs, r.x1 - 1), locate(&self.ys, r.y1 - 1)) else {
            return false;
        };
        (j0..=j1).all(|j| (i0..=i1).all(|i| self.inside[self.index(i, j)]))
    }

    // Region of some of its cells
    pub fn part(&self, cells: &[usize]) -> Region {
        let mut inside = vec![false; self.inside.len()];
        for &k in cells {
            inside[k] = self.inside[k];
        }
        Region { xs: self.xs.clone(), ys: self.ys.clone(), inside }
    }

    // Depth of each side (bottom, top, left, right) of a band around
    // `inner` that the region covers along the whole length of that side
    pub fn side_depths(&self, inner: &Rect) -> [i64; 4] {
        let reach = |lines: Vec<i64>, edge: i64, swept: &dyn Fn(i64) -> Rect| -> i64 {
            let mut depth = 0;
            for line in lines {
                if !self.covers(&swept(line)) {
                    break;
                }
                depth = (line - edge).abs();
            }
            depth
        };
        let i = *inner;
        let below: Vec<i64> = self.ys.iter().rev().copied().filter(|&y| y < i.y0).collect();
        let above: Vec<i64> = self.ys.iter().copied().filter(|&y| y > i.y1).collect();
        let left: Vec<i64> = self.xs.iter().rev().copied().filter(|&x| x < i.x0).collect();
        let right: Vec<i64> = self.xs.iter().copied().filter(|&x| x > i.x1).collect();
        [
            reach(below, i.y0, &|y| Rect::new(i.x0, y, i.x1, i.y0)),
            reach(above, i.y1, &|y| Rect::new(i.x0, i.y1, i.x1, y)),
            reach(left, i.x0, &|x| Rect::new(x, i.y0, i.x0, i.y1)),
            reach(right, i.x1, &|x| Rect::new(i.x1, i.y0, x, i.y1)),
        ]
    }

    pub fn total_area(&self) -> i64 {
        let cells: Vec<usize> = (0..self.inside.len()).filter(|&k| self.inside[k]).collect();
        self.area(&cells)
    }

    pub fn area(&self, cells: &[usize]) -> i64 {
        cells
            .iter()
            .map(|&k| {
                let (i, j) = (k % self.nx(), k / self.nx());
                (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j])
            })
            .sum()
    }

    pub fn bbox(&self, cells: impl IntoIterator<Item = usize>) -> Option<Rect> {
        let mut out: Option<Rect> = None;
        for k in cells {
            let (i, j) = (k % self.nx(), k / self.nx());
            let r = Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1]);
            out = Some(out.map_or(r, |b| b.union(&r)));
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame(outer: Rect, width: i64) -> Vec<Rect> {
        outer.frame(width).to_vec()
    }

    #[test]
    fn erosion_keeps_bands_at_least_as_wide() {
        let ring = Region::from_rects(&frame(Rect::new(0, 0, 10000, 8000), 600));
        let centre = [(5000, 4000)];
        for (s, closed) in [(595, true), (599, true), (600, false), (605, false)] {
            let eroded = ring.erode(s);
            let shifted = [(centre[0].0 - s / 2, centre[0].1 - s / 2)];
            let found = eroded.components().iter().any(|part| eroded.encloses(part, &shifted));
            assert_eq!(found, closed, "square {s}");
        }
    }

    #[test]
    fn a_gap_opens_the_ring() {
        let mut sides = frame(Rect::new(0, 0, 10000, 8000), 600);
        let left = sides.remove(2);
        sides.extend(left.subtract(&[Rect::new(0, 3000, 600, 3005)]));
        let ring = Region::from_rects(&sides);
        let part = ring.component_at(100, 100).unwrap();
        assert!(!ring.encloses(&part, &[(5000, 4000)]));
        let closed = Region::from_rects(&frame(Rect::new(0, 0, 10000, 8000), 600));
        let part = closed.component_at(100, 100).unwrap();
        assert!(closed.encloses(&part, &[(5000, 4000)]));
        assert_eq!(closed.inner_box(&part), Some(Rect::new(600, 600, 9400, 7400)));
    }

    #[test]
    fn intersection_and_separate_parts() {
        let a = Region::from_rects(&[Rect::new(0, 0, 100, 100), Rect::new(300, 0, 400, 100)]);
        let b = Region::from_rects(&[Rect::new(50, 0, 350, 100)]);
        let both = a.intersect(&b);
        assert!(both.contains(60, 50) && both.contains(320, 50) && !both.contains(200, 50));
        assert_eq!(both.components().len(), 2);
        assert_eq!(both.total_area(), 2 * 50 * 100);
    }

    // an implant patch over one side of a ring opens the ring left without it
    #[test]
    fn subtraction_opens_a_ring() {
        let ring = Region::from_rects(&frame(Rect::new(0, 0, 1000, 1000), 100));
        let patch = Region::from_rects(&[Rect::new(400, -50, 405, 150)]);
        let rest = ring.subtract(&patch);
        assert!(!rest.contains(402, 50) && rest.contains(398, 50) && rest.contains(405, 50));
        assert_eq!(rest.total_area(), ring.total_area() - 5 * 100);
        let part = rest.component_at(50, 50).unwrap();
        assert!(!rest.encloses(&part, &[(500, 500)]));
        let whole = ring.subtract(&Region::from_rects(&[]));
        assert!(whole.encloses(&whole.component_at(50, 50).unwrap(), &[(500, 500)]));
        assert_eq!(rest.cell_at(5000, 50), None);
    }

    // a tap outside the bottom side, a strap in from the left side to a frame
    // inside, and a tap at the lower-left corner
    #[test]
    fn inner_box_ignores_taps_and_straps() {
        let mut shapes = frame(Rect::new(0, 0, 10000, 8000), 600);
        shapes.push(Rect::new(4000, -1000, 5000, 0));
        shapes.push(Rect::new(600, 3000, 2000, 4000));
        shapes.extend(frame(Rect::new(2000, 2000, 4000, 6000), 500));
        shapes.push(Rect::new(-1000, -1000, 0, 300));
        let region = Region::from_rects(&shapes);
        let part = region.component_at(100, 100).unwrap();
        assert_eq!(region.inner_box(&part), Some(Rect::new(600, 600, 9400, 7400)));
        assert_eq!(region.side_depths(&Rect::new(600, 600, 9400, 7400)), [600, 600, 600, 600]);
        let bar = Region::from_rects(&[Rect::new(0, 0, 1000, 100)]);
        assert_eq!(bar.inner_box(&bar.component_at(50, 50).unwrap()), None);
    }

    #[test]
    fn cover_and_area() {
        let ring = Region::from_rects(&frame(Rect::new(0, 0, 1000, 1000), 100));
        assert!(ring.covers(&Rect::new(0, 0, 1000, 100)));
        assert!(!ring.covers(&Rect::new(0, 0, 1000, 105)));
        assert!(!ring.covers(&Rect::new(-5, 0, 100, 100)));
        assert!(!ring.covers(&Rect::new(50, 50, 50, 60)));
        let part = ring.component_at(50, 50).unwrap();
        assert_eq!(ring.area(&part), 1000 * 1000 - 800 * 800);
        let cross = Region::from_rects(&[Rect::new(0, 40, 100, 60), Rect::new(40, 0, 60, 100)]);
        let part = cross.component_at(50, 50).unwrap();
        assert_eq!(cross.area(&part), 100 * 20 + 2 * 40 * 20);
        assert_eq!(cross.bbox(part.iter().copied()), Some(Rect::new(0, 0, 100, 100)));
    }

    #[test]
    fn points_outside_or_on_the_wall_are_not_enclosed() {
        let ring = Region::from_rects(&frame(Rect::new(0, 0, 1000, 1000), 100));
        let part = ring.component_at(50, 50).unwrap();
        assert!(!ring.encloses(&part, &[(500, 500), (5000, 500)]));
        assert!(!ring.encloses(&part, &[(50, 500)]));
        assert!(ring.encloses(&part, &[(500, 500), (150, 850)]));
    }
}
