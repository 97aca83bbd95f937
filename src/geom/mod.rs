// ------------------------------------------------------------------------------
// geom/mod.rs              Integer points, rectangles and transforms
// ------------------------------------------------------------------------------

/// A point in integer nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-parallel rectangle, lower-left corner first.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from any two opposite corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle from its lower-left corner and size.
    pub fn sized(x: i64, y: i64, width: i64, height: i64) -> Self {
        Rect::new(x, y, x + width, y + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grown by a margin on every side; a negative margin shrinks it.
    pub fn expand(&self, margin: i64) -> Self {
        self.expand_xy(margin, margin)
    }

    pub fn expand_xy(&self, dx: i64, dy: i64) -> Self {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Self {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// The smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Self {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn is_empty(&self) -> bool {
        self.width() <= 0 || self.height() <= 0
    }

    /// The bounding box of a set of rectangles, if there is any.
    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))))
    }
}

/// One of the eight orientations of the square grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    /// Mirrored about the x axis, then turned.
    MX,
    MXR90,
    MY,
    MYR90,
}

impl Orientation {
    /// Reflection about the x axis first, then the angle counter-clockwise.
    pub fn parts(&self) -> (bool, i64) {
        match self {
            Orientation::R0 => (false, 0),
            Orientation::R90 => (false, 90),
            Orientation::R180 => (false, 180),
            Orientation::R270 => (false, 270),
            Orientation::MX => (true, 0),
            Orientation::MXR90 => (true, 90),
            Orientation::MY => (true, 180),
            Orientation::MYR90 => (true, 270),
        }
    }

    fn apply(&self, p: Point) -> Point {
        let (reflect, angle) = self.parts();
        let q = if reflect { Point::new(p.x, -p.y) } else { p };
        match angle {
            0 => q,
            90 => Point::new(-q.y, q.x),
            180 => Point::new(-q.x, -q.y),
            _ => Point::new(q.y, -q.x),
        }
    }
}

/// An orientation followed by a displacement, as GDS places an instance.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset:      Point,
}

impl Transform {
    pub fn translate(x: i64, y: i64) -> Self {
        Transform { orientation: Orientation::R0, offset: Point::new(x, y) }
    }

    pub fn new(orientation: Orientation, x: i64, y: i64) -> Self {
        Transform { orientation, offset: Point::new(x, y) }
    }

    pub fn point(&self, p: Point) -> Point {
        let q = self.orientation.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirrored_rectangle_stays_normalised() {
        let t = Transform::new(Orientation::MX, 0, 100);
        assert_eq!(t.rect(&Rect::new(0, 10, 50, 30)), Rect::new(0, 70, 50, 90));
    }
}
