//! designs/NAME/design.toml: the sized design, written by `veering size` and read by
//! `veering netlist`.

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::bias::{self, BiasSizes};
use crate::kit;
use crate::size::{self, PointFigures, SizeError, Sized, Target};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageSizes {
    pub pair_units: usize,
    pub pair_finger_w_um: f64,
    pub pair_w_um: f64,
    pub pair_l_um: f64,
    pub load_units: usize,
    pub load_w_um: f64,
    pub load_l_um: f64,
    pub trim_w_um: f64,
    pub trim_l_um: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TailSizes {
    pub units: usize,
    pub unit_current_ua: f64,
    pub fixed_units: usize,
    pub steered_units: usize,
    pub diode_units: usize,
    pub steering_units: usize,
    pub unit_w_um: f64,
    pub unit_l_um: f64,
    pub unit_device: String,
    pub steered_device: String,
    pub steering_pair_w_um: f64,
    pub steering_pair_fingers: usize,
    pub steering_pair_l_um: f64,
    pub mirror_w_um: f64,
    pub mirror_fingers: usize,
    pub mirror_l_um: f64,
    pub mirror_device: String,
    pub a_lo: f64,
    pub a_hi: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Figures {
    pub gm_id_min: f64,
    pub gain_factor: f64,
    pub gain_guard: f64,
    pub reach_margin: f64,
    pub swing_min_mvpp: f64,
    pub c_wiring_ff: f64,
    pub c_rest_ff: f64,
    pub cgdo_ff_per_um: f64,
    pub ring_lo_per_share: f64,
    pub ring_hi_per_share: f64,
    pub res_heads_ohm: f64,
    pub res_body_ohm_per_um: f64,
    pub mim_ff_per_um2: f64,
    pub mim_ff_per_um: f64,
    pub trim_slow_down: f64,
    /// gm/ID of a pair device at a_hi, tt, 27 C: at the chosen finger and one step narrower
    pub pair_gm_id: f64,
    pub pair_gm_id_narrower: f64,
    pub predicted_f_lo_max_ghz: f64,
    pub predicted_f_hi_min_ghz: f64,
    pub least_headroom_v: f64,
    pub points_short_of_headroom: usize,
    /// The candidates tried before this one, each with the rule it missed.
    pub rejected: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PointOut {
    pub corner: String,
    pub temp: i32,
    pub vdd: f64,
    pub r_load_ohm: f64,
    pub gain_a_lo: f64,
    pub gain_a_hi: f64,
    pub f0_a_lo_ghz: f64,
    pub f0_a_hi_ghz: f64,
    pub f_lo_ghz: f64,
    pub f_hi_ghz: f64,
    pub alpha_lock: f64,
    pub swing_mvpp: f64,
    pub headroom_v: f64,
    pub tail_vds_v: f64,
    pub ft_a_hi_ghz: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub target: Target,
    pub stage: StageSizes,
    pub tail: TailSizes,
    pub bias: BiasSizes,
    pub figures: Figures,
    pub point: Vec<PointOut>,
}

/// Five significant digits: enough for every figure and stable from run to run.
fn round5(v: f64) -> f64 {
    if v == 0.0 || !v.is_finite() {
        return v;
    }
    let scale = 10f64.powi(4 - v.abs().log10().floor() as i32);
    (v * scale).round() / scale
}

fn point_out(p: &PointFigures) -> PointOut {
    PointOut {
        corner: p.corner.clone(),
        temp: p.temp,
        vdd: p.vdd,
        r_load_ohm: round5(p.r_load_ohm),
        gain_a_lo: round5(p.gain_a_lo),
        gain_a_hi: round5(p.gain_a_hi),
        f0_a_lo_ghz: round5(p.f0_a_lo_ghz),
        f0_a_hi_ghz: round5(p.f0_a_hi_ghz),
        f_lo_ghz: round5(p.f_lo_ghz),
        f_hi_ghz: round5(p.f_hi_ghz),
        alpha_lock: round5(p.alpha_lock.unwrap_or(f64::NAN)),
        swing_mvpp: round5(p.swing_mvpp.unwrap_or(f64::NAN)),
        headroom_v: round5(p.headroom_v),
        tail_vds_v: round5(p.tail_vds_v),
        ft_a_hi_ghz: round5(p.ft_a_hi_ghz),
    }
}

pub fn from_sized(target: &Target, sized: &Sized) -> Design {
    let s = &sized.stage;
    let (f_lo, f_hi) = size::range(&sized.figures);
    let short = size::headroom_misses(&sized.figures);
    let least_headroom = sized
        .figures
        .iter()
        .map(|p| p.headroom_v)
        .fold(f64::INFINITY, f64::min);
    Design {
        target: target.clone(),
        stage: StageSizes {
            pair_units: size::PAIR_UNITS,
            pair_finger_w_um: round5(s.finger_w),
            pair_w_um: round5(s.pair_w()),
            pair_l_um: size::PAIR_L_UM,
            load_units: size::LOAD_UNITS,
            load_w_um: kit::RES_WIDTH_UM,
            load_l_um: round5(s.load_l),
            trim_w_um: round5(s.trim_side),
            trim_l_um: round5(s.trim_side),
        },
        tail: TailSizes {
            units: s.tail_units,
            unit_current_ua: kit::UNIT_CURRENT_UA,
            fixed_units: s.tail_units / 2,
            steered_units: s.tail_units / 2,
            diode_units: 6,
            steering_units: 6,
            unit_w_um: size::TAIL_UNIT_W_UM,
            unit_l_um: size::TAIL_UNIT_L_UM,
            unit_device: kit::NFET.into(),
            steered_device: kit::NFET_LVT.into(),
            steering_pair_w_um: 24.0,
            steering_pair_fingers: 2,
            steering_pair_l_um: 0.15,
            mirror_w_um: 13.5,
            mirror_fingers: 2,
            mirror_l_um: 0.9,
            mirror_device: kit::PFET_LVT.into(),
            a_lo: 0.0,
            a_hi: s.a_hi(),
        },
        bias: bias::template(),
        figures: Figures {
            gm_id_min: size::GM_ID_MIN,
            gain_factor: size::GAIN_FACTOR,
            gain_guard: size::GAIN_GUARD,
            reach_margin: size::REACH_MARGIN,
            swing_min_mvpp: size::SWING_MIN_MVPP,
            c_wiring_ff: size::C_WIRING_FF,
            c_rest_ff: size::C_REST_FF,
            cgdo_ff_per_um: round5(size::CGDO_F_PER_UM * 1e9),
            ring_lo_per_share: size::RING_LO_PER_SHARE,
            ring_hi_per_share: size::RING_HI_PER_SHARE,
            res_heads_ohm: kit::RES_HEADS_OHM,
            res_body_ohm_per_um: kit::RES_BODY_OHM_PER_UM,
            mim_ff_per_um2: kit::MIM_FF_PER_UM2,
            mim_ff_per_um: kit::MIM_FF_PER_UM,
            trim_slow_down: round5(sized.trim_slow_down),
            pair_gm_id: round5(sized.gm_id_at_width.0),
            pair_gm_id_narrower: round5(sized.gm_id_at_width.1),
            predicted_f_lo_max_ghz: round5(f_lo),
            predicted_f_hi_min_ghz: round5(f_hi),
            least_headroom_v: round5(least_headroom),
            points_short_of_headroom: short.len(),
            rejected: sized.rejected.clone(),
        },
        point: sized.figures.iter().map(point_out).collect(),
    }
}

pub fn header(source: &str) -> String {
    format!("# generated by veering size from {source}; do not edit (make design)\n")
}

pub fn to_text(design: &Design, source: &str) -> Result<String, SizeError> {
    let body = toml::to_string(design).map_err(|e| SizeError(format!("design.toml: {e}")))?;
    Ok(header(source) + &body)
}

pub fn load(path: &Path) -> Result<Design, SizeError> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| SizeError(format!("{source}: cannot read the design ({e})")))?;
    let design: Design =
        toml::from_str(&text).map_err(|e| SizeError(format!("{source}: {}", e.message())))?;
    bias::check(&design.bias, &source).map_err(SizeError)?;
    Ok(design)
}
