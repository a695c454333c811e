//! A phase net's route capacitance, estimated from drawn lengths and neighbours before any
//! extraction, weighted as the wanted mode loads the node.
//!
//! Ground: 7.8 fF a 100 um of minimum metal 2 to the substrate (Magic's extraction, plan
//! section 6), taken for every route metal. Coupling between parallel wires of two phase
//! nets on one layer: 11.4, 6.3, 3.8 and 2.2 fF a 100 um at 0.14, 0.5, 1 and 2 um spacing,
//! interpolated in log spacing and dropped past 3 um, counted (1 - cos dtheta) times on
//! each net, so a p-n pair counts twice and 45 degrees 0.29 times.

use super::geom::{um, Nm, Wire};
use super::route::phase_deg;

pub const GROUND_FF_PER_UM: f64 = 0.078;
const COUPLING: [(f64, f64); 4] = [(0.14, 0.114), (0.5, 0.063), (1.0, 0.038), (2.0, 0.022)];
const COUPLING_REACH_UM: f64 = 3.0;

/// Coupling per um of two parallel wires `spacing` um apart (edge to edge).
pub fn coupling_ff_per_um(spacing: f64) -> f64 {
    if spacing >= COUPLING_REACH_UM {
        return 0.0;
    }
    if spacing <= COUPLING[0].0 {
        return COUPLING[0].1;
    }
    for pair in COUPLING.windows(2) {
        let ((s0, c0), (s1, c1)) = (pair[0], pair[1]);
        if spacing <= s1 {
            let t = (spacing.ln() - s0.ln()) / (s1.ln() - s0.ln());
            return c0 + t * (c1 - c0);
        }
    }
    let (s0, c0) = COUPLING[3];
    // past 2 um, down to zero at the reach
    c0 * (COUPLING_REACH_UM - spacing) / (COUPLING_REACH_UM - s0)
}

/// (1 - cos dtheta) for two of the eight phases
pub fn weight(net_a: usize, net_b: usize) -> f64 {
    1.0 - (phase_deg(net_a) - phase_deg(net_b)).to_radians().cos()
}

#[derive(Debug, Clone, Copy)]
struct Segment {
    layer: crate::kit::Layer,
    vertical: bool,
    /// the fixed coordinate and the span along the wire
    at: Nm,
    from: Nm,
    to: Nm,
    width: Nm,
}

fn segments(wire: &Wire) -> Vec<Segment> {
    wire.points
        .windows(2)
        .filter(|p| p[0] != p[1])
        .map(|p| {
            let vertical = p[0].x == p[1].x;
            let (at, a, b) = if vertical { (p[0].x, p[0].y, p[1].y) } else { (p[0].y, p[0].x, p[1].x) };
            Segment { layer: wire.layer, vertical, at, from: a.min(b), to: a.max(b), width: wire.width }
        })
        .collect()
}

#[derive(Debug, Clone, Copy, Default)]
pub struct Estimate {
    pub length_um: f64,
    pub ground_ff: f64,
    pub coupling_ff: f64,
}

impl Estimate {
    pub fn total_ff(&self) -> f64 {
        self.ground_ff + self.coupling_ff
    }
}

/// Estimate for each of the eight nets from the wires each one owns (no wire listed twice).
pub fn estimate(nets: &[Vec<Wire>; 8]) -> [Estimate; 8] {
    let segs: Vec<Vec<Segment>> = nets.iter().map(|w| w.iter().flat_map(segments).collect()).collect();
    let mut out = [Estimate::default(); 8];
    for (net, list) in segs.iter().enumerate() {
        let length: f64 = list.iter().map(|s| um(s.to - s.from)).sum();
        out[net].length_um = length;
        out[net].ground_ff = length * GROUND_FF_PER_UM;
        for (other, others) in segs.iter().enumerate() {
            if other == net {
                continue;
            }
            let w = weight(net, other);
            for a in list {
                for b in others {
                    if a.layer != b.layer || a.vertical != b.vertical {
                        continue;
                    }
                    let overlap = a.to.min(b.to) - a.from.max(b.from);
                    if overlap <= 0 {
                        continue;
                    }
                    let spacing = um((a.at - b.at).abs() - (a.width + b.width) / 2);
                    if spacing <= 0.0 {
                        continue;
                    }
                    out[net].coupling_ff += w * um(overlap) * coupling_ff_per_um(spacing);
                }
            }
        }
    }
    out
}

/// Length over which net k and its complement k + 4 run side by side on one layer
/// closer than `reach_um`, um, for k = 0 .. 3.
pub fn side_by_side(nets: &[Vec<Wire>; 8], reach_um: f64) -> [f64; 4] {
    let segs: Vec<Vec<Segment>> = nets.iter().map(|w| w.iter().flat_map(segments).collect()).collect();
    let mut out = [0.0; 4];
    for (k, total) in out.iter_mut().enumerate() {
        for a in &segs[k] {
            for b in &segs[k + 4] {
                if a.layer != b.layer || a.vertical != b.vertical {
                    continue;
                }
                let overlap = a.to.min(b.to) - a.from.max(b.from);
                let spacing = um((a.at - b.at).abs() - (a.width + b.width) / 2);
                if overlap > 0 && spacing > 0.0 && spacing < reach_um {
                    *total += um(overlap);
                }
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::MET2;
    use crate::tile::geom::pt;

    #[test]
    fn complements_side_by_side() {
        let a = Wire::new(MET2, 260, vec![pt(0, 0), pt(10_000, 0)]);
        let b = Wire::new(MET2, 260, vec![pt(4_000, 420), pt(20_000, 420)]);
        let far = Wire::new(MET2, 260, vec![pt(0, 3_000), pt(10_000, 3_000)]);
        let mut nets: [Vec<Wire>; 8] = Default::default();
        nets[1] = vec![a.clone()];
        nets[5] = vec![b.clone(), far];
        let s = side_by_side(&nets, 1.0);
        assert!((s[1] - 6.0).abs() < 1e-9, "{s:?}");
        assert_eq!(s[0], 0.0);
        // a 45 degree neighbour is not a complement
        let mut nets: [Vec<Wire>; 8] = Default::default();
        nets[1] = vec![a];
        nets[2] = vec![b];
        assert_eq!(side_by_side(&nets, 1.0), [0.0; 4]);
    }

    #[test]
    fn weights_of_the_wanted_mode() {
        assert!((weight(0, 4) - 2.0).abs() < 1e-12);
        assert!((weight(0, 1) - 0.2929).abs() < 1e-4);
        assert!((weight(3, 5) - 1.0).abs() < 1e-12);
        assert!((weight(7, 0) - weight(0, 7)).abs() < 1e-12);
    }

    #[test]
    fn coupling_table_points_and_reach() {
        assert!((coupling_ff_per_um(0.5) - 0.063).abs() < 1e-12);
        assert!((coupling_ff_per_um(0.1) - 0.114).abs() < 1e-12);
        assert!(coupling_ff_per_um(0.7) < 0.063 && coupling_ff_per_um(0.7) > 0.038);
        assert_eq!(coupling_ff_per_um(3.0), 0.0);
    }

    // Hand figure: a p-n pair of 100 um of minimum metal 2 at 0.14 um spacing loads each
    // node with 7.8 + 2 x 11.4 = 30.6 fF by this estimate (the plan's 26.9 uses the
    // pair's own 4.1 fF to substrate); the same pair 45 degrees apart, 7.8 + 0.29 x 11.4.
    #[test]
    fn pair_against_hand_figures() {
        let a = Wire::new(MET2, 140, vec![pt(0, 0), pt(100_000, 0)]);
        let b = Wire::new(MET2, 140, vec![pt(0, 280), pt(100_000, 280)]);
        let mut nets: [Vec<Wire>; 8] = Default::default();
        nets[0] = vec![a.clone()];
        nets[4] = vec![b.clone()];
        let e = estimate(&nets);
        assert!((e[0].total_ff() - 30.6).abs() < 0.01, "{:?}", e[0]);
        assert!((e[4].total_ff() - 30.6).abs() < 0.01);
        let mut nets: [Vec<Wire>; 8] = Default::default();
        nets[0] = vec![a];
        nets[1] = vec![b];
        let e = estimate(&nets);
        assert!((e[1].total_ff() - (7.8 + 0.2929 * 11.4)).abs() < 0.01, "{:?}", e[1]);
    }
}
