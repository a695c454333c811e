//! gm/ID tables of sky130_fd_pr__nfet_01v8: the sweep decks, their wrdata output,
//! the committed CSV tables and lookups in them.
//!
//! A table holds one corner and temperature. For each L, VDS and VSB it has a curve
//! over VGS; a lookup by gm/ID walks the curve's falling branch, from the peak of gm/ID
//! in weak inversion up to the highest VGS, and interpolates between the grid's VDS and
//! VSB values.

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::fmt::number;
use crate::kit;

pub const DEVICE: &str = kit::NFET;
pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
pub const TEMPERATURES: [i32; 3] = [-40, 27, 85];
pub const LENGTHS: [f64; 5] = [0.15, 0.18, 0.25, 0.5, 1.0];
pub const VDS: [f64; 3] = [0.3, 0.6, 0.9];
pub const VSB: [f64; 4] = [0.0, 0.3, 0.6, 0.9];
pub const VGS_STEPS: usize = 180;
pub const VGS_STOP: f64 = 1.8;

/// Finger width of the sweep, um: the signed-off pair's (W 14, nf 4).
pub const WIDTH: f64 = 3.5;

pub const COLUMNS: [&str; 10] = [
    "l_um",
    "vgs_v",
    "vds_v",
    "vsb_v",
    "id_per_w_a_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "cgg_per_w_f_um",
    "cdd_per_w_f_um",
    "ft_hz",
];

/// Device vectors each sweep saves, after v(g), v(b) and v(d).
pub const VECTORS: [&str; 9] = [
    "id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd",
];

#[derive(Debug, Clone, PartialEq)]
pub struct GmidError(pub String);

impl fmt::Display for GmidError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for GmidError {}

fn fail<T>(message: String) -> Result<T, GmidError> {
    Err(GmidError(message))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub l: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_w: f64,
    pub cdd_w: f64,
    pub ft: f64,
}

impl Row {
    fn values(&self) -> [f64; 10] {
        [
            self.l, self.vgs, self.vds, self.vsb, self.id_w, self.gm_id, self.gds_id,
            self.cgg_w, self.cdd_w, self.ft,
        ]
    }

    fn from_values(v: [f64; 10]) -> Row {
        Row {
            l: v[0],
            vgs: v[1],
            vds: v[2],
            vsb: v[3],
            id_w: v[4],
            gm_id: v[5],
            gds_id: v[6],
            cgg_w: v[7],
            cdd_w: v[8],
            ft: v[9],
        }
    }
}

/// n40, 27, 85: the temperature as it appears in a file name.
pub fn temperature_tag(temperature: i32) -> String {
    if temperature < 0 {
        format!("n{}", -temperature)
    } else {
        temperature.to_string()
    }
}

pub fn table_name(corner: &str, temperature: i32) -> String {
    format!("nfet_01v8_{corner}_{}.csv", temperature_tag(temperature))
}

pub fn vector_name(quantity: &str) -> String {
    format!("@m.xm1.m{DEVICE}[{quantity}]")
}

pub fn sweep_file(vds_index: usize) -> String {
    format!("sweep_vds{vds_index}.txt")
}

/// ngspice deck for one corner, temperature and L: a DC sweep of VGS and VSB at each
/// VDS, each written to its own wrdata file.
pub fn deck(corner: &str, temperature: i32, length: f64, models: &str) -> String {
    let mut vectors = vec!["v(g)".to_string(), "v(b)".to_string(), "v(d)".to_string()];
    vectors.extend(VECTORS.iter().map(|q| vector_name(q)));
    let vectors = vectors.join(" ");
    let vsb_stop = VSB[VSB.len() - 1];
    let vsb_step = VSB[1] - VSB[0];

    let mut text = format!(
        "* gm/ID sweep of {DEVICE}, {corner}, {temperature} C, L {length} um (written by veering gmid)\n\
         .lib {models} {corner}\n\
         .temp {temperature}\n\
         .options gmin=1e-15\n\
         XM1 d g 0 b {DEVICE} W={WIDTH} L={length} nf=1\n\
         vd d 0 {vds}\n\
         vg g 0 0\n\
         vb b 0 0\n\
         .control\n\
         set wr_singlescale\n\
         save {vectors}\n",
        vds = VDS[0]
    );
    for (k, vds) in VDS.iter().enumerate() {
        text += &format!(
            "alter vd dc = {vds}\n\
             dc vg 0 {VGS_STOP} {step} vb 0 -{vsb_stop} -{vsb_step}\n\
             wrdata {file} {vectors}\n\
             destroy all\n",
            step = VGS_STOP / VGS_STEPS as f64,
            file = sweep_file(k),
        );
    }
    text += "echo gmid sweep done\n.endc\n.end\n";
    text
}

/// Numbers of one wrdata file (set wr_singlescale: one scale column, then the vectors).
pub fn parse_wrdata(text: &str, columns: usize, source: &str) -> Result<Vec<Vec<f64>>, GmidError> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        let Ok(fields) = fields else {
            return fail(format!("{source} line {}: not numbers: {line:?}", index + 1));
        };
        if fields.len() != columns {
            return fail(format!(
                "{source} line {}: {} columns, expected {columns}",
                index + 1,
                fields.len()
            ));
        }
        if fields.iter().any(|v| !v.is_finite()) {
            return fail(format!("{source} line {}: a value is not finite", index + 1));
        }
        rows.push(fields);
    }
    if rows.is_empty() {
        return fail(format!("{source}: no data"));
    }
    Ok(rows)
}

/// Table rows from one sweep file. Capacitances add the overlaps (cgso, cgdo, cgbo) and
/// the drain junction (capbd) to ngspice's intrinsic cgg and cdd, which leave them out.
pub fn rows_from_sweep(length: f64, vds: f64, data: &[Vec<f64>], source: &str) -> Result<Vec<Row>, GmidError> {
    let expected = (VGS_STEPS + 1) * VSB.len();
    if data.len() != expected {
        return fail(format!("{source}: {} rows, expected {expected}", data.len()));
    }
    let width = WIDTH;
    let mut rows = Vec::with_capacity(data.len());
    for (index, d) in data.iter().enumerate() {
        // scale, v(g), v(b), v(d), then VECTORS in order
        let (vgs, vsb, vd) = (d[1], -d[2], d[3]);
        let [id, gm, gds, cgg, cgso, cgdo, cgbo, cdd, capbd] =
            [d[4], d[5], d[6], d[7], d[8], d[9], d[10], d[11], d[12]];
        if (vd - vds).abs() > 1e-9 {
            return fail(format!("{source} row {}: VDS {vd}, expected {vds}", index + 1));
        }
        if id <= 0.0 {
            return fail(format!("{source} row {}: drain current {id} A is not positive", index + 1));
        }
        let gate = cgg + cgso + cgdo + cgbo;
        rows.push(Row {
            l: length,
            vgs: round_to(vgs, 1e-6),
            vds,
            vsb: round_to(vsb, 1e-6),
            id_w: id / width,
            gm_id: gm / id,
            gds_id: gds / id,
            cgg_w: gate / width,
            cdd_w: (cdd + cgdo + capbd) / width,
            ft: gm / (2.0 * std::f64::consts::PI * gate),
        });
    }
    Ok(rows)
}

fn round_to(value: f64, quantum: f64) -> f64 {
    let r = (value / quantum).round() * quantum;
    if r == 0.0 {
        0.0
    } else {
        r
    }
}

pub fn table_text(header: &str, rows: &[Row]) -> String {
    let mut text = String::with_capacity(rows.len() * 90);
    for line in header.lines() {
        text += "# ";
        text += line;
        text += "\n";
    }
    text += &COLUMNS.join(",");
    text += "\n";
    for row in rows {
        let v = row.values();
        text += &format!("{},{},{},{}", number(v[0]), number(v[1]), number(v[2]), number(v[3]));
        for value in &v[4..] {
            text += &format!(",{value:.5e}");
        }
        text += "\n";
    }
    text
}

/// Grid key: L, VDS and VSB in nanometres and millivolts.
type Key = (i64, i64, i64);

fn key(l: f64, vds: f64, vsb: f64) -> Key {
    (
        (l * 1000.0).round() as i64,
        (vds * 1000.0).round() as i64,
        (vsb * 1000.0).round() as i64,
    )
}

/// Device figures at one gm/ID.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_w: f64,
    pub cdd_w: f64,
    pub ft: f64,
}

#[derive(Debug, Clone)]
pub struct Table {
    pub source: String,
    pub curves: BTreeMap<Key, Vec<Row>>,
}

impl Table {
    pub fn load(path: &Path) -> Result<Table, GmidError> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| GmidError(format!("{source}: cannot read the table ({e})")))?;
        Table::parse(&text, &source)
    }

    pub fn parse(text: &str, source: &str) -> Result<Table, GmidError> {
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
        let Some((index, header)) = lines.next() else {
            return fail(format!("{source}: empty table"));
        };
        if header.split(',').map(str::trim).ne(COLUMNS.iter().copied()) {
            return fail(format!(
                "{source} line {}: header is not {}",
                index + 1,
                COLUMNS.join(",")
            ));
        }

        let mut curves: BTreeMap<Key, Vec<Row>> = BTreeMap::new();
        for (index, line) in lines {
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != COLUMNS.len() {
                return fail(format!(
                    "{source} line {}: {} fields, expected {}",
                    index + 1,
                    fields.len(),
                    COLUMNS.len()
                ));
            }
            let mut values = [0.0; 10];
            for (slot, field) in values.iter_mut().zip(&fields) {
                match field.trim().parse::<f64>() {
                    Ok(v) if v.is_finite() => *slot = v,
                    _ => return fail(format!("{source} line {}: '{field}' is not a number", index + 1)),
                }
            }
            let row = Row::from_values(values);
            let curve = curves.entry(key(row.l, row.vds, row.vsb)).or_default();
            if let Some(last) = curve.last() {
                if row.vgs <= last.vgs {
                    return fail(format!("{source} line {}: VGS {} does not rise", index + 1, row.vgs));
                }
            }
            curve.push(row);
        }
        if curves.is_empty() {
            return fail(format!("{source}: no rows"));
        }
        Ok(Table {
            source: source.to_string(),
            curves,
        })
    }

    fn grid(&self, pick: impl Fn(&Key) -> i64) -> Vec<f64> {
        let mut values: Vec<i64> = self.curves.keys().map(pick).collect();
        values.sort_unstable();
        values.dedup();
        values.into_iter().map(|v| v as f64 / 1000.0).collect()
    }

    pub fn lengths(&self) -> Vec<f64> {
        self.grid(|k| k.0)
    }

    pub fn curve(&self, l: f64, vds: f64, vsb: f64) -> Result<&[Row], GmidError> {
        self.curves
            .get(&key(l, vds, vsb))
            .map(Vec::as_slice)
            .ok_or_else(|| {
                GmidError(format!(
                    "{}: no curve at L {l} um, VDS {vds} V, VSB {vsb} V",
                    self.source
                ))
            })
    }

    /// Figures at a gm/ID, interpolated between the grid's VDS and VSB values. L must be
    /// one of the table's.
    pub fn lookup(&self, l: f64, vds: f64, vsb: f64, gm_id: f64) -> Result<Point, GmidError> {
        self.blend(l, vds, vsb, |curve, source| on_curve(curve, gm_id, source))
    }

    /// Figures at a current density id/W (A/um), as lookup does for gm/ID.
    pub fn at_current(&self, l: f64, vds: f64, vsb: f64, id_w: f64) -> Result<Point, GmidError> {
        self.blend(l, vds, vsb, |curve, source| on_curve_by_current(curve, id_w, source))
    }

    fn blend(
        &self,
        l: f64,
        vds: f64,
        vsb: f64,
        at: impl Fn(&[Row], &str) -> Result<Point, GmidError>,
    ) -> Result<Point, GmidError> {
        let lengths = self.lengths();
        if !lengths.iter().any(|&x| (x - l).abs() < 1e-6) {
            return fail(format!(
                "{}: L {l} um is not in the table ({lengths:?})",
                self.source
            ));
        }
        let (vds_pair, vds_weight) = bracket(&self.grid(|k| k.1), vds, "VDS", &self.source)?;
        let (vsb_pair, vsb_weight) = bracket(&self.grid(|k| k.2), vsb, "VSB", &self.source)?;

        let mut blend: Option<Point> = None;
        let mut total = 0.0;
        for (d, wd) in [(vds_pair.0, 1.0 - vds_weight), (vds_pair.1, vds_weight)] {
            for (s, ws) in [(vsb_pair.0, 1.0 - vsb_weight), (vsb_pair.1, vsb_weight)] {
                let weight = wd * ws;
                if weight == 0.0 {
                    continue;
                }
                let p = at(self.curve(l, d, s)?, &self.source)?;
                total += weight;
                blend = Some(match blend {
                    None => scale(&p, weight),
                    Some(b) => add(&b, &scale(&p, weight)),
                });
            }
        }
        let b = blend.expect("a bracket has weight");
        Ok(Point {
            id_w: (b.id_w / total).exp(),
            ..scale(&b, 1.0 / total)
        })
    }
}

/// The figures are blended as they are, but id/W as its logarithm.
fn scale(p: &Point, w: f64) -> Point {
    Point {
        vgs: p.vgs * w,
        id_w: p.id_w * w,
        gm_id: p.gm_id * w,
        gds_id: p.gds_id * w,
        cgg_w: p.cgg_w * w,
        cdd_w: p.cdd_w * w,
        ft: p.ft * w,
    }
}

fn add(a: &Point, b: &Point) -> Point {
    Point {
        vgs: a.vgs + b.vgs,
        id_w: a.id_w + b.id_w,
        gm_id: a.gm_id + b.gm_id,
        gds_id: a.gds_id + b.gds_id,
        cgg_w: a.cgg_w + b.cgg_w,
        cdd_w: a.cdd_w + b.cdd_w,
        ft: a.ft + b.ft,
    }
}

/// Neighbours of a value on a grid and the weight of the upper one.
fn bracket(grid: &[f64], value: f64, name: &str, source: &str) -> Result<((f64, f64), f64), GmidError> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !(value >= first - 1e-9 && value <= last + 1e-9) {
        return fail(format!("{source}: {name} {value} V is outside the table ({first} to {last} V)"));
    }
    for pair in grid.windows(2) {
        if value <= pair[1] + 1e-9 {
            let weight = ((value - pair[0]) / (pair[1] - pair[0])).clamp(0.0, 1.0);
            return Ok(((pair[0], pair[1]), weight));
        }
    }
    Ok(((first, first), 0.0))
}

/// The falling branch of gm/ID: the longest run of falling values that ends at the
/// highest VGS. Deep in weak inversion gm/ID is flat to the table's six digits, so the
/// branch starts where two rows first tie.
pub fn falling_branch(curve: &[Row]) -> &[Row] {
    let mut start = curve.len().saturating_sub(1);
    while start > 0 && curve[start - 1].gm_id > curve[start].gm_id {
        start -= 1;
    }
    &curve[start..]
}

/// A point on one curve at a gm/ID; id/W is returned as its logarithm for blending.
fn on_curve(curve: &[Row], gm_id: f64, source: &str) -> Result<Point, GmidError> {
    let branch = falling_branch(curve);
    let (high, low) = (branch[0].gm_id, branch[branch.len() - 1].gm_id);
    let row = &branch[0];
    if !(gm_id <= high && gm_id >= low) {
        return fail(format!(
            "{source}: gm/ID {gm_id} /V is outside the table at L {} um, VDS {} V, VSB {} V ({low:.4} to {high:.4} /V)",
            row.l, row.vds, row.vsb
        ));
    }
    if branch.len() == 1 {
        return Ok(point_of(row, 0.0, row));
    }
    let upper = branch
        .iter()
        .position(|r| r.gm_id <= gm_id)
        .expect("gm/ID lies within the branch")
        .max(1);
    let (a, b) = (&branch[upper - 1], &branch[upper]);
    let t = (a.gm_id - gm_id) / (a.gm_id - b.gm_id);
    Ok(point_of(a, t, b))
}

/// A point on one curve at a current density; id/W rises with VGS over the whole curve.
fn on_curve_by_current(curve: &[Row], id_w: f64, source: &str) -> Result<Point, GmidError> {
    let (first, last) = (&curve[0], &curve[curve.len() - 1]);
    if !(id_w >= first.id_w && id_w <= last.id_w) {
        return fail(format!(
            "{source}: id/W {id_w:.4e} A/um is outside the table at L {} um, VDS {} V, VSB {} V ({:.4e} to {:.4e} A/um)",
            first.l, first.vds, first.vsb, first.id_w, last.id_w
        ));
    }
    let upper = curve.iter().position(|r| r.id_w >= id_w).expect("id/W lies within the curve").max(1);
    let (a, b) = (&curve[upper - 1], &curve[upper]);
    let t = if b.id_w > a.id_w { (id_w.ln() - a.id_w.ln()) / (b.id_w.ln() - a.id_w.ln()) } else { 0.0 };
    Ok(point_of(a, t, b))
}

fn point_of(a: &Row, t: f64, b: &Row) -> Point {
    let mix = |x: f64, y: f64| x + t * (y - x);
    Point {
        vgs: mix(a.vgs, b.vgs),
        id_w: mix(a.id_w.ln(), b.id_w.ln()),
        gm_id: mix(a.gm_id, b.gm_id),
        gds_id: mix(a.gds_id, b.gds_id),
        cgg_w: mix(a.cgg_w, b.cgg_w),
        cdd_w: mix(a.cdd_w, b.cdd_w),
        ft: mix(a.ft, b.ft),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // A made-up table: gm/ID falls from 25 to 5 /V as VGS goes 0.3 .. 0.7 V, id/W rises
    // by e each 0.1 V, and every figure moves with VDS and VSB so a blend shows.
    fn made_up() -> String {
        let mut rows = Vec::new();
        for l in [0.15, 0.5] {
            for vds in [0.3, 0.6] {
                for vsb in [0.0, 0.3] {
                    for k in 0..=4 {
                        let vgs = 0.3 + 0.1 * k as f64;
                        let shift = vds + vsb;
                        rows.push(Row {
                            l,
                            vgs: round_to(vgs, 1e-6),
                            vds,
                            vsb,
                            id_w: 1e-6 * (k as f64 + shift).exp(),
                            gm_id: 25.0 - 5.0 * k as f64 + shift,
                            gds_id: 0.1 * (1.0 + shift),
                            cgg_w: 1e-15 * (1.0 + shift),
                            cdd_w: 0.5e-15,
                            ft: 1e10 * (1.0 + k as f64),
                        });
                    }
                }
            }
        }
        table_text("made-up table for the tests", &rows)
    }

    fn table() -> Table {
        Table::parse(&made_up(), "made-up").unwrap()
    }

    #[test]
    fn round_trip() {
        let t = table();
        assert_eq!(t.curves.len(), 8);
        assert_eq!(t.lengths(), vec![0.15, 0.5]);
        assert_eq!(t.curve(0.5, 0.6, 0.3).unwrap().len(), 5);
    }

    #[test]
    fn lookup_on_grid_and_between_rows() {
        let t = table();
        let p = t.lookup(0.15, 0.3, 0.0, 15.3).unwrap();
        assert!((p.vgs - 0.5).abs() < 1e-12, "{p:?}");
        // the table keeps six significant digits
        assert!((p.id_w / (1e-6 * 2.3f64.exp()) - 1.0).abs() < 1e-5, "{p:?}");

        // halfway between rows: id/W is interpolated in its logarithm
        let p = t.lookup(0.15, 0.3, 0.0, 12.8).unwrap();
        assert!((p.vgs - 0.55).abs() < 1e-12, "{p:?}");
        assert!((p.id_w / (1e-6 * 2.8f64.exp()) - 1.0).abs() < 1e-5, "{p:?}");
        assert!((p.ft - 3.5e10).abs() < 1.0, "{p:?}");
    }

    #[test]
    fn lookup_blends_vds_and_vsb() {
        let t = table();
        // at VDS 0.45, VSB 0.15 every corner curve is at the same gm/ID offset
        let p = t.lookup(0.15, 0.45, 0.15, 15.6).unwrap();
        assert!((p.cgg_w - 1.6e-15).abs() < 1e-24, "{p:?}");
        assert!((p.gds_id - 0.16).abs() < 1e-12, "{p:?}");
    }

    #[test]
    fn lookup_by_current() {
        let t = table();
        // id/W = 1e-6 e^(k + 0.3) at VDS 0.3, VSB 0: k = 2.5 is halfway between rows
        let p = t.at_current(0.15, 0.3, 0.0, 1e-6 * 2.8f64.exp()).unwrap();
        assert!((p.vgs - 0.55).abs() < 1e-6, "{p:?}");
        assert!((p.gm_id - 12.8).abs() < 1e-4, "{p:?}");
        let top = 1e-6 * 4.3f64.exp();
        assert!(t.at_current(0.15, 0.3, 0.0, top * (1.0 - 1e-5)).is_ok());
        let e = t.at_current(0.15, 0.3, 0.0, top * (1.0 + 1e-5)).unwrap_err();
        assert!(e.0.contains("is outside the table"), "{e}");
    }

    #[test]
    fn just_inside_and_just_outside() {
        let t = table();
        // branch spans 5.3 .. 25.3 /V at VDS 0.3, VSB 0
        assert!(t.lookup(0.15, 0.3, 0.0, 25.3 - 1e-9).is_ok());
        assert!(t.lookup(0.15, 0.3, 0.0, 5.3 + 1e-9).is_ok());
        let high = t.lookup(0.15, 0.3, 0.0, 25.3 + 1e-6).unwrap_err();
        assert!(high.0.contains("gm/ID 25.300001 /V is outside"), "{high}");
        let low = t.lookup(0.15, 0.3, 0.0, 5.3 - 1e-6).unwrap_err();
        assert!(low.0.contains("is outside the table"), "{low}");

        assert!(t.lookup(0.15, 0.6, 0.3, 15.0).is_ok());
        let vds = t.lookup(0.15, 0.61, 0.0, 15.0).unwrap_err();
        assert!(vds.0.contains("VDS 0.61 V is outside the table (0.3 to 0.6 V)"), "{vds}");
        let vsb = t.lookup(0.15, 0.3, -0.01, 15.0).unwrap_err();
        assert!(vsb.0.contains("VSB -0.01 V is outside"), "{vsb}");
        let l = t.lookup(0.18, 0.3, 0.0, 15.0).unwrap_err();
        assert!(l.0.contains("L 0.18 um is not in the table"), "{l}");
    }

    #[test]
    fn branch_ends_at_the_highest_vgs() {
        let row = |vgs: f64, gm_id: f64| Row {
            l: 0.15,
            vgs,
            vds: 0.3,
            vsb: 0.0,
            id_w: 1e-6,
            gm_id,
            gds_id: 0.1,
            cgg_w: 1e-15,
            cdd_w: 1e-15,
            ft: 1e10,
        };
        // leakage keeps gm/ID low at the first rows, then it peaks and falls
        let curve = [row(0.0, 3.0), row(0.1, 20.0), row(0.2, 28.0), row(0.3, 22.0), row(0.4, 10.0)];
        let branch = falling_branch(&curve);
        assert_eq!(branch.len(), 3);
        assert_eq!(branch[0].gm_id, 28.0);

        // a rise or a tie ends the branch, seen from the high end
        let curve = [row(0.0, 28.0), row(0.1, 20.0), row(0.2, 21.0), row(0.3, 5.0)];
        let branch = falling_branch(&curve);
        assert_eq!(branch.len(), 2);
        assert_eq!(branch[0].gm_id, 21.0);
        let curve = [row(0.0, 28.0), row(0.1, 28.0), row(0.2, 21.0)];
        assert_eq!(falling_branch(&curve).len(), 2);
    }

    #[test]
    fn garbled_tables_fail_with_file_and_line() {
        let text = made_up();
        assert!(Table::parse("", "empty.csv").unwrap_err().0.contains("empty.csv: empty table"));
        assert!(Table::parse("# only a header line\n", "h.csv").unwrap_err().0.contains("empty table"));

        let bad_header = text.replace("gm_id_per_v", "gm_per_id");
        assert!(Table::parse(&bad_header, "t.csv").unwrap_err().0.contains("t.csv line 2: header"));

        let header_only: String = text.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(Table::parse(&header_only, "t.csv").unwrap_err().0.contains("no rows"));

        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[5] = lines[5].replacen(",", ",x", 1);
        let err = Table::parse(&lines.join("\n"), "t.csv").unwrap_err();
        assert!(err.0.contains("t.csv line 6: 'x"), "{err}");

        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[7] = lines[7].rsplit_once(',').unwrap().0.to_string();
        let err = Table::parse(&lines.join("\n"), "t.csv").unwrap_err();
        assert!(err.0.contains("t.csv line 8: 9 fields, expected 10"), "{err}");

        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines.swap(3, 4);
        let err = Table::parse(&lines.join("\n"), "t.csv").unwrap_err();
        assert!(err.0.contains("does not rise"), "{err}");

        let err = Table::load(Path::new("tests/cases/gmid/no_such_table.csv")).unwrap_err();
        assert!(err.0.contains("no_such_table.csv: cannot read"), "{err}");
    }

    #[test]
    fn wrdata_parsing() {
        assert_eq!(
            parse_wrdata(" 0 1 2\n 1 2 3\n", 3, "w").unwrap(),
            vec![vec![0.0, 1.0, 2.0], vec![1.0, 2.0, 3.0]]
        );
        assert!(parse_wrdata("", 3, "w").unwrap_err().0.contains("w: no data"));
        assert!(parse_wrdata("0 1\n", 3, "w").unwrap_err().0.contains("w line 1: 2 columns"));
        assert!(parse_wrdata("0 1 2\n0 x 2\n", 3, "w").unwrap_err().0.contains("w line 2: not numbers"));
        assert!(parse_wrdata("0 1 nan\n", 3, "w").unwrap_err().0.contains("not finite"));
    }

    #[test]
    fn sweep_rows_sum_the_capacitances() {
        let mut data = Vec::new();
        for vsb in VSB {
            for k in 0..=VGS_STEPS {
                let vgs = k as f64 * 0.01;
                // scale, v(g), v(b), v(d), id gm gds cgg cgso cgdo cgbo cdd capbd
                data.push(vec![
                    vgs, vgs, -vsb, 0.6, 1e-4, 1e-3, 1e-5, 2e-15, 0.5e-15, 0.5e-15, 0.0, 0.1e-15,
                    0.4e-15,
                ]);
            }
        }
        let rows = rows_from_sweep(0.15, 0.6, &data, "s").unwrap();
        let r = rows[VGS_STEPS + 2];
        assert_eq!((r.vsb, r.vgs), (0.3, 0.01));
        assert!((r.id_w - 1e-4 / WIDTH).abs() < 1e-18);
        assert!((r.gm_id - 10.0).abs() < 1e-12);
        assert!((r.cgg_w - 3e-15 / WIDTH).abs() < 1e-27);
        assert!((r.cdd_w - 1e-15 / WIDTH).abs() < 1e-27);
        assert!((r.ft - 1e-3 / (2.0 * std::f64::consts::PI * 3e-15)).abs() < 1.0);

        assert!(rows_from_sweep(0.15, 0.6, &data[1..], "s").unwrap_err().0.contains("rows, expected"));
        assert!(rows_from_sweep(0.15, 0.3, &data, "s").unwrap_err().0.contains("VDS 0.6, expected 0.3"));
        let mut dead = data.clone();
        dead[3][4] = 0.0;
        assert!(rows_from_sweep(0.15, 0.6, &dead, "s").unwrap_err().0.contains("not positive"));
    }

    #[test]
    fn names() {
        assert_eq!(table_name("ss", -40), "nfet_01v8_ss_n40.csv");
        assert_eq!(table_name("ff", 85), "nfet_01v8_ff_85.csv");
        let d = deck("tt", 27, 0.15, "MODELS");
        assert!(d.contains(".lib MODELS tt") && d.contains("L=0.15") && d.contains("wrdata sweep_vds2.txt"));
        assert!(d.contains("dc vg 0 1.8 0.01 vb 0 -0.9 -0.3"), "{d}");
    }
}
