//! Rectangles, paths and placements in nanometres, the GDS database unit of the leaves.

use crate::kit::Layer;

pub type Nm = i64;

/// um to nm on the kit's 5 nm grid
pub fn nm(um: f64) -> Nm {
    ((um * 200.0).round() as Nm) * 5
}

pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

pub const fn pt(x: Nm, y: Nm) -> Point {
    Point { x, y }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(centre: Point, width: Nm, height: Nm) -> Rect {
        Rect::new(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        pt((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn shifted(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
}

/// A wire: a Manhattan centreline on one layer, drawn `width` wide with square ends
/// half a width past each end point, so that corners and joins fill.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub layer: Layer,
    pub width: Nm,
    pub points: Vec<Point>,
}

impl Wire {
    pub fn new(layer: Layer, width: Nm, points: Vec<Point>) -> Wire {
        Wire { layer, width, points }
    }

    pub fn length(&self) -> Nm {
        self.points.windows(2).map(|p| (p[1].x - p[0].x).abs() + (p[1].y - p[0].y).abs()).sum()
    }

    pub fn rects(&self) -> Vec<Rect> {
        let half = self.width / 2;
        if self.points.len() == 1 {
            return vec![Rect::centred(self.points[0], self.width, self.width)];
        }
        self.points
            .windows(2)
            .map(|p| Rect::new(p[0].x, p[0].y, p[1].x, p[1].y))
            .map(|r| Rect { x0: r.x0 - half, y0: r.y0 - half, x1: r.x1 + half, y1: r.y1 + half })
            .collect()
    }
}

/// Placement of a leaf, by the lower left corner of its outline after mirroring. The
/// tiler mirrors but never rotates.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub cell: String,
    pub name: String,
    pub at: Point,
    pub flip_x: bool,
    pub flip_y: bool,
}

/// Where a leaf's own point lands once placed in an outline of `size`.
pub fn place_point(p: &Placement, size: Point, local: Point) -> Point {
    let x = if p.flip_x { size.x - local.x } else { local.x };
    let y = if p.flip_y { size.y - local.y } else { local.y };
    pt(p.at.x + x, p.at.y + y)
}

pub fn place_rect(p: &Placement, size: Point, local: &Rect) -> Rect {
    let a = place_point(p, size, pt(local.x0, local.y0));
    let b = place_point(p, size, pt(local.x1, local.y1));
    Rect::new(a.x, a.y, b.x, b.y)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_goes_to_the_5_nm_grid() {
        assert_eq!(nm(9.98), 9980);
        assert_eq!(nm(0.0025), 5);
        assert_eq!(nm(-0.8), -800);
        assert_eq!(um(2600), 2.6);
    }

    #[test]
    fn wire_length_and_rectangles() {
        let w = Wire::new(crate::kit::MET2, 200, vec![pt(0, 0), pt(1000, 0), pt(1000, -500)]);
        assert_eq!(w.length(), 1500);
        assert_eq!(w.rects(), vec![Rect::new(-100, -100, 1100, 100), Rect::new(900, -600, 1100, 100)]);
    }

    #[test]
    fn mirrored_placement_keeps_the_outline() {
        let size = pt(10_000, 20_000);
        let p = Placement { cell: "c".into(), name: "x".into(), at: pt(100, 200), flip_x: true, flip_y: false };
        assert_eq!(place_point(&p, size, pt(0, 0)), pt(10_100, 200));
        assert_eq!(place_point(&p, size, pt(10_000, 20_000)), pt(100, 20_200));
        let q = Placement { flip_x: false, flip_y: true, ..p };
        assert_eq!(place_point(&q, size, pt(1_000, 5_000)), pt(1_100, 15_200));
    }
}
