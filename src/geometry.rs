use std::fmt;

/// Manufacturing grid of SG13G2 in nanometres.
pub const GRID: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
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
    pub const fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        let (x0, x1) = if x0 <= x1 { (x0, x1) } else { (x1, x0) };
        let (y0, y1) = if y0 <= y1 { (y0, y1) } else { (y1, y0) };
        Rect { x0, y0, x1, y1 }
    }

    pub fn centered(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, p: Point) -> bool {
        p.x >= self.x0 && p.x <= self.x1 && p.y >= self.y0 && p.y <= self.y1
    }

    pub fn encloses(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}; {:.3}, {:.3}) um",
            self.x0 as f64 / 1000.0,
            self.y0 as f64 / 1000.0,
            self.x1 as f64 / 1000.0,
            self.y1 as f64 / 1000.0
        )
    }
}

/// A simple closed polygon; the last point joins the first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    pub fn new(points: Vec<Point>) -> Self {
        Polygon { points }
    }

    pub fn from_rect(r: &Rect) -> Self {
        Polygon::new(r.corners().to_vec())
    }

    /// Twice the signed area, exact in integers.
    pub fn double_signed_area(&self) -> i128 {
        let n = self.points.len();
        let mut sum: i128 = 0;
        for i in 0..n {
            let a = self.points[i];
            let b = self.points[(i + 1) % n];
            sum += a.x as i128 * b.y as i128 - b.x as i128 * a.y as i128;
        }
        sum
    }

    pub fn area(&self) -> f64 {
        (self.double_signed_area() as f64 / 2.0).abs()
    }

    /// Area centroid in nanometres.
    pub fn centroid(&self) -> Option<(f64, f64)> {
        let a2 = self.double_signed_area();
        if a2 == 0 {
            return None;
        }
        let n = self.points.len();
        let (mut cx, mut cy) = (0f64, 0f64);
        for i in 0..n {
            let p = self.points[i];
            let q = self.points[(i + 1) % n];
            let cross = p.x as f64 * q.y as f64 - q.x as f64 * p.y as f64;
            cx += (p.x + q.x) as f64 * cross;
            cy += (p.y + q.y) as f64 * cross;
        }
        let a6 = 3.0 * a2 as f64;
        Some((cx / a6, cy / a6))
    }

    pub fn bbox(&self) -> Option<Rect> {
        let first = self.points.first()?;
        let mut r = Rect::new(first.x, first.y, first.x, first.y);
        for p in &self.points {
            r = r.union(&Rect::new(p.x, p.y, p.x, p.y));
        }
        Some(r)
    }

    /// Even-odd point test; points on an edge count as inside.
    pub fn contains(&self, p: Point) -> bool {
        let n = self.points.len();
        if n < 3 {
            return false;
        }
        for i in 0..n {
            let a = self.points[i];
            let b = self.points[(i + 1) % n];
            let cross = (b.x - a.x) as i128 * (p.y - a.y) as i128
                - (b.y - a.y) as i128 * (p.x - a.x) as i128;
            if cross == 0
                && p.x >= a.x.min(b.x)
                && p.x <= a.x.max(b.x)
                && p.y >= a.y.min(b.y)
                && p.y <= a.y.max(b.y)
            {
                return true;
            }
        }
        let mut inside = false;
        let mut j = n - 1;
        for i in 0..n {
            let (pi, pj) = (self.points[i], self.points[j]);
            if (pi.y > p.y) != (pj.y > p.y) {
                let x_cross =
                    pi.x as f64 + (p.y - pi.y) as f64 * (pj.x - pi.x) as f64 / (pj.y - pi.y) as f64;
                if (p.x as f64) < x_cross {
                    inside = !inside;
                }
            }
            j = i;
        }
        inside
    }

    pub fn transformed(&self, t: &Transform) -> Polygon {
        Polygon::new(self.points.iter().map(|p| t.apply(*p)).collect())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rotation {
    R0,
    R90,
    R180,
    R270,
}

impl Rotation {
    pub fn degrees(&self) -> i64 {
        match self {
            Rotation::R0 => 0,
            Rotation::R90 => 90,
            Rotation::R180 => 180,
            Rotation::R270 => 270,
        }
    }

    pub fn from_degrees(deg: i64) -> Option<Rotation> {
        match deg.rem_euclid(360) {
            0 => Some(Rotation::R0),
            90 => Some(Rotation::R90),
            180 => Some(Rotation::R180),
            270 => Some(Rotation::R270),
            _ => None,
        }
    }
}

/// GDS placement: mirror about the x axis first, then rotate, then move.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub offset: Point,
    pub rotation: Rotation,
    pub mirror_x: bool,
}

impl Transform {
    pub const IDENTITY: Transform = Transform {
        offset: Point::new(0, 0),
        rotation: Rotation::R0,
        mirror_x: false,
    };

    pub fn translate(dx: i64, dy: i64) -> Self {
        Transform {
            offset: Point::new(dx, dy),
            ..Transform::IDENTITY
        }
    }

    pub fn new(dx: i64, dy: i64, rotation: Rotation, mirror_x: bool) -> Self {
        Transform {
            offset: Point::new(dx, dy),
            rotation,
            mirror_x,
        }
    }

    pub fn apply(&self, p: Point) -> Point {
        let y = if self.mirror_x { -p.y } else { p.y };
        let (rx, ry) = match self.rotation {
            Rotation::R0 => (p.x, y),
            Rotation::R90 => (-y, p.x),
            Rotation::R180 => (-p.x, -y),
            Rotation::R270 => (y, -p.x),
        };
        Point::new(rx + self.offset.x, ry + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// `self` applied after `inner`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let origin = self.apply(inner.offset);
        let probe_x = self.apply(inner.apply(Point::new(1, 0)));
        let probe_y = self.apply(inner.apply(Point::new(0, 1)));
        let ex = Point::new(probe_x.x - origin.x, probe_x.y - origin.y);
        let ey = Point::new(probe_y.x - origin.x, probe_y.y - origin.y);
        let rotation = match (ex.x, ex.y) {
            (1, 0) => Rotation::R0,
            (0, 1) => Rotation::R90,
            (-1, 0) => Rotation::R180,
            _ => Rotation::R270,
        };
        // mirrored when the frame turns clockwise
        let mirror_x = ex.x * ey.y - ex.y * ey.x < 0;
        Transform {
            offset: origin,
            rotation,
            mirror_x,
        }
    }
}

pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

pub fn snap_up(v: i64) -> i64 {
    -snap_down(-v)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.area(), 300);
    }

    #[test]
    fn polygon_area_and_centroid() {
        let p = Polygon::from_rect(&Rect::new(0, 0, 100, 50));
        assert_eq!(p.area(), 5000.0);
        assert_eq!(p.centroid(), Some((50.0, 25.0)));
        let l = Polygon::new(vec![
            Point::new(0, 0),
            Point::new(200, 0),
            Point::new(200, 100),
            Point::new(100, 100),
            Point::new(100, 200),
            Point::new(0, 200),
        ]);
        assert_eq!(l.area(), 30000.0);
        let (cx, cy) = l.centroid().unwrap();
        assert!((cx - 83.333).abs() < 0.01 && (cy - 83.333).abs() < 0.01);
    }

    #[test]
    fn point_in_polygon_counts_edges() {
        let p = Polygon::from_rect(&Rect::new(0, 0, 10, 10));
        assert!(p.contains(Point::new(5, 5)));
        assert!(p.contains(Point::new(0, 5)));
        assert!(!p.contains(Point::new(11, 5)));
    }

    #[test]
    fn transforms_follow_gds_order() {
        let t = Transform::new(100, 0, Rotation::R90, true);
        // mirror (1, 2) -> (1, -2), rotate 90 -> (2, 1), move -> (102, 1)
        assert_eq!(t.apply(Point::new(1, 2)), Point::new(102, 1));
        let inner = Transform::new(5, 7, Rotation::R180, false);
        let both = t.compose(&inner);
        for p in [Point::new(3, 4), Point::new(-8, 2)] {
            assert_eq!(both.apply(p), t.apply(inner.apply(p)));
        }
    }

    #[test]
    fn snapping_respects_sign() {
        assert_eq!(snap_down(7), 5);
        assert_eq!(snap_down(-7), -10);
        assert_eq!(snap_up(7), 10);
        assert_eq!(snap_up(-7), -5);
    }
}
