use crate::{fail, Result, GRID_NM};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-parallel rectangle, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle that must be on the grid and not empty.
    pub fn checked(xa: i64, ya: i64, xb: i64, yb: i64) -> Result<Self> {
        let r = Rect::new(xa, ya, xb, yb);
        if r.x0 == r.x1 || r.y0 == r.y1 {
            return fail!("rectangle ({xa}, {ya}; {xb}, {yb}) nm is empty");
        }
        for v in [r.x0, r.y0, r.x1, r.y1] {
            if v % GRID_NM != 0 {
                return fail!("rectangle ({xa}, {ya}; {xb}, {yb}) nm is off the {GRID_NM} nm grid");
            }
        }
        Ok(r)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn contains(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    pub fn overlaps_y(&self, y0: i64, y1: i64) -> bool {
        self.y0 < y1 && y0 < self.y1
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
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

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
}

/// A closed rectilinear polygon: every edge horizontal or vertical, the last point joined to the first.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    /// Check that the points make a closed rectilinear polygon on the grid.
    pub fn new(points: Vec<Point>) -> Result<Self> {
        if points.len() < 4 {
            return fail!("a polygon needs at least 4 points, not {}", points.len());
        }
        for (i, p) in points.iter().enumerate() {
            if p.x % GRID_NM != 0 || p.y % GRID_NM != 0 {
                return fail!("polygon point {i} ({}, {}) nm is off the {GRID_NM} nm grid", p.x, p.y);
            }
            let q = points[(i + 1) % points.len()];
            if (p.x != q.x) == (p.y != q.y) {
                return fail!("polygon edge {i} from ({}, {}) to ({}, {}) is not horizontal or vertical", p.x, p.y, q.x, q.y);
            }
        }
        Ok(Polygon { points })
    }

    pub fn from_rect(r: &Rect) -> Self {
        Polygon { points: r.corners().to_vec() }
    }

    /// Twice the signed area; positive for counter-clockwise points.
    pub fn area2(&self) -> i64 {
        let n = self.points.len();
        (0..n)
            .map(|i| {
                let (p, q) = (self.points[i], self.points[(i + 1) % n]);
                p.x * q.y - q.x * p.y
            })
            .sum()
    }

    pub fn bbox(&self) -> Rect {
        let xs = self.points.iter().map(|p| p.x);
        let ys = self.points.iter().map(|p| p.y);
        Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
    }

    /// The same polygon starting at its least point, counter-clockwise: equal shapes compare equal.
    pub fn normalized(&self) -> Polygon {
        let mut pts = self.points.clone();
        if self.area2() < 0 {
            pts.reverse();
        }
        let start = (0..pts.len()).min_by_key(|&i| (pts[i].y, pts[i].x)).unwrap();
        pts.rotate_left(start);
        Polygon { points: pts }
    }
}

/// The four orientations of a row cell. MX mirrors y (a flipped row), MY mirrors x.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Orient {
    R0,
    MX,
    MY,
    R180,
}

impl Orient {
    pub const ALL: [Orient; 4] = [Orient::R0, Orient::MX, Orient::MY, Orient::R180];

    pub fn apply(self, p: Point) -> Point {
        match self {
            Orient::R0 => p,
            Orient::MX => Point::new(p.x, -p.y),
            Orient::MY => Point::new(-p.x, p.y),
            Orient::R180 => Point::new(-p.x, -p.y),
        }
    }

    /// self after other: (self . other)(p) = self(other(p)).
    pub fn after(self, other: Orient) -> Orient {
        let (sx, sy) = self.signs();
        let (ox, oy) = other.signs();
        Orient::from_signs(sx * ox, sy * oy)
    }

    fn signs(self) -> (i64, i64) {
        match self {
            Orient::R0 => (1, 1),
            Orient::MX => (1, -1),
            Orient::MY => (-1, 1),
            Orient::R180 => (-1, -1),
        }
    }

    fn from_signs(x: i64, y: i64) -> Orient {
        match (x, y) {
            (1, 1) => Orient::R0,
            (1, -1) => Orient::MX,
            (-1, 1) => Orient::MY,
            _ => Orient::R180,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Orient::R0 => "R0",
            Orient::MX => "MX",
            Orient::MY => "MY",
            Orient::R180 => "R180",
        }
    }

    pub fn parse(text: &str) -> Result<Orient> {
        match text {
            "R0" => Ok(Orient::R0),
            "MX" => Ok(Orient::MX),
            "MY" => Ok(Orient::MY),
            "R180" => Ok(Orient::R180),
            _ => fail!("orientation '{text}' is none of R0, MX, MY, R180"),
        }
    }

    /// Whether the orientation reflects (GDS STRANS reflection about the x axis, then a turn).
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orient::R0 => (false, 0.0),
            Orient::MX => (true, 0.0),
            Orient::MY => (true, 180.0),
            Orient::R180 => (false, 180.0),
        }
    }
}

/// p -> orient(p) + offset.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn new(orient: Orient, x: i64, y: i64) -> Self {
        Transform { orient, offset: Point::new(x, y) }
    }

    pub fn identity() -> Self {
        Transform::new(Orient::R0, 0, 0)
    }

    pub fn point(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    pub fn polygon(&self, poly: &Polygon) -> Polygon {
        Polygon { points: poly.points.iter().map(|p| self.point(*p)).collect() }
    }

    /// self after other.
    pub fn after(&self, other: &Transform) -> Transform {
        let moved = self.point(other.offset);
        Transform { orient: self.orient.after(other.orient), offset: moved }
    }

    /// Each orientation is its own inverse, so p = orient(p' - offset).
    pub fn inverse(&self) -> Transform {
        let back = self.orient.apply(self.offset);
        Transform { orient: self.orient, offset: Point::new(-back.x, -back.y) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ell() -> Polygon {
        Polygon::new(vec![
            Point::new(0, 0),
            Point::new(600, 0),
            Point::new(600, 200),
            Point::new(200, 200),
            Point::new(200, 800),
            Point::new(0, 800),
        ])
        .unwrap()
    }

    #[test]
    fn polygon_round_trip_in_every_orientation() {
        let p = ell();
        for o in Orient::ALL {
            let t = Transform::new(o, 1240, -5040);
            let there = t.polygon(&p);
            assert_eq!(t.inverse().polygon(&there).normalized(), p.normalized(), "{o:?}");
            assert_eq!(there.area2().abs(), p.area2().abs());
        }
    }

    #[test]
    fn rect_round_trip_in_every_orientation() {
        let r = Rect::new(380, 300, 1510, 1380);
        for o in Orient::ALL {
            let t = Transform::new(o, 960, 5040);
            assert_eq!(t.inverse().rect(&t.rect(&r)), r, "{o:?}");
        }
    }

    #[test]
    fn orientations_compose_and_mirror_as_rows_do() {
        // A flipped row: MX then a move up by two heights puts y = 0 at 10080 and y = 5040 at 5040.
        let t = Transform::new(Orient::MX, 0, 10080);
        assert_eq!(t.point(Point::new(0, 5040)), Point::new(0, 5040));
        assert_eq!(t.point(Point::new(0, 0)), Point::new(0, 10080));
        for a in Orient::ALL {
            for b in Orient::ALL {
                let (ta, tb) = (Transform::new(a, 15, 35), Transform::new(b, -40, 90));
                let p = Point::new(123 * 5, -77 * 5);
                assert_eq!(ta.after(&tb).point(p), ta.point(tb.point(p)), "{a:?} after {b:?}");
            }
            assert_eq!(a.after(a), Orient::R0);
        }
        assert_eq!(Orient::MX.after(Orient::MY), Orient::R180);
    }

    #[test]
    fn polygon_refuses_bad_shapes() {
        let slanted = Polygon::new(vec![Point::new(0, 0), Point::new(100, 0), Point::new(100, 100), Point::new(5, 110)]);
        assert!(slanted.unwrap_err().0.contains("not horizontal or vertical"));
        let three = Polygon::new(vec![Point::new(0, 0), Point::new(100, 0), Point::new(100, 100)]);
        assert!(three.unwrap_err().0.contains("at least 4"));
        let off = Polygon::new(vec![Point::new(0, 0), Point::new(101, 0), Point::new(101, 100), Point::new(0, 100)]);
        assert!(off.unwrap_err().0.contains("grid"));
    }

    #[test]
    fn rect_checked_refuses_off_grid_and_empty() {
        assert!(Rect::checked(0, 0, 5, 5).is_ok());
        assert!(Rect::checked(0, 0, 6, 5).unwrap_err().0.contains("grid"));
        assert!(Rect::checked(0, 0, 0, 5).unwrap_err().0.contains("empty"));
    }
}
