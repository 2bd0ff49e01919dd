use crate::devices::via::top_via2_array;
use crate::geometry::{Point, Rect};
use crate::layout::Cell;
use crate::tech::{layers, rules, Layer};

/// A feed and return pair drawn along a Manhattan centreline: two conductors `pitch` apart,
/// each `width` wide, on TopMetal2 or on TopMetal2 over TopMetal1 joined by TopVia2.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    /// net of the conductor on the left of the direction of travel, then the right one
    pub nets: [String; 2],
    pub points: Vec<Point>,
    pub width: i64,
    pub pitch: i64,
    pub stacked: bool,
}

#[derive(Debug, PartialEq)]
pub struct LineError(pub String);

impl std::fmt::Display for LineError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

/// Unit step of a Manhattan segment, or none for a bent or empty one.
fn step(a: Point, b: Point) -> Option<(i64, i64)> {
    match (b.x - a.x, b.y - a.y) {
        (0, 0) => None,
        (0, dy) => Some((0, dy.signum())),
        (dx, 0) => Some((dx.signum(), 0)),
        _ => None,
    }
}

/// The path `d` to the left of a Manhattan centreline; corners are where the shifted segments meet.
pub fn offset_path(points: &[Point], d: i64) -> Result<Vec<Point>, LineError> {
    if points.len() < 2 {
        return Err(LineError("a line needs two points".into()));
    }
    let steps = points
        .windows(2)
        .map(|w| step(w[0], w[1]))
        .collect::<Option<Vec<_>>>()
        .ok_or_else(|| LineError(format!("a segment of {:?} is not Manhattan", points)))?;
    for pair in steps.windows(2) {
        if pair[0] == pair[1] || (pair[0].0 == -pair[1].0 && pair[0].1 == -pair[1].1) {
            return Err(LineError(format!(
                "{:?} runs on or turns back at a corner",
                points
            )));
        }
    }
    let left = |(ux, uy): (i64, i64)| (-uy * d, ux * d);
    let mut out = Vec::with_capacity(points.len());
    let (lx, ly) = left(steps[0]);
    out.push(Point::new(points[0].x + lx, points[0].y + ly));
    for i in 1..points.len() - 1 {
        let (ax, ay) = left(steps[i - 1]);
        let (bx, by) = left(steps[i]);
        out.push(Point::new(points[i].x + ax + bx, points[i].y + ay + by));
    }
    let (lx, ly) = left(steps[steps.len() - 1]);
    let last = points[points.len() - 1];
    out.push(Point::new(last.x + lx, last.y + ly));
    Ok(out)
}

pub fn path_length(points: &[Point]) -> i64 {
    points
        .windows(2)
        .map(|w| (w[1].x - w[0].x).abs() + (w[1].y - w[0].y).abs())
        .sum()
}

/// A conductor along `path`, `width` wide; each segment reaches half the width past its ends, so
/// that the segments overlap in full at every corner.
fn conductor(path: &[Point], width: i64) -> Vec<Rect> {
    let half = width / 2;
    path.windows(2)
        .map(|w| Rect::new(w[0].x, w[0].y, w[1].x, w[1].y).grow(half))
        .collect()
}

/// The rectangles of one line on each metal, conductor by conductor.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub nets: [String; 2],
    pub topmetal2: [Vec<Rect>; 2],
    pub topmetal1: [Vec<Rect>; 2],
    /// the centreline's length and each conductor's
    pub length: i64,
    pub conductor_lengths: [i64; 2],
}

impl Line {
    pub fn draw(&self) -> Result<Drawn, LineError> {
        if self.width < rules::TM2_A || self.pitch < self.width + rules::TM2_B {
            return Err(LineError(format!(
                "conductors {} nm wide at a pitch of {} nm break TM2.a or TM2.b",
                self.width, self.pitch
            )));
        }
        if self.pitch % 2 != 0 {
            return Err(LineError(format!(
                "the pitch {} nm puts a conductor off the grid",
                self.pitch
            )));
        }
        let half_pitch = self.pitch / 2;
        let left = offset_path(&self.points, half_pitch)?;
        let right = offset_path(&self.points, -half_pitch)?;
        let topmetal2 = [conductor(&left, self.width), conductor(&right, self.width)];
        let topmetal1 = if self.stacked {
            topmetal2.clone()
        } else {
            [Vec::new(), Vec::new()]
        };
        Ok(Drawn {
            nets: self.nets.clone(),
            topmetal2,
            topmetal1,
            length: path_length(&self.points),
            conductor_lengths: [path_length(&left), path_length(&right)],
        })
    }
}

/// The parts of `r` outside `window`.
pub fn subtract(r: &Rect, window: &Rect) -> Vec<Rect> {
    if !r.overlaps(window) {
        return vec![*r];
    }
    let mut out = Vec::new();
    if window.y1 < r.y1 {
        out.push(Rect::new(r.x0, window.y1, r.x1, r.y1));
    }
    if window.y0 > r.y0 {
        out.push(Rect::new(r.x0, r.y0, r.x1, window.y0));
    }
    let (y0, y1) = (r.y0.max(window.y0), r.y1.min(window.y1));
    if window.x0 > r.x0 {
        out.push(Rect::new(r.x0, y0, window.x0, y1));
    }
    if window.x1 < r.x1 {
        out.push(Rect::new(window.x1, y0, r.x1, y1));
    }
    out.into_iter().filter(|p| p.area() > 0).collect()
}

fn cut(rects: &mut Vec<Rect>, window: &Rect) {
    *rects = rects.iter().flat_map(|r| subtract(r, window)).collect();
}

fn envelope(rects: &[Vec<Rect>; 2]) -> Vec<Rect> {
    rects.iter().flatten().copied().collect()
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect::new(
        a.x0.max(b.x0),
        a.y0.max(b.y0),
        a.x1.min(b.x1),
        a.y1.min(b.y1),
    );
    (a.overlaps(b) && r.area() > 0).then_some(r)
}

/// Where `under` crosses `over`, `under` runs on TopMetal1 alone and `over` on TopMetal2 alone,
/// each kept its metal's space from the other. Returns the number of crossings found.
pub fn cross(over: &mut Drawn, under: &mut Drawn) -> usize {
    cross_within(over, under, None)
}

/// As `cross`, for the crossings that overlap `region` only; elsewhere the two lines may join.
pub fn cross_within(over: &mut Drawn, under: &mut Drawn, region: Option<Rect>) -> usize {
    let mut windows: Vec<Rect> = Vec::new();
    for a in envelope(&over.topmetal2) {
        for b in envelope(&under.topmetal2) {
            if let Some(i) = intersection(&a, &b) {
                if region.is_some_and(|r| !r.overlaps(&i)) {
                    continue;
                }
                // the four squares of one crossing lie a conductor gap apart
                match windows
                    .iter_mut()
                    .find(|w| w.grow(2 * rules::TM2_B).overlaps(&i))
                {
                    Some(w) => *w = w.union(&i),
                    None => windows.push(i),
                }
            }
        }
    }
    for w in &windows {
        for c in 0..2 {
            cut(&mut under.topmetal2[c], &w.grow(rules::TM2_B));
            cut(&mut over.topmetal1[c], &w.grow(rules::TM1_B));
        }
    }
    windows.len()
}

impl Drawn {
    /// A single straight conductor on net `net`, for a bar that joins lines.
    pub fn bar(net: &str, r: Rect, stacked: bool) -> Drawn {
        Drawn {
            nets: [net.to_string(), net.to_string()],
            topmetal2: [vec![r], Vec::new()],
            topmetal1: [if stacked { vec![r] } else { Vec::new() }, Vec::new()],
            length: r.width().max(r.height()),
            conductor_lengths: [r.width().max(r.height()), 0],
        }
    }

    /// Keeps conductor `c` on both metals inside `keep` only.
    pub fn clip(&mut self, c: usize, keep: &Rect) {
        for rects in [&mut self.topmetal2[c], &mut self.topmetal1[c]] {
            *rects = rects.iter().filter_map(|r| intersection(r, keep)).collect();
        }
    }

    /// Lengthens conductor `c` by `r` on every metal it is drawn on.
    pub fn extend(&mut self, c: usize, r: Rect) {
        let stacked = !self.topmetal1[c].is_empty();
        self.topmetal2[c].push(r);
        if stacked {
            self.topmetal1[c].push(r);
        }
    }

    /// The line reflected by `transform`, its nets renamed by `rename`; the conductors keep their
    /// order, so a reflected line has its left conductor on the right.
    pub fn mapped(
        &self,
        transform: &crate::geometry::Transform,
        rename: impl Fn(&str) -> String,
    ) -> Drawn {
        let map = |rects: &[Vec<Rect>; 2]| {
            [0, 1].map(|c| {
                rects[c]
                    .iter()
                    .map(|r| transform.apply_rect(r))
                    .collect::<Vec<_>>()
            })
        };
        Drawn {
            nets: [rename(&self.nets[0]), rename(&self.nets[1])],
            topmetal2: map(&self.topmetal2),
            topmetal1: map(&self.topmetal1),
            length: self.length,
            conductor_lengths: self.conductor_lengths,
        }
    }

    /// Draws both metals and joins them with TopVia2 wherever a conductor has both.
    pub fn paint(&self, cell: &mut Cell) -> usize {
        let mut vias = 0;
        for c in 0..2 {
            for r in &self.topmetal2[c] {
                cell.rect(layers::TOPMETAL2, *r);
            }
            for r in &self.topmetal1[c] {
                cell.rect(layers::TOPMETAL1, *r);
            }
            let mut done: Vec<Rect> = Vec::new();
            for upper in &self.topmetal2[c] {
                for lower in &self.topmetal1[c] {
                    if let Some(both) = intersection(upper, lower) {
                        // overlapping segments at a corner would place their vias twice
                        let fresh = done.iter().fold(vec![both], |parts, seen| {
                            parts.iter().flat_map(|p| subtract(p, seen)).collect()
                        });
                        for part in fresh {
                            vias += top_via2_array(cell, part);
                        }
                        done.push(both);
                    }
                }
            }
        }
        vias
    }

    pub fn shapes(&self, layer: Layer) -> Vec<Rect> {
        let source = if layer == layers::TOPMETAL2 {
            &self.topmetal2
        } else {
            &self.topmetal1
        };
        envelope(source)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(points: &[(i64, i64)], stacked: bool) -> Line {
        Line {
            nets: ["a".into(), "b".into()],
            points: points.iter().map(|&(x, y)| Point::new(x, y)).collect(),
            width: 5500,
            pitch: 7600,
            stacked,
        }
    }

    #[test]
    fn offsets_turn_with_the_path() {
        let p: Vec<Point> = [(0, 0), (0, -10_000), (10_000, -10_000)]
            .iter()
            .map(|&(x, y)| Point::new(x, y))
            .collect();
        // heading down, left is east; heading east, left is north
        let left = offset_path(&p, 1000).unwrap();
        assert_eq!(
            left,
            vec![
                Point::new(1000, 0),
                Point::new(1000, -9000),
                Point::new(10_000, -9000)
            ]
        );
        let right = offset_path(&p, -1000).unwrap();
        assert_eq!(right[1], Point::new(-1000, -11_000));
        assert_eq!(
            path_length(&left) + path_length(&right),
            2 * path_length(&p)
        );
    }

    #[test]
    fn bent_or_doubled_paths_are_refused() {
        for bad in [
            vec![(0, 0), (5, 5)],
            vec![(0, 0)],
            vec![(0, 0), (0, 10), (0, 20)],
            vec![(0, 0), (0, 10), (0, 5)],
        ] {
            assert!(line(&bad, false).draw().is_err(), "{:?}", bad);
        }
        let mut tight = line(&[(0, 0), (0, 10_000)], false);
        tight.pitch = 7400;
        assert!(tight.draw().is_err());
    }

    #[test]
    fn a_line_is_as_long_as_its_centreline() {
        let d = line(&[(0, 0), (0, -20_000), (15_000, -20_000)], true)
            .draw()
            .unwrap();
        assert_eq!(d.length, 35_000);
        assert_eq!(d.conductor_lengths[0] + d.conductor_lengths[1], 70_000);
        assert_eq!(d.topmetal1[0].len(), 2);
    }

    #[test]
    fn subtract_leaves_the_rest() {
        let r = Rect::new(0, 0, 10, 10);
        let parts = subtract(&r, &Rect::new(3, 3, 6, 6));
        assert_eq!(parts.iter().map(|p| p.area()).sum::<i64>(), 100 - 9);
        assert_eq!(subtract(&r, &Rect::new(20, 20, 30, 30)), vec![r]);
        assert!(subtract(&r, &Rect::new(-1, -1, 11, 11)).is_empty());
    }

    #[test]
    fn a_crossing_splits_the_metals() {
        let mut over = line(&[(0, 20_000), (0, -20_000)], true).draw().unwrap();
        let mut under = line(&[(-20_000, 0), (20_000, 0)], true).draw().unwrap();
        assert_eq!(cross(&mut over, &mut under), 1);
        let crossing = Rect::new(-6550, -6550, 6550, 6550);
        assert!(over
            .shapes(layers::TOPMETAL1)
            .iter()
            .all(|r| !r.overlaps(&crossing.grow(rules::TM1_B - 1))));
        assert!(under
            .shapes(layers::TOPMETAL2)
            .iter()
            .all(|r| !r.overlaps(&crossing.grow(rules::TM2_B - 1))));
        for c in 0..2 {
            assert_eq!(over.topmetal2[c].len(), 1);
            assert_eq!(over.topmetal2[c][0].height(), 40_000 + 5500);
        }
        let mut cell = Cell::new("c");
        assert!(under.paint(&mut cell) > 0);
        let vias: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == layers::TOPVIA2)
            .filter_map(|(_, s)| s.bbox())
            .collect();
        assert!(vias.iter().all(|v| !v.overlaps(&crossing)));
    }
    #[test]
    fn a_crossing_outside_the_region_is_left_joined() {
        let mut over = line(&[(0, 20_000), (0, -20_000)], true).draw().unwrap();
        let mut under = line(&[(-20_000, 0), (20_000, 0)], true).draw().unwrap();
        let away = Rect::new(30_000, 30_000, 40_000, 40_000);
        assert_eq!(cross_within(&mut over, &mut under, Some(away)), 0);
        assert_eq!(under.topmetal2[0].len(), 1);
        let here = Rect::new(-7000, -7000, 7000, 7000);
        assert_eq!(cross_within(&mut over, &mut under, Some(here)), 1);
    }

    #[test]
    fn clipped_extended_and_reflected_conductors() {
        let mut d = line(&[(0, 0), (0, -20_000)], true).draw().unwrap();
        d.clip(1, &Rect::new(-10_000, -10_000, 10_000, 10_000));
        assert_eq!(d.topmetal2[1][0].y0, -10_000);
        assert_eq!(d.topmetal1[1][0].y0, -10_000);
        d.extend(0, Rect::new(0, -30_000, 5500, -20_000));
        assert_eq!((d.topmetal2[0].len(), d.topmetal1[0].len()), (2, 2));
        let mirror = crate::geometry::Transform::new(0, 0, crate::geometry::Rotation::R180, true);
        let m = d.mapped(&mirror, |n| format!("{}2", n));
        assert_eq!(m.nets, ["a2".to_string(), "b2".to_string()]);
        assert_eq!(m.topmetal2[1][0], Rect::new(1050, -10_000, 6550, 2750));
        let bar = Drawn::bar("x1", Rect::new(0, 0, 5500, 15_600), false);
        assert!(bar.topmetal1[0].is_empty() && bar.length == 15_600);
    }
}
