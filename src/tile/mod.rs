//! The tiler: mpro4 drawn from its Magic leaves through gds21.
//!
//! The four stages sit as a 2 x 2 cluster at the centre, mirrored about both axes, with
//! the eight phase buses in the channel between the two columns (route.rs). Each stage's
//! tail lies outside it on the same row, and mpro_bias below the cluster on the centre
//! line. The tiler draws metal, labels and instances only: every via, tap and device
//! layer comes from a leaf.

pub mod cap;
pub mod geom;
pub mod leaf;
pub mod route;

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsProperty, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use self::geom::{pt, um, Nm, Placement, Point, Rect, Wire};
use self::leaf::Leaf;
use self::route::{Channel, Kind, PhaseLayout, Side, StageFrame, StageLevels, STUB_WIDTH};
use crate::kit::{self, Layer, MET1, MET2, MET3};

#[derive(Debug, Clone, PartialEq)]
pub struct TileError(pub String);

impl fmt::Display for TileError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for TileError {}

pub const CELL: &str = "mpro4";

/// The leaves and the pin labels the tiler connects to
pub const LEAVES: [(&str, &[&str]); 9] = [
    ("mpro_stage", &["vdd", "vss", "inp", "inn", "fp", "fn", "outp", "outn", "sm", "sf"]),
    ("mpro_tail", &["vdd", "vss", "vtail", "vctl", "vref", "sm", "sf"]),
    ("mpro_bias", &["vdd", "vss", "ibias", "vtail", "vref"]),
    ("mpro_via1", &[]),
    ("mpro_via2", &[]),
    ("mpro_via3", &[]),
    ("mpro_guard", &["vss"]),
    ("mpro_guardv", &["vss"]),
    ("mpro_dummy", &["vss"]),
];

/// Floorplan spacings, nm
const HALF_CHANNEL: Nm = 10_000;
/// from a stage's outer edge to its tail
const OUTER_CHANNEL: Nm = 5_000;
/// from the centre line to the tails' inner rows
const TAIL_GAP: Nm = 1_800;
/// between the two stage rows: their vss taps must keep 0.27 um (difftap.3), and the
/// tiler fills the gap with metal 1 and 2 to join the vss straps
const ROW_GAP: Nm = 400;
/// dummy strips above and below the cluster
const DUMMY_GAP: Nm = 1_000;
/// tail-to-ring and straps-to-ring clearance
const RING_GAP: Nm = 1_000;
const DC_WIDTH: Nm = 300;
const STRAP_WIDTH: Nm = 800;

pub struct Options {
    pub gds_dir: PathBuf,
    pub out: PathBuf,
    /// the trim's room for route capacitance on one phase node, fF
    pub room_ff: f64,
}

#[derive(Debug, Clone)]
pub struct RouteLength {
    pub name: String,
    pub kind: Kind,
    pub length: Nm,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub routes: Vec<RouteLength>,
    pub estimates: [cap::Estimate; 8],
    /// p beside n within 1 um on one layer, um, for the pairs p0/p4 .. p3/p7
    pub side_by_side: [f64; 4],
    pub room_ff: f64,
    pub outline: Rect,
    pub m4_levels: usize,
}

impl Report {
    pub fn area_um2(&self) -> f64 {
        um(self.outline.width()) * um(self.outline.height())
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        for kind in [Kind::Main, Kind::Forward] {
            let of_kind: Vec<&RouteLength> = self.routes.iter().filter(|r| r.kind == kind).collect();
            for r in &of_kind {
                out += &format!("tile: route {} {:.3} um\n", r.name, um(r.length));
            }
            let least = of_kind.iter().map(|r| r.length).min().unwrap_or(0);
            let most = of_kind.iter().map(|r| r.length).max().unwrap_or(0);
            out += &format!(
                "tile: {} routes {:.3} to {:.3} um ({:.2} %)\n",
                kind.name(),
                um(least),
                um(most),
                100.0 * (most - least) as f64 / least.max(1) as f64
            );
        }
        for (net, e) in self.estimates.iter().enumerate() {
            out += &format!(
                "tile: p{net} route estimate {:.2} fF ({:.1} um, ground {:.2} fF, coupling {:.2} fF), room {:.2} fF\n",
                e.total_ff(),
                e.length_um,
                e.ground_ff,
                e.coupling_ff,
                self.room_ff
            );
        }
        out += &format!("tile: {} stubs on metal 4\n", self.m4_levels);
        for (k, length) in self.side_by_side.iter().enumerate() {
            out += &format!("tile: p{k} beside p{} within 1 um for {length:.2} um\n", k + 4);
        }
        out += &format!(
            "tile: mpro4 {:.2} x {:.2} um, {:.0} um2\n",
            um(self.outline.width()),
            um(self.outline.height()),
            self.area_um2()
        );
        out
    }
}

/// Shapes of the top cell
#[derive(Default)]
struct Top {
    rects: Vec<(Layer, Rect)>,
    labels: Vec<(String, Layer, Point)>,
    places: Vec<Placement>,
}

impl Top {
    fn wire(&mut self, w: &Wire) {
        for r in w.rects() {
            self.rect(w.layer, r);
        }
    }

    fn rect(&mut self, layer: Layer, r: Rect) {
        if !self.rects.contains(&(layer, r)) {
            self.rects.push((layer, r));
        }
    }

    fn line(&mut self, layer: Layer, width: Nm, points: &[Point]) {
        self.wire(&Wire::new(layer, width, points.to_vec()));
    }

    fn via(&mut self, cell: &str, at: Point) {
        let n = self.places.len();
        self.places.push(Placement { cell: cell.into(), name: format!("v{n}"), at, flip_x: false, flip_y: false });
    }

    /// a via stack from metal `from` up to `to` (1 to 4)
    fn stack(&mut self, from: usize, to: usize, at: Point) {
        for level in from..to {
            self.via(["mpro_via1", "mpro_via2", "mpro_via3"][level - 1], at);
        }
    }

    fn pin(&mut self, name: &str, metal: usize, r: Rect) {
        let m = kit::metal(metal).expect("metal 1 to 5");
        self.rect(m.drawing, r);
        self.rect(m.pin, r);
        self.labels.push((name.to_string(), m.label, r.centre()));
    }
}

fn leaf_path(dir: &Path, cell: &str) -> PathBuf {
    dir.join(format!("{cell}.gds"))
}

/// Reads the leaves, draws mpro4, checks its routes and writes it.
pub fn tile(options: &Options) -> Result<Report, TileError> {
    let mut leaves: BTreeMap<&str, Leaf> = BTreeMap::new();
    for (cell, pins) in LEAVES {
        leaves.insert(cell, leaf::read(&leaf_path(&options.gds_dir, cell), cell, pins)?);
    }
    let (top, report) = draw(&leaves, options.room_ff)?;
    write(&options.out, &leaves, &top)?;
    Ok(report)
}

fn centre_y(leaf: &Leaf, pin: &str) -> Result<Nm, TileError> {
    Ok(leaf.pin(pin)?.rect.centre().y)
}

fn draw(leaves: &BTreeMap<&str, Leaf>, room_ff: f64) -> Result<(Top, Report), TileError> {
    let stage = &leaves["mpro_stage"];
    let tail = &leaves["mpro_tail"];
    let bias = &leaves["mpro_bias"];
    let (sw, sh) = (stage.size().x, stage.size().y);
    let (tw, th) = (tail.size().x, tail.size().y);
    let (bw, bh) = (bias.size().x, bias.size().y);
    let mut top = Top::default();

    // ---------------------------------------------------------------- stages
    // S0 top left as drawn, S1 mirrored about the vertical axis, S2 about both, S3 about
    // the horizontal one; outn faces the channel in every stage.
    let frames = [
        StageFrame { side: Side::Left, top: true, half_channel: HALF_CHANNEL, half_gap: ROW_GAP / 2, width: sw },
        StageFrame { side: Side::Right, top: true, half_channel: HALF_CHANNEL, half_gap: ROW_GAP / 2, width: sw },
        StageFrame { side: Side::Right, top: false, half_channel: HALF_CHANNEL, half_gap: ROW_GAP / 2, width: sw },
        StageFrame { side: Side::Left, top: false, half_channel: HALF_CHANNEL, half_gap: ROW_GAP / 2, width: sw },
    ];
    for (k, f) in frames.iter().enumerate() {
        let x = if f.side == Side::Left { -HALF_CHANNEL - sw } else { HALF_CHANNEL };
        let y = if f.top { ROW_GAP / 2 } else { -sh - ROW_GAP / 2 };
        top.places.push(Placement {
            cell: "mpro_stage".into(),
            name: format!("X{k}"),
            at: pt(x, y),
            flip_x: f.side == Side::Right,
            flip_y: !f.top,
        });
    }
    let levels = StageLevels {
        width: sw,
        out: centre_y(stage, "outp")?,
        inp: centre_y(stage, "inp")?,
        inn: centre_y(stage, "inn")?,
        fp: centre_y(stage, "fp")?,
        fn_: centre_y(stage, "fn")?,
    };
    if centre_y(stage, "outn")? != levels.out {
        return Err(TileError(format!("{}: outp and outn are not at one height", stage.path.display())));
    }

    // ---------------------------------------------------------------- phase routes
    let channel = Channel { frames, levels, order: [6, 7, 2, 3, 1, 0, 5, 4] };
    let phase = channel.equalize()?;
    let report_routes = check_routes(&phase)?;
    let estimates = estimate(&phase);
    check_room(&estimates, room_ff)?;
    let side_by_side = cap::side_by_side(&net_wires(&phase), 1.0);
    for r in &phase.routes {
        for w in &r.wires {
            top.wire(w);
        }
    }
    for v in &phase.vias {
        top.via(v.cell, v.at);
    }
    for (net, pad) in &phase.pads {
        top.pin(&format!("p{net}"), 4, *pad);
    }

    // ---------------------------------------------------------------- tails
    // T0 beside S0 upside down, so that sm and sf face the centre line; the others mirror it.
    let edge_x = HALF_CHANNEL + sw;
    let tail_x = edge_x + OUTER_CHANNEL;
    let mut tails = Vec::new();
    for k in 0..4 {
        let f = frames[k];
        let right = f.side == Side::Right;
        let x = if right { tail_x } else { -tail_x - tw };
        let y = if f.top { TAIL_GAP } else { -TAIL_GAP - th };
        let p = Placement { cell: "mpro_tail".into(), name: format!("XT{k}"), at: pt(x, y), flip_x: right, flip_y: f.top };
        top.places.push(p.clone());
        tails.push(p);
    }
    let tail_pin = |k: usize, name: &str| -> Result<Rect, TileError> {
        Ok(geom::place_rect(&tails[k], tail.size(), &tail.pin(name)?.rect))
    };
    let stage_side = |k: usize| if frames[k].side == Side::Right { 1 } else { -1 };

    // sm and sf: down (or up) out of the tail, along the gap between the tail rows, up
    // a column beside the stage and into its track at the outer edge
    for k in 0..4 {
        let s = stage_side(k);
        let v = if frames[k].top { 1 } else { -1 };
        for (index, name) in ["sm", "sf"].into_iter().enumerate() {
            let pin = tail_pin(k, name)?;
            let run_y = v * [1_200, 600][index];
            let column_x = s * (edge_x + [1_000, 2_000][index]);
            let track_y = v * centre_y(stage, name)?;
            let from = pt(pin.centre().x, if v > 0 { pin.y0 } else { pin.y1 });
            top.line(MET3, DC_WIDTH, &[from, pt(from.x, run_y)]);
            top.stack(2, 3, pt(from.x, run_y));
            top.line(MET2, STUB_WIDTH, &[pt(from.x, run_y), pt(column_x, run_y)]);
            top.stack(2, 3, pt(column_x, run_y));
            top.line(MET3, DC_WIDTH, &[pt(column_x, run_y), pt(column_x, track_y)]);
            top.stack(2, 3, pt(column_x, track_y));
            top.line(MET2, STUB_WIDTH, &[pt(column_x, track_y), pt(s * edge_x, track_y)]);
        }
    }

    // ---------------------------------------------------------------- bias
    let cluster_top = sh + ROW_GAP / 2;
    let cluster_bottom = -cluster_top;
    let dummy_h = leaves["mpro_dummy"].size().y;
    let vtail_run = cluster_bottom - DUMMY_GAP - dummy_h - 600;
    let bias_top = vtail_run - 800;
    let bias_place = Placement { cell: "mpro_bias".into(), name: "XB".into(), at: pt(-bw / 2, bias_top - bh), flip_x: false, flip_y: false };
    top.places.push(bias_place.clone());
    let bias_pin = |name: &str| -> Result<Rect, TileError> {
        Ok(geom::place_rect(&bias_place, bias.size(), &bias.pin(name)?.rect))
    };
    let bias_bottom = bias_top - bh;

    // vtail: a column beside each stage column, joined under the cluster, up into the bias
    let vtail_column = edge_x + 3_000;
    for k in 0..4 {
        let s = stage_side(k);
        let pin = tail_pin(k, "vtail")?;
        let y = pin.centre().y;
        let x_edge = if s > 0 { pin.x0 } else { pin.x1 };
        top.line(MET2, STUB_WIDTH, &[pt(x_edge, y), pt(s * vtail_column, y)]);
        top.stack(2, 3, pt(s * vtail_column, y));
    }
    let vtail_top = tail_pin(0, "vtail")?.centre().y;
    for s in [-1, 1] {
        top.line(MET3, DC_WIDTH, &[pt(s * vtail_column, vtail_top), pt(s * vtail_column, vtail_run)]);
    }
    top.line(MET3, DC_WIDTH, &[pt(-vtail_column, vtail_run), pt(vtail_column, vtail_run)]);
    let b = bias_pin("vtail")?;
    top.line(MET3, DC_WIDTH, &[pt(b.centre().x, b.y1), pt(b.centre().x, vtail_run)]);

    // vref and vctl: columns outside the tails, joined above them; vref comes up from
    // the bias through a column beside the right stage column
    let tail_outer = tail_x + tw;
    let vref_column = tail_outer + 1_500;
    let vctl_column = tail_outer + 2_300;
    let tails_top = TAIL_GAP + th;
    let vref_run = tails_top + 750;
    let vctl_run = tails_top + 1_550;
    for k in 0..4 {
        let s = stage_side(k);
        let vref = tail_pin(k, "vref")?;
        let vctl = tail_pin(k, "vctl")?;
        let x_edge = if s > 0 { vref.x1 } else { vref.x0 };
        top.line(MET3, DC_WIDTH, &[pt(x_edge, vref.centre().y), pt(s * vref_column, vref.centre().y)]);
        top.line(MET2, STUB_WIDTH, &[pt(x_edge, vctl.centre().y), pt(s * vctl_column, vctl.centre().y)]);
        top.stack(2, 3, pt(s * vctl_column, vctl.centre().y));
    }
    let low = tail_pin(3, "vref")?.centre().y;
    for s in [-1, 1] {
        top.line(MET3, DC_WIDTH, &[pt(s * vref_column, low), pt(s * vref_column, vref_run)]);
        top.line(MET3, DC_WIDTH, &[pt(s * vctl_column, low), pt(s * vctl_column, vctl_run)]);
    }
    top.line(MET3, DC_WIDTH, &[pt(-vref_column, vref_run), pt(vref_column, vref_run)]);
    top.line(MET3, DC_WIDTH, &[pt(-vctl_column, vctl_run), pt(vctl_column, vctl_run)]);
    let b = bias_pin("vref")?;
    let bias_vref_column = edge_x + 4_000;
    let via_at = pt(b.x1 + 400, b.centre().y);
    top.line(MET2, STUB_WIDTH, &[pt(b.centre().x, b.centre().y), via_at]);
    top.stack(2, 3, via_at);
    top.line(MET3, DC_WIDTH, &[via_at, pt(bias_vref_column, via_at.y), pt(bias_vref_column, vref_run)]);

    // ---------------------------------------------------------------- supplies
    let top_strap = tails_top + 350;
    let bottom_strap = bias_bottom - 1_400;
    // the top and bottom straps join outside the vctl columns
    let vdd_column = tail_outer + 3_100;
    let ring_inner_x = vdd_column + STRAP_WIDTH / 2 + RING_GAP;
    let ring_inner_top = vctl_run + DC_WIDTH / 2 + RING_GAP;
    let ring_inner_bottom = bottom_strap - STRAP_WIDTH / 2 - RING_GAP;
    let guard = leaves["mpro_guard"].size();
    let (guard_len, guard_w) = (guard.x, guard.y);
    let columns = ((2 * ring_inner_x + 2 * guard_w) as f64 / guard_len as f64).ceil() as Nm;
    let ring_width = columns * guard_len;
    let rows = ((ring_inner_top - ring_inner_bottom) as f64 / guard_len as f64).ceil() as Nm;
    let ring_height = rows * guard_len + 2 * guard_w;
    // the spare length of the whole segments split above and below
    let spare = rows * guard_len - (ring_inner_top - ring_inner_bottom);
    let ring_y0 = ring_inner_bottom - guard_w - spare / 2;
    let ring_y0 = ring_y0 - ring_y0.rem_euclid(5);
    let ring = Rect::new(-ring_width / 2, ring_y0, ring_width / 2, ring_y0 + ring_height);

    for y in [top_strap, bottom_strap] {
        top.line(MET2, STRAP_WIDTH, &[pt(ring.x0 + guard_w + 200, y), pt(ring.x1 - guard_w - 200, y)]);
    }
    for s in [-1, 1] {
        top.line(MET2, STRAP_WIDTH, &[pt(s * vdd_column, bottom_strap), pt(s * vdd_column, top_strap)]);
    }
    // stage vdd: a strap from each stage's outer end to the top or bottom strap
    for k in 0..4 {
        let s = stage_side(k);
        let x = s * (edge_x - 700);
        let (from, to) = if frames[k].top { (cluster_top - 240, top_strap) } else { (cluster_bottom + 240, bottom_strap) };
        top.line(MET2, 1_000, &[pt(x, from), pt(x, to)]);
    }
    // tails' vdd by metal 1 and a via, vss by metal 1 to the ring
    for k in 0..4 {
        let s = stage_side(k);
        let vdd = tail_pin(k, "vdd")?;
        let strap = if frames[k].top { top_strap } else { bottom_strap };
        let x = vdd.centre().x;
        top.line(MET1, 500, &[pt(x, vdd.centre().y), pt(x, strap)]);
        top.stack(1, 2, pt(x, strap));
        let vss = tail_pin(k, "vss")?;
        let ring_x = if s > 0 { ring.x1 - guard_w / 2 } else { ring.x0 + guard_w / 2 };
        top.line(MET1, 230, &[pt(vss.centre().x, vss.centre().y), pt(ring_x, vss.centre().y)]);
    }
    // stage vss at the centre line, joined across the row gap and out to the ring
    let strip = centre_y(stage, "vss")? + stage.pin("vss")?.rect.height() / 2 + ROW_GAP / 2;
    for s in [-1, 1] {
        for layer in [MET1, MET2] {
            top.rect(layer, Rect::new(s * HALF_CHANNEL, -strip, s * edge_x, strip));
        }
    }
    top.line(MET1, 600, &[pt(ring.x0 + guard_w / 2, 0), pt(-edge_x + 100, 0)]);
    top.line(MET1, 600, &[pt(edge_x - 100, 0), pt(ring.x1 - guard_w / 2, 0)]);
    // bias: vdd left and down to the strap, vss down to the ring
    let vdd = bias_pin("vdd")?;
    let x_vdd = bias_place.at.x - 1_200;
    top.line(MET1, 500, &[pt(vdd.centre().x, vdd.centre().y), pt(x_vdd, vdd.centre().y), pt(x_vdd, bottom_strap)]);
    top.stack(1, 2, pt(x_vdd, bottom_strap));
    let vss = bias_pin("vss")?;
    top.line(MET1, 500, &[pt(vss.centre().x, vss.centre().y), pt(vss.centre().x, ring.y0 + guard_w / 2)]);

    // ---------------------------------------------------------------- dummies and ring
    let dummy = leaves["mpro_dummy"].size();
    let strips = (2 * edge_x + dummy.x - 1) / dummy.x;
    let strip_x0 = -(strips * dummy.x) / 2;
    for (index, flip) in [false, true].into_iter().enumerate() {
        let y = if flip { cluster_bottom - DUMMY_GAP - dummy.y } else { cluster_top + DUMMY_GAP };
        for i in 0..strips {
            top.places.push(Placement {
                cell: "mpro_dummy".into(),
                name: format!("XD{index}_{i}"),
                at: pt(strip_x0 + i * dummy.x, y),
                flip_x: false,
                flip_y: flip,
            });
        }
        // tie the strip's bar to the ring at both ends
        let bar_y = if flip { y + 115 } else { y + dummy.y - 115 };
        let ring_y = if flip { ring.y0 + guard_w / 2 } else { ring.y1 - guard_w / 2 };
        for x in [strip_x0 + 250, -strip_x0 - 250] {
            top.line(MET1, 500, &[pt(x, bar_y), pt(x, ring_y)]);
        }
    }
    for i in 0..columns {
        for (index, y) in [ring.y0, ring.y1 - guard_w].into_iter().enumerate() {
            top.places.push(Placement {
                cell: "mpro_guard".into(),
                name: format!("XG{index}_{i}"),
                at: pt(ring.x0 + i * guard_len, y),
                flip_x: false,
                flip_y: false,
            });
        }
    }
    for j in 0..rows {
        for (index, x) in [ring.x0, ring.x1 - guard_w].into_iter().enumerate() {
            top.places.push(Placement {
                cell: "mpro_guardv".into(),
                name: format!("XGV{index}_{j}"),
                at: pt(x, ring.y0 + guard_w + j * guard_len),
                flip_x: false,
                flip_y: false,
            });
        }
    }

    // ---------------------------------------------------------------- pins
    top.pin("vdd", 2, Rect::new(ring.x0, top_strap - STRAP_WIDTH / 2, ring.x0 + 2_000, top_strap + STRAP_WIDTH / 2));
    top.line(MET2, STRAP_WIDTH, &[pt(ring.x0 + 1_000, top_strap), pt(ring.x0 + guard_w + 200, top_strap)]);
    top.pin("vss", 1, Rect::new(ring.x0, -300, ring.x0 + guard_w, 300));
    let b = bias_pin("ibias")?;
    let ibias_via = pt(b.x0 - 500, b.centre().y);
    top.line(MET2, STUB_WIDTH, &[pt(b.centre().x, b.centre().y), ibias_via]);
    top.stack(2, 3, ibias_via);
    top.line(MET3, DC_WIDTH, &[ibias_via, pt(ibias_via.x, ring.y0 + 500)]);
    top.pin("ibias", 3, Rect::new(ibias_via.x - 200, ring.y0, ibias_via.x + 200, ring.y0 + 600));
    top.line(MET3, DC_WIDTH, &[pt(-vctl_column, vctl_run), pt(-vctl_column, ring.y1 - 500)]);
    top.pin("vctl", 3, Rect::new(-vctl_column - 200, ring.y1 - 600, -vctl_column + 200, ring.y1));

    let report = Report {
        routes: report_routes,
        estimates,
        side_by_side,
        room_ff,
        outline: ring,
        m4_levels: phase.m4_levels.len(),
    };

    // origin at the ring's lower left corner
    let (dx, dy) = (-ring.x0, -ring.y0);
    for (_, r) in top.rects.iter_mut() {
        *r = r.shifted(dx, dy);
    }
    for (_, _, p) in top.labels.iter_mut() {
        *p = pt(p.x + dx, p.y + dy);
    }
    for p in top.places.iter_mut() {
        p.at = pt(p.at.x + dx, p.at.y + dy);
    }
    let report = Report { outline: ring.shifted(dx, dy), ..report };
    Ok((top, report))
}


fn route_name(net: usize, kind: Kind) -> String {
    format!("{}_p{net}", kind.name())
}

fn check_routes(phase: &PhaseLayout) -> Result<Vec<RouteLength>, TileError> {
    let mut out = Vec::new();
    for kind in [Kind::Main, Kind::Forward] {
        let lengths: Vec<(String, Nm)> = phase
            .routes
            .iter()
            .filter(|r| r.kind == kind)
            .map(|r| (route_name(r.net, kind), r.length()))
            .collect();
        route::check_equal(&lengths, kind.name())?;
        out.extend(lengths.into_iter().map(|(name, length)| RouteLength { name, kind, length }));
    }
    Ok(out)
}

/// The tiler refuses to write a net whose route estimate exceeds the trim's room.
pub fn check_room(estimates: &[cap::Estimate; 8], room_ff: f64) -> Result<(), TileError> {
    for (net, e) in estimates.iter().enumerate() {
        if !(e.total_ff() <= room_ff) {
            return Err(TileError(format!(
                "net p{net}: the routes' estimated {:.2} fF exceed the trim's room of {:.2} fF",
                e.total_ff(),
                room_ff
            )));
        }
    }
    Ok(())
}

fn net_wires(phase: &PhaseLayout) -> [Vec<Wire>; 8] {
    let mut nets: [Vec<Wire>; 8] = Default::default();
    for r in &phase.routes {
        for w in &r.wires {
            if !nets[r.net].contains(w) {
                nets[r.net].push(w.clone());
            }
        }
    }
    nets
}

fn estimate(phase: &PhaseLayout) -> [cap::Estimate; 8] {
    cap::estimate(&net_wires(phase))
}

// ---------------------------------------------------------------- GDS

fn fixed_dates() -> GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(1970, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: date, accessed: date }
}

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: points.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

fn reference(p: &Placement, leaves: &BTreeMap<&str, Leaf>) -> Result<GdsElement, TileError> {
    let leaf = leaves.get(p.cell.as_str()).ok_or_else(|| TileError(format!("no leaf {}", p.cell)))?;
    let size = leaf.size();
    // Via leaves are placed by their centre; the others by their outline's corner.
    let centred = p.cell.starts_with("mpro_via");
    let origin = if centred {
        p.at
    } else {
        let o = leaf.outline;
        let x = if p.flip_x { p.at.x + size.x + o.x0 } else { p.at.x - o.x0 };
        let y = if p.flip_y { p.at.y + size.y + o.y0 } else { p.at.y - o.y0 };
        pt(x, y)
    };
    let strans = match (p.flip_x, p.flip_y) {
        (false, false) => None,
        (false, true) => Some(GdsStrans { reflected: true, ..Default::default() }),
        (true, false) => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
        (true, true) => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
    };
    // Magic takes property 61 of a reference as the instance's name, so the extracted
    // block keeps the schematic's X0..X3, XT0..XT3 and XB.
    let properties = if p.cell.starts_with("mpro_via") {
        Vec::new()
    } else {
        vec![GdsProperty { attr: 61, value: p.name.clone() }]
    };
    Ok(GdsElement::GdsStructRef(GdsStructRef {
        name: p.cell.clone(),
        xy: GdsPoint::new(origin.x as i32, origin.y as i32),
        strans,
        properties,
        ..Default::default()
    }))
}

fn write(path: &Path, leaves: &BTreeMap<&str, Leaf>, top: &Top) -> Result<(), TileError> {
    let mut library = GdsLibrary::new(CELL);
    library.units = GdsUnits::new(0.001, 1e-9);
    library.dates = fixed_dates();
    let mut names: BTreeMap<String, GdsStruct> = BTreeMap::new();
    for leaf in leaves.values() {
        for s in &leaf.structs {
            if let Some(seen) = names.get(&s.name) {
                if seen.elems != s.elems {
                    return Err(TileError(format!("two leaves hold different cells named {}", s.name)));
                }
                continue;
            }
            let mut s = s.clone();
            s.dates = fixed_dates();
            names.insert(s.name.clone(), s);
        }
    }
    let mut cell = GdsStruct::new(CELL);
    cell.dates = fixed_dates();
    for p in &top.places {
        cell.elems.push(reference(p, leaves)?);
    }
    for (layer, r) in &top.rects {
        cell.elems.push(boundary(*layer, r));
    }
    for (text, layer, at) in &top.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.clone(),
            layer: layer.layer,
            texttype: layer.datatype,
            xy: GdsPoint::new(at.x as i32, at.y as i32),
            ..Default::default()
        }));
    }
    library.structs = names.into_values().collect();
    library.structs.push(cell);
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| TileError(format!("{}: {e}", dir.display())))?;
    }
    library.save(path).map_err(|e| TileError(format!("{}: cannot write ({e:?})", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("veering_tile_{}_{name}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    /// a leaf with an outline and labelled metal 2 pins
    fn leaf_gds(path: &Path, cell: &str, pins: &[&str]) {
        let mut s = GdsStruct::new(cell);
        s.elems.push(boundary(Layer { layer: 235, datatype: 4 }, &Rect::new(0, 0, 10_000, 20_000)));
        for (k, name) in pins.iter().enumerate() {
            let r = Rect::new(0, 1_000 * k as Nm, 300, 1_000 * k as Nm + 260);
            s.elems.push(boundary(kit::MET2, &r));
            s.elems.push(boundary(kit::MET2_PIN, &r));
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: name.to_string(),
                layer: kit::MET2_LABEL.layer,
                texttype: kit::MET2_LABEL.datatype,
                xy: GdsPoint::new(150, r.centre().y as i32),
                ..Default::default()
            }));
        }
        let mut library = GdsLibrary::new("leaf");
        library.units = GdsUnits::new(0.001, 1e-9);
        library.dates = fixed_dates();
        s.dates = fixed_dates();
        library.structs.push(s);
        library.save(path).unwrap();
    }

    #[test]
    fn a_leaf_is_read_with_its_outline_and_pins() {
        let path = scratch("good").join("mpro_bias.gds");
        leaf_gds(&path, "mpro_bias", &["vdd", "vss", "ibias", "vtail", "vref"]);
        let leaf = leaf::read(&path, "mpro_bias", &["vdd", "vss", "ibias", "vtail", "vref"]).unwrap();
        assert_eq!(leaf.outline, Rect::new(0, 0, 10_000, 20_000));
        assert_eq!(leaf.pin("ibias").unwrap().rect, Rect::new(0, 2_000, 300, 2_260));
        assert_eq!(leaf.pin("ibias").unwrap().metal, 2);
    }

    #[test]
    fn a_missing_empty_or_garbled_leaf_fails_naming_the_file() {
        let dir = scratch("bad");
        let missing = dir.join("mpro_tail.gds");
        let _ = std::fs::remove_file(&missing);
        let empty = dir.join("empty.gds");
        std::fs::write(&empty, b"").unwrap();
        let garbled = dir.join("garbled.gds");
        std::fs::write(&garbled, b"\x00\x06\x00\x02\x00\x03not a gds library at all").unwrap();
        for path in [&missing, &empty, &garbled] {
            let e = leaf::read(path, "mpro_tail", &["vdd"]).unwrap_err();
            assert!(e.0.contains(&path.display().to_string()), "{e}");
        }
        assert!(leaf::read(&empty, "mpro_tail", &[]).unwrap_err().0.contains("empty"));
    }

    #[test]
    fn a_leaf_without_a_pin_or_the_cell_fails_naming_both() {
        let path = scratch("pin").join("mpro_tail.gds");
        leaf_gds(&path, "mpro_tail", &["vdd", "vss", "vtail", "vctl", "vref", "sm"]);
        let e = leaf::read(&path, "mpro_tail", &["vdd", "vss", "vtail", "vctl", "vref", "sm", "sf"]).unwrap_err();
        assert!(e.0.contains("mpro_tail.gds") && e.0.contains("pin label sf"), "{e}");
        let e = leaf::read(&path, "mpro_stage", &[]).unwrap_err();
        assert!(e.0.contains("no cell mpro_stage"), "{e}");
    }

    #[test]
    fn routes_just_past_the_room_are_refused() {
        let frame = |side, top| StageFrame { side, top, half_channel: HALF_CHANNEL, half_gap: ROW_GAP / 2, width: 9_980 };
        let channel = Channel {
            frames: [frame(Side::Left, true), frame(Side::Right, true), frame(Side::Right, false), frame(Side::Left, false)],
            levels: StageLevels { width: 9_980, out: 5_300, inp: 1_220, inn: 800, fp: 9_800, fn_: 9_380 },
            order: [6, 7, 2, 3, 1, 0, 5, 4],
        };
        let phase = channel.equalize().unwrap();
        assert_eq!(cap::side_by_side(&net_wires(&phase), 1.0), [0.0; 4], "p beside n");
        let estimates = estimate(&phase);
        let (net, most) = estimates
            .iter()
            .enumerate()
            .map(|(k, e)| (k, e.total_ff()))
            .max_by(|a, b| a.1.total_cmp(&b.1))
            .unwrap();
        assert!(check_room(&estimates, most).is_ok());
        let e = check_room(&estimates, most - 0.01).unwrap_err();
        assert!(e.0.contains(&format!("net p{net}")), "{e}");
        let mut garbled = estimates;
        garbled[2].coupling_ff = f64::NAN;
        assert!(check_room(&garbled, 100.0).is_err());
    }
}
