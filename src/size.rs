//! The sizer: from a target frequency to the stage and tail of mpro4.
//!
//! The stage is a pair of nfet pairs on loads of long res_high_po_0p35 units with a
//! differential MIM trim, and the tail is the signed-off steering template scaled by
//! its unit count. For each tail size, in rising current, we pick the load length and
//! pair width that meet gain, swing and headroom at every grid point, then set the trim
//! so that the target sits in the middle of the predicted tuning range.

use std::collections::BTreeMap;
use std::f64::consts::{PI, SQRT_2};
use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::fmt::number;
use crate::gmid::{self, Table};
use crate::kit::{
    MIM_FF_PER_UM, MIM_FF_PER_UM2, MIM_MIN_UM, MIM_SPREAD, RES_BODY_HIGH, RES_BODY_LOW, RES_BODY_OHM_PER_UM,
    RES_BODY_TC_PER_K, RES_HEADS_HIGH, RES_HEADS_LOW, RES_HEADS_OHM, RES_HEADS_TC_PER_K, UNIT_CURRENT_UA,
};

#[derive(Debug, Clone, PartialEq)]
pub struct SizeError(pub String);

impl fmt::Display for SizeError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SizeError {}

fn fail<T>(message: String) -> Result<T, SizeError> {
    Err(SizeError(message))
}

/// designs/NAME/target.toml
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Target {
    pub name: String,
    pub f_target_ghz: f64,
    pub vdd: f64,
    pub stages: usize,
    /// Load on every phase pin, fF
    pub c_load_ff: f64,
    /// Route capacitance of every stage output, fF
    pub c_route_ff: f64,
    pub corners: Vec<String>,
    pub temperatures: Vec<i32>,
    pub supplies: Vec<f64>,
}

pub const DEFAULT_TARGET: &str = include_str!("../designs/mpro4/target.toml");

pub const SUPPLY_LOW: f64 = 1.62;
pub const SUPPLY_HIGH: f64 = 1.98;

impl Target {
    pub fn parse(text: &str, source: &str) -> Result<Target, SizeError> {
        let target: Target =
            toml::from_str(text).map_err(|e| SizeError(format!("{source}: {}", e.message())))?;
        target.check(source)?;
        Ok(target)
    }

    pub fn load(path: &Path) -> Result<Target, SizeError> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| SizeError(format!("{source}: cannot read the target ({e})")))?;
        Target::parse(&text, &source)
    }

    fn check(&self, source: &str) -> Result<(), SizeError> {
        let bad = |what: String| fail(format!("{source}: {what}"));
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return bad(format!("name '{}' must be letters, digits and _", self.name));
        }
        if !(self.f_target_ghz > 0.0 && self.f_target_ghz.is_finite()) {
            return bad(format!("f_target_ghz {} is not a positive frequency", self.f_target_ghz));
        }
        if self.stages != 4 {
            return bad(format!("stages {}: the tiler and benches take four stages only", self.stages));
        }
        for &v in self.supplies.iter().chain(std::iter::once(&self.vdd)) {
            if !(SUPPLY_LOW - 1e-9..=SUPPLY_HIGH + 1e-9).contains(&v) {
                return bad(format!(
                    "supply {v} V is outside the kit's 1.8 V range ({SUPPLY_LOW} to {SUPPLY_HIGH} V)"
                ));
            }
        }
        if self.supplies.is_empty() || self.temperatures.is_empty() || self.corners.is_empty() {
            return bad("the grid needs corners, temperatures and supplies".into());
        }
        if !self.corners.iter().any(|c| c == "tt") || !self.temperatures.contains(&27) {
            return bad("the grid must hold tt and 27 C, where the pair's width and the trim are set".into());
        }
        for c in &self.corners {
            if !gmid::CORNERS.contains(&c.as_str()) {
                return bad(format!("corner '{c}' has no gm/ID table (tt, ss, ff)"));
            }
        }
        for t in &self.temperatures {
            if !gmid::TEMPERATURES.contains(t) {
                return bad(format!("temperature {t} C has no gm/ID table (-40, 27, 85)"));
            }
        }
        if !(self.c_load_ff >= 0.0 && self.c_route_ff >= 0.0) {
            return bad("c_load_ff and c_route_ff must not be negative".into());
        }
        Ok(())
    }
}

// ---------------------------------------------------------------- template figures

/// The stage's layout template: four pair units a device, four load units a side.
pub const PAIR_UNITS: usize = 4;
pub const LOAD_UNITS: usize = 4;
pub const PAIR_L_UM: f64 = 0.15;

/// Extracted wiring of an output (Magic, signoff pex of the sized stage with its p and n
/// outputs balanced, trim 2.5 um: 14.3 fF on outp, 14.0 fF on outn, stage sign-off of
/// 2026-12-26). The hand-sized stage had 16.2 and 16.6 fF.
pub const C_WIRING_FF: f64 = 14.1;

/// The rest of an output's capacitance beyond the devices' own (table cgg and cdd and the
/// overlap's Miller share), the wiring, the trim, the load and the route: junction area
/// and what the device model leaves out. Fitted so that the sizer's f0 at alpha 0 equals
/// stage_ac's on the extracted hand-sized stage at tt, 27 C, 1.8 V (1.1175 GHz, stage
/// sign-off run of 2026-12-25).
pub const C_REST_FF: f64 = 30.1;

/// Gate-drain overlap of nfet_01v8, F/um: cgdo of a 3.5 um finger, 0.862 fF, at tt (ngspice
/// op of the kit's model).
pub const CGDO_F_PER_UM: f64 = 0.862e-15 / 3.5 * 1e-6;

/// The large-signal ring runs faster than x(alpha) f0 of the small-signal model, by a
/// share of the devices' part of C_L: the ring's rail over the model is
/// 1 + k (C_devices / C_L). k is fitted through the origin on three stages at tt, 27 C,
/// 1.8 V (the hand-sized stage, the sized one and the 1.6 GHz study, whose device shares
/// at alpha 0 are 0.369, 0.322 and 0.257): ring4's f_lo over stage_ac's f0 at alpha 0 is
/// 1.309, 1.269 and 1.226, and f_hi over x(a_hi) f0 at a_hi is 1.147, 1.122 and 1.110
/// (stage sign-off runs of 2026-12-25).
pub const RING_LO_PER_SHARE: f64 = 0.845;
pub const RING_HI_PER_SHARE: f64 = 0.343;

pub fn ring_over_model_lo(s: &AtAlpha) -> f64 {
    1.0 + RING_LO_PER_SHARE * s.c_devices_ff / s.c_total_ff
}

pub fn ring_over_model_hi(s: &AtAlpha) -> f64 {
    1.0 + RING_HI_PER_SHARE * s.c_devices_ff / s.c_total_ff
}

/// Tail: units of 25 uA from the bias, half of them steered (a_hi = 1/2). The steering
/// pair, its tail, the diodes and the PMOS mirrors are the settling design of the
/// signed-off tail ("mpro_stage and mpro_tail: hand sizing and measured figures",
/// section 9) and are carried over as they are.
///
/// The tail's layout template draws 28 units (14 fixed, 14 steered), so the tail current
/// is not searched yet.
pub const TAIL_UNITS: [usize; 1] = [28];
pub const A_HI_SHARE: f64 = 0.5;
/// The tail unit (nfet_01v8, W 2 L 0.5 at 25 uA) needs its VDSAT, taken as 2/(gm/ID) from
/// the tables, and 50 mV more at the pairs' source level.
pub const TAIL_UNIT_W_UM: f64 = 2.0;
pub const TAIL_UNIT_L_UM: f64 = 0.5;
pub const TAIL_VDS_MARGIN_V: f64 = 0.05;

// ---------------------------------------------------------------- rules

/// The pair runs at this gm/ID or more at a_hi.
pub const GM_ID_MIN: f64 = 13.0;

/// Gain at least 1.3 A_min, and 5 % more for the estimate's own error.
pub const GAIN_FACTOR: f64 = 1.3;
pub const GAIN_GUARD: f64 = 0.05;
/// The predicted tuning range must hold the target with 5 % to spare each side: the
/// prediction's f_lo at ff, -40 C, 1.98 V is 4 % above ring4's on the signed-off stage.
pub const REACH_MARGIN: f64 = 0.05;

/// The swing row's 400 mVpp plus 20 %.
pub const SWING_MIN_MVPP: f64 = 480.0;

pub const FINGER_W_UM: (f64, f64, f64) = (2.5, 5.0, 0.25);
pub const LOAD_L_UM: (f64, f64, f64) = (2.0, 10.0, 0.25);
pub const TRIM_STEP_UM: f64 = 0.05;
pub const TRIM_MAX_UM: f64 = 10.0;

fn steps((start, stop, step): (f64, f64, f64)) -> Vec<f64> {
    let n = ((stop - start) / step + 1e-9).floor() as usize;
    (0..=n).map(|k| ((start + k as f64 * step) * 1e6).round() / 1e6).collect()
}

// ---------------------------------------------------------------- passives

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Spread {
    Typical,
    High,
    Low,
}

/// The specification's corners pair slow devices with high passives and fast with low.
pub fn passive_spread(corner: &str) -> Spread {
    match corner {
        "ss" => Spread::High,
        "ff" => Spread::Low,
        _ => Spread::Typical,
    }
}

pub fn resistor_unit_ohm(l_um: f64, spread: Spread, temperature: f64) -> f64 {
    let (body, heads) = match spread {
        Spread::Typical => (0.0, 0.0),
        Spread::High => (RES_BODY_HIGH, RES_HEADS_HIGH),
        Spread::Low => (RES_BODY_LOW, RES_HEADS_LOW),
    };
    let dt = temperature - 27.0;
    RES_HEADS_OHM * (1.0 + heads) * (1.0 + RES_HEADS_TC_PER_K * dt)
        + RES_BODY_OHM_PER_UM * l_um * (1.0 + body) * (1.0 + RES_BODY_TC_PER_K * dt)
}

pub fn mim_ff(side_um: f64, spread: Spread) -> f64 {
    let k = match spread {
        Spread::Typical => 1.0,
        Spread::High => 1.0 + MIM_SPREAD,
        Spread::Low => 1.0 - MIM_SPREAD,
    };
    k * (MIM_FF_PER_UM2 * side_um * side_um + MIM_FF_PER_UM * 4.0 * side_um)
}

/// The least MIM side that gives c fF, typical.
pub fn mim_side_for(c_ff: f64) -> f64 {
    let p = MIM_FF_PER_UM * 4.0;
    (-p + (p * p + 4.0 * MIM_FF_PER_UM2 * c_ff).sqrt()) / (2.0 * MIM_FF_PER_UM2)
}

/// c_route_ff of a route-load file (layout/route_load.py --write), the mean load of the
/// drawn routes on a phase node, fF.
pub fn route_load_ff(path: &Path) -> Result<f64, SizeError> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| SizeError(format!("{source}: cannot read the route load ({e})")))?;
    route_load_from(&text, &source)
}

fn route_load_from(text: &str, source: &str) -> Result<f64, SizeError> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| SizeError(format!("{source}: {}", e.message())))?;
    let value = match table.get("c_route_ff") {
        Some(toml::Value::Float(v)) => *v,
        Some(toml::Value::Integer(v)) => *v as f64,
        Some(other) => return fail(format!("{source}: c_route_ff = {other} is not a number")),
        None => return fail(format!("{source}: no c_route_ff")),
    };
    if !(value.is_finite() && value >= 0.0) {
        return fail(format!("{source}: c_route_ff {value} is not a capacitance"));
    }
    Ok(value)
}

/// Route capacitance a phase node can take before the trim reaches Magic's least side, fF
/// at typical spread. The trim sits between outp and outn, so in the ring's differential
/// mode it loads each node with twice its value.
pub fn trim_room_ff(trim_side_um: f64) -> Result<f64, SizeError> {
    if !trim_side_um.is_finite() {
        return fail(format!("trim side {trim_side_um} um is not a size"));
    }
    if trim_side_um < MIM_MIN_UM {
        return fail(format!("trim side {trim_side_um} um is under the {MIM_MIN_UM} um Magic's generator draws"));
    }
    Ok(2.0 * (mim_ff(trim_side_um, Spread::Typical) - mim_ff(MIM_MIN_UM, Spread::Typical)))
}

// ---------------------------------------------------------------- the model

pub fn x_of(alpha: f64) -> f64 {
    1.0 + SQRT_2 * alpha / (1.0 - alpha)
}

pub fn a_min_of(alpha: f64) -> f64 {
    SQRT_2 / (1.0 - alpha)
}

// ---------------------------------------------------------------- one stage at one point

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub tail_units: usize,
    pub finger_w: f64,
    pub load_l: f64,
    pub trim_side: f64,
}

impl Stage {
    pub fn pair_w(&self) -> f64 {
        self.finger_w * PAIR_UNITS as f64
    }

    pub fn tail_current(&self) -> f64 {
        self.tail_units as f64 * UNIT_CURRENT_UA * 1e-6
    }

    pub fn a_hi(&self) -> f64 {
        A_HI_SHARE
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub corner: usize,
    pub temperature: i32,
    pub vdd: f64,
}

/// Small-signal figures of the stage at one alpha.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct AtAlpha {
    pub alpha: f64,
    pub gm_id: f64,
    pub vgs: f64,
    pub r_load: f64,
    pub r_eff: f64,
    pub gain: f64,
    pub c_devices_ff: f64,
    pub c_total_ff: f64,
    pub f0_ghz: f64,
    /// fT of the main pair's device at its bias. The plan's speed step, fT at least
    /// (C_L / C_gate) A f0, is an identity here (A f0 = gm / (2 pi C_L)), so fT is reported
    /// against the target frequency instead of checked.
    pub ft_ghz: f64,
}

#[derive(Debug)]
pub struct Tables {
    pub by_point: BTreeMap<(String, i32), Table>,
}

impl Tables {
    pub fn load(folder: &Path, corners: &[String], temperatures: &[i32]) -> Result<Tables, SizeError> {
        let mut by_point = BTreeMap::new();
        for c in corners {
            for &t in temperatures {
                let path = folder.join(gmid::table_name(c, t));
                let table = Table::load(&path).map_err(|e| SizeError(e.to_string()))?;
                by_point.insert((c.clone(), t), table);
            }
        }
        Ok(Tables { by_point })
    }

    fn get(&self, corner: &str, temperature: i32) -> &Table {
        &self.by_point[&(corner.to_string(), temperature)]
    }
}

/// One conducting device: its VGS and gm/ID with the source where VGS puts it. The drain
/// sits at the gate's common mode, so VDS = VGS. VDS and VSB are held inside the tables'
/// grid (0.3 .. 0.9 V and 0 .. 0.9 V); past its edge the nearest curve stands in.
fn device(table: &Table, w: f64, current: f64, gate: f64) -> Result<gmid::Point, SizeError> {
    let mut vgs = 0.9;
    for _ in 0..30 {
        let source = (gate - vgs).clamp(0.0, 0.9);
        let vds = (gate - source).clamp(0.3, 0.9);
        let point = table
            .at_current(PAIR_L_UM, vds, source, current / w)
            .map_err(|e| SizeError(e.to_string()))?;
        if (point.vgs - vgs).abs() < 1e-5 {
            return Ok(point);
        }
        vgs = point.vgs;
    }
    fail(format!(
        "{}: VGS did not settle in 30 steps for {:.1} uA in {w} um at a gate of {gate:.3} V",
        table.source,
        current * 1e6
    ))
}

pub fn at_alpha(
    stage: &Stage,
    target: &Target,
    tables: &Tables,
    point: &Point,
    alpha: f64,
) -> Result<AtAlpha, SizeError> {
    let corner = target.corners[point.corner].as_str();
    let table = tables.get(corner, point.temperature);
    let spread = passive_spread(corner);
    let r_load = resistor_unit_ohm(stage.load_l, spread, point.temperature as f64) / LOAD_UNITS as f64;
    let it = stage.tail_current();
    let w = stage.pair_w();
    let common = point.vdd - it * r_load / 2.0;

    // main and forward devices in balance
    let main = device(table, w, (1.0 - alpha) * it / 2.0, common)?;
    let forward = if alpha > 0.0 {
        Some(device(table, w, alpha * it / 2.0, common)?)
    } else {
        None
    };
    let mut gm = main.gm_id * (1.0 - alpha) * it / 2.0;
    let mut gds = main.gds_id * (1.0 - alpha) * it / 2.0;
    if let Some(f) = forward {
        gm += f.gm_id * alpha * it / 2.0;
        gds += f.gds_id * alpha * it / 2.0;
    }
    let r_eff = 1.0 / (1.0 / r_load + gds);
    let gain = gm * r_eff;

    // Each output carries two gates, the next stage's main pair and the forward pair two
    // stages on, each with its gate-drain overlap multiplied by that stage's gain, and
    // two drains. A forward device that carries no current shows its overlaps only.
    let off_gate = 2.0 * CGDO_F_PER_UM * 1e6;
    let c_gates = w * (main.cgg_w + forward.map_or(off_gate, |f| f.cgg_w));
    let c_miller = w * CGDO_F_PER_UM * 1e6 * gain;
    let c_drains = w * (main.cdd_w + forward.map_or(main.cdd_w, |f| f.cdd_w));
    let c_devices = (c_gates + c_miller + c_drains) * 1e15;
    let c_total = c_devices
        + C_WIRING_FF
        + C_REST_FF
        + target.c_load_ff
        + target.c_route_ff
        + 2.0 * mim_ff(stage.trim_side, spread);
    let f0 = 1.0 / (2.0 * PI * r_eff * c_total * 1e-15);
    Ok(AtAlpha {
        alpha,
        gm_id: main.gm_id,
        vgs: main.vgs,
        r_load,
        r_eff,
        gain,
        c_devices_ff: c_devices,
        ft_ghz: main.ft / 1e9,
        c_total_ff: c_total,
        f0_ghz: f0 / 1e9,
    })
}

/// The ring's figures at one grid point.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct PointFigures {
    pub corner: String,
    pub temp: i32,
    pub vdd: f64,
    pub r_load_ohm: f64,
    pub gain_a_lo: f64,
    pub gain_a_hi: f64,
    pub gain_needed_a_hi: f64,
    pub f0_a_lo_ghz: f64,
    pub f0_a_hi_ghz: f64,
    pub f_lo_ghz: f64,
    pub f_hi_ghz: f64,
    pub alpha_lock: Option<f64>,
    pub swing_mvpp: Option<f64>,
    pub headroom_v: f64,
    pub tail_vds_v: f64,
    pub ft_a_hi_ghz: f64,
}

/// Between the rails the factor moves with alpha, from its alpha 0 form to its a_hi form.
fn ring_over_model(s: &AtAlpha, a_hi: f64) -> f64 {
    let t = s.alpha / a_hi;
    (1.0 - t) * ring_over_model_lo(s) + t * ring_over_model_hi(s)
}

pub fn figures_at(
    stage: &Stage,
    target: &Target,
    tables: &Tables,
    point: &Point,
) -> Result<PointFigures, SizeError> {
    let a_hi = stage.a_hi();
    let lo = at_alpha(stage, target, tables, point, 0.0)?;
    let hi = at_alpha(stage, target, tables, point, a_hi)?;
    let f_lo = ring_over_model_lo(&lo) * lo.f0_ghz;
    let f_hi = ring_over_model_hi(&hi) * x_of(a_hi) * hi.f0_ghz;

    // lock alpha by bisection on the predicted ring frequency
    let f = target.f_target_ghz;
    let mut lock = None;
    if f >= f_lo && f <= f_hi {
        let (mut a, mut b) = (0.0, a_hi);
        let mut at_lock = lo;
        for _ in 0..40 {
            let m = 0.5 * (a + b);
            let s = at_alpha(stage, target, tables, point, m)?;
            if ring_over_model(&s, a_hi) * x_of(m) * s.f0_ghz < f {
                a = m;
            } else {
                b = m;
            }
            at_lock = s;
        }
        lock = Some((0.5 * (a + b), at_lock));
    }

    // swing: a fully switched tail into R_L in parallel with the pairs' own output
    // resistance, filtered by the stage pole the ring runs above
    let swing = lock.map(|(_, s)| {
        let x = f / s.f0_ghz;
        2.0 * stage.tail_current() * s.r_eff * (PI / (2.0 * x)).tanh() * 1e3
    });

    let corner = target.corners[point.corner].as_str();
    let unit = tables
        .get(corner, point.temperature)
        .at_current(TAIL_UNIT_L_UM, 0.3, 0.0, UNIT_CURRENT_UA * 1e-6 / TAIL_UNIT_W_UM)
        .map_err(|e| SizeError(e.to_string()))?;
    let tail_vds = 2.0 / unit.gm_id + TAIL_VDS_MARGIN_V;
    let headroom = point.vdd - stage.tail_current() * lo.r_load / 2.0 - lo.vgs - tail_vds;
    Ok(PointFigures {
        corner: target.corners[point.corner].clone(),
        temp: point.temperature,
        vdd: point.vdd,
        r_load_ohm: lo.r_load,
        gain_a_lo: lo.gain,
        gain_a_hi: hi.gain,
        gain_needed_a_hi: GAIN_FACTOR * a_min_of(a_hi),
        f0_a_lo_ghz: lo.f0_ghz,
        f0_a_hi_ghz: hi.f0_ghz,
        f_lo_ghz: f_lo,
        f_hi_ghz: f_hi,
        alpha_lock: lock.map(|l| l.0),
        swing_mvpp: swing,
        headroom_v: headroom,
        tail_vds_v: tail_vds,
        ft_a_hi_ghz: hi.ft_ghz,
    })
}

pub fn grid(target: &Target) -> Vec<Point> {
    let mut points = Vec::new();
    for corner in 0..target.corners.len() {
        for &temperature in &target.temperatures {
            for &vdd in &target.supplies {
                points.push(Point {
                    corner,
                    temperature,
                    vdd,
                });
            }
        }
    }
    points
}

pub fn figures(stage: &Stage, target: &Target, tables: &Tables) -> Result<Vec<PointFigures>, SizeError> {
    grid(target)
        .iter()
        .map(|p| figures_at(stage, target, tables, p))
        .collect()
}

/// The first binding rule a candidate misses, at its worst grid point, or None: gain at
/// least 1.3 A_min at a_lo and a_hi (with the 5 % guard where `guard` is set), the target
/// inside the predicted range with 5 % to spare, and the swing at the lock point.
pub fn first_miss(figures: &[PointFigures], f_target: f64, guard: bool) -> Option<String> {
    let guard = if guard { 1.0 + GAIN_GUARD } else { 1.0 };
    let at = |p: &PointFigures| format!("{} {} C {} V", p.corner, p.temp, p.vdd);
    let worst = |key: &dyn Fn(&PointFigures) -> f64| {
        figures.iter().min_by(|a, b| key(a).total_cmp(&key(b)))
    };

    let need_lo = GAIN_FACTOR * a_min_of(0.0) * guard;
    if let Some(p) = worst(&|p| p.gain_a_lo / need_lo).filter(|p| p.gain_a_lo < need_lo) {
        return Some(format!("gain at a_lo {:.3} against {need_lo:.3} at {}", p.gain_a_lo, at(p)));
    }
    if let Some(p) = worst(&|p| p.gain_a_hi / (p.gain_needed_a_hi * guard))
        .filter(|p| p.gain_a_hi < p.gain_needed_a_hi * guard)
    {
        return Some(format!(
            "gain at a_hi {:.3} against {:.3} at {}",
            p.gain_a_hi,
            p.gain_needed_a_hi * guard,
            at(p)
        ));
    }
    let low_edge = f_target * (1.0 - REACH_MARGIN);
    if let Some(p) = worst(&|p| low_edge - p.f_lo_ghz).filter(|p| p.f_lo_ghz > low_edge) {
        return Some(format!(
            "f_lo {:.3} GHz above {low_edge:.3} GHz ({f_target} GHz less 5 %) at {}",
            p.f_lo_ghz,
            at(p)
        ));
    }
    let high_edge = f_target * (1.0 + REACH_MARGIN);
    if let Some(p) = worst(&|p| p.f_hi_ghz - high_edge).filter(|p| p.f_hi_ghz < high_edge) {
        return Some(format!(
            "f_hi {:.3} GHz below {high_edge:.3} GHz ({f_target} GHz and 5 %) at {}",
            p.f_hi_ghz,
            at(p)
        ));
    }
    if let Some(p) = worst(&|p| p.swing_mvpp.unwrap_or(f64::NEG_INFINITY))
        .filter(|p| !p.swing_mvpp.is_some_and(|s| s >= SWING_MIN_MVPP))
    {
        return Some(match p.swing_mvpp {
            Some(s) => format!("swing {s:.0} mVpp against {SWING_MIN_MVPP:.0} at {}", at(p)),
            None => format!("no lock at {}", at(p)),
        });
    }
    None
}

/// Grid points whose headroom is below zero, worst first.
pub fn headroom_misses(figures: &[PointFigures]) -> Vec<&PointFigures> {
    let mut short: Vec<&PointFigures> = figures.iter().filter(|p| p.headroom_v < 0.0).collect();
    short.sort_by(|a, b| a.headroom_v.total_cmp(&b.headroom_v));
    short
}

/// Predicted tuning range over the grid: the greatest f_lo and the least f_hi.
pub fn range(figures: &[PointFigures]) -> (f64, f64) {
    let f_lo = figures.iter().map(|p| p.f_lo_ghz).fold(f64::NEG_INFINITY, f64::max);
    let f_hi = figures.iter().map(|p| p.f_hi_ghz).fold(f64::INFINITY, f64::min);
    (f_lo, f_hi)
}

/// The trim that puts the target at the geometric middle of the predicted range, in
/// trim steps and at least Magic's 2.0 um, by bisection on its side (the middle falls as
/// the trim grows). Returns the side and how much slower the middle is than at 2.0 um.
pub fn centre_trim(
    stage: &Stage,
    target: &Target,
    tables: &Tables,
) -> Result<(f64, f64), SizeError> {
    let centre = |side: f64| -> Result<f64, SizeError> {
        let (f_lo, f_hi) = rails(&Stage { trim_side: side, ..*stage }, target, tables)?;
        Ok((f_lo * f_hi).sqrt())
    };
    let at_min = centre(MIM_MIN_UM)?;
    let f = target.f_target_ghz;
    if at_min <= f {
        return Ok((MIM_MIN_UM, 1.0));
    }
    let (mut small, mut large) = (MIM_MIN_UM, TRIM_MAX_UM);
    if centre(large)? > f {
        return Ok((TRIM_MAX_UM, at_min / centre(large)?));
    }
    for _ in 0..30 {
        let mid = 0.5 * (small + large);
        if centre(mid)? > f {
            small = mid;
        } else {
            large = mid;
        }
    }
    let side = ((0.5 * (small + large) / TRIM_STEP_UM).round() * TRIM_STEP_UM).clamp(MIM_MIN_UM, TRIM_MAX_UM);
    Ok((side, at_min / centre(side)?))
}

fn grid_point_typical(target: &Target) -> Point {
    let corner = target.corners.iter().position(|c| c == "tt").expect("Target::check keeps tt in the grid");
    Point {
        corner,
        temperature: 27,
        vdd: target.vdd,
    }
}

/// The greatest f_lo and the least f_hi over the grid, without the lock search.
fn rails(stage: &Stage, target: &Target, tables: &Tables) -> Result<(f64, f64), SizeError> {
    let (mut f_lo, mut f_hi) = (f64::NEG_INFINITY, f64::INFINITY);
    for p in grid(target) {
        let lo = at_alpha(stage, target, tables, &p, 0.0)?;
        let hi = at_alpha(stage, target, tables, &p, stage.a_hi())?;
        f_lo = f_lo.max(ring_over_model_lo(&lo) * lo.f0_ghz);
        f_hi = f_hi.min(ring_over_model_hi(&hi) * x_of(stage.a_hi()) * hi.f0_ghz);
    }
    Ok((f_lo, f_hi))
}

/// The sized design with the figures it was chosen on.
#[derive(Debug, Clone, PartialEq)]
pub struct Sized {
    pub stage: Stage,
    pub figures: Vec<PointFigures>,
    pub trim_slow_down: f64,
    pub rejected: Vec<String>,
    /// gm/ID at a_hi (tt, 27 C) at the chosen finger width and one step narrower
    pub gm_id_at_width: (f64, f64),
}

/// Pair finger width: the least whose gm/ID at a_hi (a pair device at I_T/4, tt, 27 C,
/// nominal supply) is at least GM_ID_MIN, so the pair runs near moderate inversion.
pub fn pair_width(tail_units: usize, load_l: f64, target: &Target, tables: &Tables) -> Result<f64, SizeError> {
    let typical = grid_point_typical(target);
    for finger_w in steps(FINGER_W_UM) {
        let stage = Stage {
            tail_units,
            finger_w,
            load_l,
            trim_side: MIM_MIN_UM,
        };
        let s = at_alpha(&stage, target, tables, &typical, stage.a_hi())?;
        if s.gm_id >= GM_ID_MIN {
            return Ok(finger_w);
        }
    }
    fail(format!(
        "no finger width up to {} um gives gm/ID {GM_ID_MIN} at a_hi with {tail_units} units",
        FINGER_W_UM.1
    ))
}

fn sized(stage: Stage, target: &Target, tables: &Tables) -> Result<(Stage, Vec<PointFigures>, f64), SizeError> {
    let (trim_side, slow) = centre_trim(&stage, target, tables)?;
    let stage = Stage { trim_side, ..stage };
    let figures = figures(&stage, target, tables)?;
    Ok((stage, figures, slow))
}

/// gm/ID of a pair device at a_hi, tt, 27 C, at a finger width.
pub fn pair_gm_id(stage: &Stage, target: &Target, tables: &Tables) -> Result<f64, SizeError> {
    Ok(at_alpha(stage, target, tables, &grid_point_typical(target), stage.a_hi())?.gm_id)
}

fn with_width_figures(
    stage: Stage,
    figures: Vec<PointFigures>,
    slow: f64,
    rejected: Vec<String>,
    target: &Target,
    tables: &Tables,
) -> Result<Sized, SizeError> {
    let narrower = Stage {
        finger_w: stage.finger_w - FINGER_W_UM.2,
        ..stage
    };
    let gm_id_at_width = (
        pair_gm_id(&stage, target, tables)?,
        pair_gm_id(&narrower, target, tables)?,
    );
    Ok(Sized {
        stage,
        figures,
        trim_slow_down: slow,
        rejected,
        gm_id_at_width,
    })
}

/// The least tail current for which some load length meets every binding rule; at it,
/// the shortest load that also keeps the gain guard, or else the shortest that meets the
/// rules without it.
pub fn size(target: &Target, tables: &Tables) -> Result<Sized, SizeError> {
    let mut rejected = Vec::new();
    for tail_units in TAIL_UNITS {
        let mut plain: Option<(Stage, Vec<PointFigures>, f64)> = None;
        for load_l in steps(LOAD_L_UM) {
            let finger_w = pair_width(tail_units, load_l, target, tables)?;
            let draft = Stage {
                tail_units,
                finger_w,
                load_l,
                trim_side: MIM_MIN_UM,
            };
            let (stage, figures, slow) = sized(draft, target, tables)?;
            let label = format!(
                "{tail_units} units, finger {finger_w} um, load l {load_l} um, trim {} um",
                number(stage.trim_side)
            );
            if let Some(why) = first_miss(&figures, target.f_target_ghz, false) {
                rejected.push(format!("{label}: {why}"));
                continue;
            }
            match first_miss(&figures, target.f_target_ghz, true) {
                None => return with_width_figures(stage, figures, slow, rejected, target, tables),
                Some(why) => {
                    rejected.push(format!("{label}: {why} (gain guard)"));
                    if plain.is_none() {
                        plain = Some((stage, figures, slow));
                    }
                }
            }
        }
        if let Some((stage, figures, slow)) = plain {
            return with_width_figures(stage, figures, slow, rejected, target, tables);
        }
    }
    fail(no_size_message(target, tables, rejected.len())?)
}

/// Why nothing was sized, in the figures that bind: the shortest load that keeps the gain,
/// with the trim at Magic's minimum, and C_par against the C_L the target needs there.
fn no_size_message(target: &Target, tables: &Tables, tried: usize) -> Result<String, SizeError> {
    let tail_units = TAIL_UNITS[TAIL_UNITS.len() - 1];
    let typical = grid_point_typical(target);
    for load_l in steps(LOAD_L_UM) {
        let finger_w = pair_width(tail_units, load_l, target, tables)?;
        let stage = Stage {
            tail_units,
            finger_w,
            load_l,
            trim_side: MIM_MIN_UM,
        };
        let figures = figures(&stage, target, tables)?;
        if figures.iter().any(|p| p.gain_a_hi < p.gain_needed_a_hi || p.gain_a_lo < GAIN_FACTOR * a_min_of(0.0)) {
            continue;
        }
        let (f_lo, f_hi) = range(&figures);
        let tt = at_alpha(&stage, target, tables, &typical, 0.0)?;
        let c_trim = 2.0 * mim_ff(MIM_MIN_UM, Spread::Typical);
        let c_par = tt.c_total_ff - c_trim;
        let f_centre = (f_lo * f_hi).sqrt();
        let c_needed = tt.c_total_ff * f_centre / target.f_target_ghz;
        return Ok(format!(
            "no size reaches {} GHz over the grid ({tried} candidates tried). With the trim at its {MIM_MIN_UM} um minimum \
             and the shortest load that keeps the gain (l {load_l} um), the range is {f_lo:.3} .. {f_hi:.3} GHz: \
             C_par is {c_par:.1} fF at tt, 27 C (route {:.1} fF included), and C_L would have to be {c_needed:.1} fF, \
             which leaves {:.1} fF for the trim against its least {c_trim:.1} fF",
            target.f_target_ghz,
            target.c_route_ff,
            c_needed - c_par
        ));
    }
    Ok(format!(
        "no size reaches {} GHz over the grid ({tried} candidates tried): no load length up to {} um keeps the gain",
        target.f_target_ghz, LOAD_L_UM.1
    ))
}


#[cfg(test)]
mod tests {
    use super::*;

    fn target() -> Target {
        Target::parse(DEFAULT_TARGET, "default").unwrap()
    }

    fn with(edit: &str, value: &str) -> String {
        DEFAULT_TARGET
            .lines()
            .map(|l| if l.starts_with(edit) { format!("{edit} = {value}") } else { l.to_string() })
            .collect::<Vec<_>>()
            .join("\n")
    }

    #[test]
    fn passives_against_hand_figures() {
        // 963 + 995 x 4.75 Ohm at tt, 27 C: 5689 Ohm a unit, 1.42 kOhm for four
        assert!((resistor_unit_ohm(4.75, Spread::Typical, 27.0) - 5689.25).abs() < 1e-9);
        // the kit's model at l = 5 um (ngspice op): 6731 Ohm at ss, 85 C and 5116 Ohm at
        // ff, -40 C
        assert!((resistor_unit_ohm(5.0, Spread::High, 85.0) / 6731.5 - 1.0).abs() < 0.005);
        assert!((resistor_unit_ohm(5.0, Spread::Low, -40.0) / 5116.0 - 1.0).abs() < 0.005);
        assert!(resistor_unit_ohm(4.75, Spread::Low, -40.0) < resistor_unit_ohm(4.75, Spread::Typical, 27.0));
        // 2.35 um: 5.52 um2 x 2.0 + 9.4 um x 0.19 = 12.83 fF
        assert!((mim_ff(2.35, Spread::Typical) - 12.831).abs() < 1e-3);
        assert!((mim_side_for(mim_ff(2.65, Spread::Typical)) - 2.65).abs() < 1e-9);
        assert!((x_of(0.5) - (1.0 + SQRT_2)).abs() < 1e-12);
        assert!((a_min_of(0.5) - 2.0 * SQRT_2).abs() < 1e-12);
    }

    #[test]
    fn route_load_file() {
        let read = |text: &str| route_load_from(text, "route.toml");
        assert_eq!(read("c_route_ff = 6.626\n[per_net]\np0 = 7.218\n").unwrap(), 6.626);
        assert_eq!(read("c_route_ff = 0\n").unwrap(), 0.0);
        assert!(read("c_route = 6.6\n").unwrap_err().0.contains("route.toml: no c_route_ff"));
        assert!(read("c_route_ff = \"6.6\"\n").unwrap_err().0.contains("is not a number"));
        assert!(read("c_route_ff = -0.001\n").unwrap_err().0.contains("is not a capacitance"));
        assert!(read("c_route_ff = nan\n").unwrap_err().0.contains("is not a capacitance"));
        assert!(read("c_route_ff = 6,6\n").unwrap_err().0.starts_with("route.toml: "));
        let e = route_load_ff(Path::new("tests/cases/size/no_such_route.toml")).unwrap_err();
        assert!(e.0.contains("no_such_route.toml: cannot read the route load"), "{e}");
    }

    #[test]
    fn trim_room_against_hand_figures() {
        // 2.8 um: 7.84 um2 x 2.0 + 11.2 um x 0.19 = 17.808 fF; 2.0 um: 8.0 + 1.52 = 9.52 fF;
        // 2 x (17.808 - 9.52) = 16.576 fF a node
        assert!((trim_room_ff(2.8).unwrap() - 16.576).abs() < 1e-9);
        assert_eq!(trim_room_ff(MIM_MIN_UM).unwrap(), 0.0);
        // one trim step up: 2.05 um gives 8.405 + 1.558 = 9.963 fF, 2 x 0.443 = 0.886 fF
        assert!((trim_room_ff(2.05).unwrap() - 0.886).abs() < 1e-9);
        let e = trim_room_ff(1.999).unwrap_err();
        assert!(e.0.contains("trim side 1.999 um is under the 2 um"), "{e}");
        assert!(trim_room_ff(f64::NAN).unwrap_err().0.contains("is not a size"));
        assert!(trim_room_ff(f64::INFINITY).unwrap_err().0.contains("is not a size"));
    }

    fn point(gain_lo: f64, gain_hi: f64, f_lo: f64, f_hi: f64, swing: f64, headroom: f64) -> PointFigures {
        PointFigures {
            corner: "tt".into(),
            temp: 27,
            vdd: 1.8,
            r_load_ohm: 1422.0,
            gain_a_lo: gain_lo,
            gain_a_hi: gain_hi,
            gain_needed_a_hi: GAIN_FACTOR * a_min_of(0.5),
            f0_a_lo_ghz: 1.1,
            f0_a_hi_ghz: 1.1,
            f_lo_ghz: f_lo,
            f_hi_ghz: f_hi,
            alpha_lock: Some(0.25),
            swing_mvpp: Some(swing),
            headroom_v: headroom,
            tail_vds_v: 0.3,
            ft_a_hi_ghz: 30.0,
        }
    }

    #[test]
    fn rules_just_inside_and_just_past() {
        let need_hi = GAIN_FACTOR * a_min_of(0.5);
        let good = point(3.0, 4.5, 1.7, 2.3, 600.0, 0.1);
        assert_eq!(first_miss(&[good.clone()], 2.0, true), None);

        let gain = point(3.0, need_hi * (1.0 - 1e-9), 1.7, 2.3, 600.0, 0.1);
        assert!(first_miss(&[gain], 2.0, false).unwrap().contains("gain at a_hi"));
        let gain = point(3.0, need_hi * 1.0001, 1.7, 2.3, 600.0, 0.1);
        assert_eq!(first_miss(&[gain.clone()], 2.0, false), None);
        assert!(first_miss(&[gain], 2.0, true).unwrap().contains("gain at a_hi"));

        let lo = point(3.0, 4.5, 1.9 * (1.0 + 1e-9), 2.3, 600.0, 0.1);
        assert!(first_miss(&[lo], 2.0, true).unwrap().contains("f_lo"));
        let lo = point(3.0, 4.5, 1.9, 2.3, 600.0, 0.1);
        assert_eq!(first_miss(&[lo], 2.0, true), None);
        let hi = point(3.0, 4.5, 1.7, 2.1 * (1.0 - 1e-9), 600.0, 0.1);
        assert!(first_miss(&[hi], 2.0, true).unwrap().contains("f_hi"));

        // the worst point is named, whichever comes first
        let mild = point(3.0, need_hi * 0.99, 1.7, 2.3, 600.0, 0.1);
        let mut bad = point(3.0, need_hi * 0.90, 1.7, 2.3, 600.0, 0.1);
        bad.temp = 85;
        for pair in [vec![mild.clone(), bad.clone()], vec![bad.clone(), mild.clone()]] {
            assert!(first_miss(&pair, 2.0, false).unwrap().contains("tt 85 C"));
        }

        let swing = point(3.0, 4.5, 1.7, 2.3, SWING_MIN_MVPP - 1e-6, 0.1);
        assert!(first_miss(&[swing], 2.0, true).unwrap().contains("swing"));
        let swing = point(3.0, 4.5, 1.7, 2.3, SWING_MIN_MVPP, 0.1);
        assert_eq!(first_miss(&[swing], 2.0, true), None);
    }

    #[test]
    fn range_and_headroom_pick_the_worst_in_either_order() {
        let a = point(3.0, 4.5, 1.7, 2.4, 600.0, -0.05);
        let b = point(3.0, 4.5, 1.8, 2.2, 600.0, -0.10);
        for pair in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(range(&pair), (1.8, 2.2));
            let short = headroom_misses(&pair);
            assert_eq!(short.len(), 2);
            assert_eq!(short[0].headroom_v, -0.10);
        }
        let c = point(3.0, 4.5, 1.7, 2.4, 600.0, 1e-9);
        assert!(headroom_misses(&[c]).is_empty());
    }

    #[test]
    fn target_input_errors() {
        assert!(Target::parse(&with("vdd", "1.62"), "t").is_ok());
        let e = Target::parse(&with("vdd", "1.619"), "t").unwrap_err();
        assert!(e.0.contains("supply 1.619 V is outside the kit's 1.8 V range"), "{e}");
        let e = Target::parse(&with("supplies", "[1.62, 1.8, 1.981]"), "t").unwrap_err();
        assert!(e.0.contains("supply 1.981 V"), "{e}");
        let e = Target::parse(&with("corners", r#"["tt", "nokit"]"#), "t").unwrap_err();
        assert!(e.0.contains("corner 'nokit'"), "{e}");
        let e = Target::parse(&with("temperatures", "[-40, 85]"), "t").unwrap_err();
        assert!(e.0.contains("must hold tt and 27 C"), "{e}");
        let e = Target::parse(&with("corners", r#"["ss", "ff"]"#), "t").unwrap_err();
        assert!(e.0.contains("must hold tt and 27 C"), "{e}");
        let e = Target::parse(&with("stages", "5"), "t").unwrap_err();
        assert!(e.0.contains("stages 5"), "{e}");
        let e = Target::parse(&with("f_target_ghz", "-2.0"), "t").unwrap_err();
        assert!(e.0.contains("not a positive frequency"), "{e}");
        let e = Target::parse(&(DEFAULT_TARGET.to_string() + "colour = 1\n"), "t").unwrap_err();
        assert!(e.0.contains("colour"), "{e}");
        let e = Target::parse("name = ", "t.toml").unwrap_err();
        assert!(e.0.starts_with("t.toml"), "{e}");
        let e = Target::load(Path::new("tests/cases/size/no_such_target.toml")).unwrap_err();
        assert!(e.0.contains("cannot read the target"), "{e}");
    }

    #[test]
    fn default_target_sizes_and_bad_targets_fail() {
        let t = target();
        let tables = Tables::load(Path::new("tables"), &t.corners, &t.temperatures).unwrap();
        let sized = size(&t, &tables).unwrap();
        assert_eq!(sized.stage.tail_units, 28);
        assert!(first_miss(&sized.figures, 2.0, false).is_none());

        // a target no alpha reaches over the grid
        let mut fast = t.clone();
        fast.f_target_ghz = 3.0;
        let e = size(&fast, &tables).unwrap_err();
        assert!(e.0.contains("no size reaches 3 GHz"), "{e}");

        // route load: 8 fF a node fits in the trim (design review DR13), 40 fF does not
        let mut routed = t.clone();
        routed.c_route_ff = 8.0;
        let s = size(&routed, &tables).unwrap();
        assert!(s.stage.trim_side < sized.stage.trim_side);
        routed.c_route_ff = 40.0;
        let e = size(&routed, &tables).unwrap_err();
        assert!(e.0.contains("C_par") && e.0.contains("C_L") && e.0.contains("minimum"), "{e}");

        // a missing table
        let e = Tables::load(Path::new("tests/cases/size"), &t.corners, &t.temperatures).unwrap_err();
        assert!(e.0.contains("cannot read the table"), "{e}");
    }
}
