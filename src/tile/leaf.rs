//! Leaf layouts read from Magic's GDS: outline, pin labels and the structs to copy.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStrans, GdsStruct};

use super::geom::{pt, Nm, Point, Rect};
use super::TileError;
use crate::kit::{self, Layer};

/// Magic writes a cell's FIXED_BBOX as a boundary on this layer.
const OUTLINE: Layer = Layer { layer: 235, datatype: 4 };

#[derive(Debug, Clone)]
pub struct Pin {
    pub metal: usize,
    /// the pin rectangle under the label (the label's point where Magic drew none)
    pub rect: Rect,
}

#[derive(Debug, Clone)]
pub struct Leaf {
    pub name: String,
    pub path: PathBuf,
    pub outline: Rect,
    pub pins: BTreeMap<String, Pin>,
    /// the leaf's struct and every struct it references
    pub structs: Vec<GdsStruct>,
}

impl Leaf {
    pub fn size(&self) -> Point {
        pt(self.outline.width(), self.outline.height())
    }

    pub fn pin(&self, name: &str) -> Result<&Pin, TileError> {
        self.pins.get(name).ok_or_else(|| {
            TileError(format!("{}: leaf {} has no pin label {name}", self.path.display(), self.name))
        })
    }
}

fn label_metal(layer: i16, datatype: i16) -> Option<usize> {
    kit::METALS
        .iter()
        .position(|m| m.label.layer == layer && m.label.datatype == datatype)
        .map(|index| index + 1)
}

fn pin_metal(layer: i16, datatype: i16) -> Option<usize> {
    kit::METALS
        .iter()
        .position(|m| m.pin.layer == layer && m.pin.datatype == datatype)
        .map(|index| index + 1)
}

/// Reads `cell` from `path` and checks that it carries every label in `needed`.
pub fn read(path: &Path, cell: &str, needed: &[&str]) -> Result<Leaf, TileError> {
    let fail = |what: String| TileError(format!("{}: {what}", path.display()));
    let meta = std::fs::metadata(path).map_err(|e| fail(format!("cannot read the leaf GDS ({e})")))?;
    if meta.len() == 0 {
        return Err(fail("the leaf GDS is empty".into()));
    }
    let library = GdsLibrary::load(path).map_err(|e| fail(format!("not a GDS library ({e:?})")))?;
    let db_unit = library.units.db_unit();
    if (db_unit - 1e-9).abs() > 1e-15 {
        return Err(fail(format!("database unit {db_unit} m, the tiler works in 1 nm")));
    }
    let by_name: BTreeMap<&str, &GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let top = by_name.get(cell).ok_or_else(|| fail(format!("no cell {cell} in the library")))?;

    let mut structs = Vec::new();
    collect(top, &by_name, &mut structs, path)?;

    let mut outline = None;
    let mut labels = Vec::new();
    let mut pin_rects = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let r = bounds(b.xy.iter().map(|p| pt(p.x as Nm, p.y as Nm)));
                if b.layer == OUTLINE.layer && b.datatype == OUTLINE.datatype {
                    outline = Some(r);
                } else if let Some(metal) = pin_metal(b.layer, b.datatype) {
                    pin_rects.push((metal, r));
                }
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(metal) = label_metal(t.layer, t.texttype) {
                    labels.push((t.string.clone(), metal, pt(t.xy.x as Nm, t.xy.y as Nm)));
                }
            }
            _ => {}
        }
    }
    let outline = match outline {
        Some(r) => r,
        None => extent(top, &by_name, path)?.ok_or_else(|| fail(format!("cell {cell} draws nothing")))?,
    };

    let mut pins = BTreeMap::new();
    for (name, metal, at) in labels {
        let rect = pin_rects
            .iter()
            .find(|(m, r)| *m == metal && r.x0 <= at.x && at.x <= r.x1 && r.y0 <= at.y && at.y <= r.y1)
            .map(|(_, r)| *r)
            .unwrap_or(Rect::new(at.x, at.y, at.x, at.y));
        pins.entry(name).or_insert(Pin { metal, rect });
    }
    let leaf = Leaf { name: cell.to_string(), path: path.to_path_buf(), outline, pins, structs };
    for name in needed {
        leaf.pin(name)?;
    }
    Ok(leaf)
}

fn collect(
    s: &GdsStruct,
    by_name: &BTreeMap<&str, &GdsStruct>,
    out: &mut Vec<GdsStruct>,
    path: &Path,
) -> Result<(), TileError> {
    if out.iter().any(|o| o.name == s.name) {
        return Ok(());
    }
    out.push(s.clone());
    for element in &s.elems {
        let name = match element {
            GdsElement::GdsStructRef(r) => &r.name,
            GdsElement::GdsArrayRef(r) => &r.name,
            _ => continue,
        };
        let child = by_name
            .get(name.as_str())
            .ok_or_else(|| TileError(format!("{}: {} references a missing cell {name}", path.display(), s.name)))?;
        collect(child, by_name, out, path)?;
    }
    Ok(())
}

fn bounds(points: impl Iterator<Item = Point>) -> Rect {
    let mut r: Option<Rect> = None;
    for p in points {
        let q = Rect::new(p.x, p.y, p.x, p.y);
        r = Some(r.map_or(q, |r| r.union(&q)));
    }
    r.unwrap_or(Rect::new(0, 0, 0, 0))
}

/// A point through a reference's transform: reflection about x, then rotation by a
/// multiple of 90 degrees, then the offset.
fn transform(p: Point, strans: &Option<GdsStrans>, offset: Point) -> Result<Point, String> {
    let (mut x, mut y) = (p.x, p.y);
    if let Some(s) = strans {
        if s.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) {
            return Err("a magnified reference".into());
        }
        if s.reflected {
            y = -y;
        }
        let angle = s.angle.unwrap_or(0.0);
        let quarter = (angle / 90.0).round();
        if (angle - quarter * 90.0).abs() > 1e-9 {
            return Err(format!("a reference rotated by {angle} degrees"));
        }
        for _ in 0..(quarter as i64).rem_euclid(4) {
            (x, y) = (-y, x);
        }
    }
    Ok(pt(x + offset.x, y + offset.y))
}

/// Bounding box of every boundary and path in the cell and below it.
fn extent(s: &GdsStruct, by_name: &BTreeMap<&str, &GdsStruct>, path: &Path) -> Result<Option<Rect>, TileError> {
    let mut r: Option<Rect> = None;
    let mut grow = |q: Rect| r = Some(r.map_or(q, |r: Rect| r.union(&q)));
    for element in &s.elems {
        match element {
            GdsElement::GdsBoundary(b) => grow(bounds(b.xy.iter().map(|p| pt(p.x as Nm, p.y as Nm)))),
            GdsElement::GdsPath(p) => {
                let half = p.width.unwrap_or(0).abs() as Nm / 2;
                let q = bounds(p.xy.iter().map(|p| pt(p.x as Nm, p.y as Nm)));
                grow(Rect { x0: q.x0 - half, y0: q.y0 - half, x1: q.x1 + half, y1: q.y1 + half });
            }
            GdsElement::GdsStructRef(reference) => {
                let child = by_name.get(reference.name.as_str()).ok_or_else(|| {
                    TileError(format!("{}: {} references a missing cell {}", path.display(), s.name, reference.name))
                })?;
                if let Some(c) = extent(child, by_name, path)? {
                    let offset = pt(reference.xy.x as Nm, reference.xy.y as Nm);
                    let a = transform(pt(c.x0, c.y0), &reference.strans, offset);
                    let b = transform(pt(c.x1, c.y1), &reference.strans, offset);
                    match (a, b) {
                        (Ok(a), Ok(b)) => grow(Rect::new(a.x, a.y, b.x, b.y)),
                        (Err(e), _) | (_, Err(e)) => {
                            return Err(TileError(format!("{}: {} holds {e}", path.display(), s.name)))
                        }
                    }
                }
            }
            GdsElement::GdsArrayRef(_) => {
                return Err(TileError(format!("{}: {} holds an array reference", path.display(), s.name)))
            }
            _ => {}
        }
    }
    Ok(r)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rotation_and_reflection() {
        let s = Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() });
        // reflect about x, then half a turn: a mirror about the y axis
        assert_eq!(transform(pt(3, 4), &s, pt(10, 0)).unwrap(), pt(7, 4));
        let r = Some(GdsStrans { angle: Some(90.0), ..Default::default() });
        assert_eq!(transform(pt(3, 4), &r, pt(0, 0)).unwrap(), pt(-4, 3));
        let odd = Some(GdsStrans { angle: Some(45.0), ..Default::default() });
        assert!(transform(pt(3, 4), &odd, pt(0, 0)).is_err());
    }
}
