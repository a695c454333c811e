//! The exponent gamma of A_DC f0 = gm / (2 pi C_L), which grows as I^(1/gamma): the
//! least-squares slope of ln I against ln gm over a decade each side of a design
//! current (the paper's section III.2 and its Fig. 5).

use crate::gmid::{falling_branch, GmidError, Table};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fit {
    pub gamma: f64,
    pub current_low: f64,
    pub current_high: f64,
    pub points: usize,
    /// RMS of the fit's error in ln I.
    pub residual: f64,
}

/// Fits gamma to (current, gm) pairs, in any order, over center/10 .. center*10. The
/// points must reach both ends of that range.
pub fn fit(points: &[(f64, f64)], center: f64) -> Result<Fit, GmidError> {
    if !(center.is_finite() && center > 0.0) {
        return Err(GmidError(format!("design current {center} A is not positive")));
    }
    let (low, high) = (center / 10.0, center * 10.0);
    if points.iter().any(|&(i, g)| !(i > 0.0 && g > 0.0 && i.is_finite() && g.is_finite())) {
        return Err(GmidError("a point has a current or gm that is not positive".into()));
    }
    let least = points.iter().map(|p| p.0).fold(f64::INFINITY, f64::min);
    let most = points.iter().map(|p| p.0).fold(0.0, f64::max);
    if least > low || most < high {
        return Err(GmidError(format!(
            "the points span {least:.3e} to {most:.3e} A, short of {low:.3e} to {high:.3e} A"
        )));
    }

    let chosen: Vec<(f64, f64)> = points
        .iter()
        .filter(|&&(i, _)| i >= low && i <= high)
        .map(|&(i, g)| (g.ln(), i.ln()))
        .collect();
    let n = chosen.len();
    if n < 3 {
        return Err(GmidError(format!("{n} points in {low:.3e} to {high:.3e} A, at least 3 needed")));
    }

    let mean_x = chosen.iter().map(|p| p.0).sum::<f64>() / n as f64;
    let mean_y = chosen.iter().map(|p| p.1).sum::<f64>() / n as f64;
    let sxy: f64 = chosen.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    let sxx: f64 = chosen.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    if sxx == 0.0 {
        return Err(GmidError("gm does not change over the range".into()));
    }
    let gamma = sxy / sxx;
    let intercept = mean_y - gamma * mean_x;
    let residual = (chosen
        .iter()
        .map(|p| (p.1 - intercept - gamma * p.0).powi(2))
        .sum::<f64>()
        / n as f64)
        .sqrt();

    Ok(Fit {
        gamma,
        current_low: chosen.iter().map(|p| p.1.exp()).fold(f64::INFINITY, f64::min),
        current_high: chosen.iter().map(|p| p.1.exp()).fold(0.0, f64::max),
        points: n,
        residual,
    })
}

/// (current, gm) of a device of width W um along one curve's falling gm/ID branch.
pub fn device_points(table: &Table, width: f64, l: f64, vds: f64, vsb: f64) -> Result<Vec<(f64, f64)>, GmidError> {
    let curve = table.curve(l, vds, vsb)?;
    Ok(falling_branch(curve)
        .iter()
        .map(|r| {
            let current = r.id_w * width;
            (current, r.gm_id * current)
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn power_law(gamma: f64, currents: &[f64]) -> Vec<(f64, f64)> {
        // I = 1e-3 * gm^gamma
        currents.iter().map(|&i| (i, (i / 1e-3).powf(1.0 / gamma))).collect()
    }

    // ten points a decade from 1.1 uA to 11 mA, none on a range edge
    fn decades() -> Vec<f64> {
        (0..=40).map(|k| 1e-6 * 10f64.powf((k as f64 + 0.5) / 10.0)).collect()
    }

    #[test]
    fn exact_power_law() {
        let f = fit(&power_law(1.5, &decades()), 1e-4).unwrap();
        assert!((f.gamma - 1.5).abs() < 1e-12, "{f:?}");
        assert!(f.residual < 1e-12);
        assert_eq!(f.points, 20);
    }

    #[test]
    fn range_is_picked_in_either_order() {
        // gamma 2 below the range, 1.2 inside it, 3 above
        let mut points: Vec<(f64, f64)> = Vec::new();
        for &i in &decades() {
            let g = if i < 1e-5 {
                (i / 1e-3).powf(0.5)
            } else if i > 1e-3 {
                (i / 1e-3).powf(1.0 / 3.0)
            } else {
                (i / 1e-3).powf(1.0 / 1.2)
            };
            points.push((i, g));
        }
        let forward = fit(&points, 1e-4).unwrap();
        points.reverse();
        let backward = fit(&points, 1e-4).unwrap();
        assert_eq!(forward.points, 20);
        assert_eq!(backward.points, 20);
        for f in [forward, backward] {
            assert!((f.gamma - 1.2).abs() < 1e-9, "{f:?}");
            assert!((f.current_low / (1e-6 * 10f64.powf(1.05)) - 1.0).abs() < 1e-12, "{f:?}");
            assert!((f.current_high / (1e-6 * 10f64.powf(2.95)) - 1.0).abs() < 1e-12, "{f:?}");
        }
    }

    #[test]
    fn range_edges() {
        // a point just outside the decade is left out, one just inside is kept
        let currents = [0.99e-5, 1.01e-5, 1e-4, 0.99e-3, 1.01e-3];
        let f = fit(&power_law(1.4, &currents), 1e-4).unwrap();
        assert_eq!(f.points, 3);

        let short = [1.01e-5, 1e-4, 1.01e-3];
        let e = fit(&power_law(1.4, &short), 1e-4).unwrap_err();
        assert!(e.0.contains("short of"), "{e}");
        let short = [0.99e-5, 1e-4, 0.99e-3];
        assert!(fit(&power_law(1.4, &short), 1e-4).is_err());
    }

    #[test]
    fn bad_points_fail() {
        assert!(fit(&[(1e-5, 0.0), (1e-4, 1.0), (1e-3, 2.0)], 1e-4).is_err());
        assert!(fit(&[], 1e-4).is_err());
        assert!(fit(&power_law(1.4, &decades()), 0.0).is_err());
        assert!(fit(&[(1e-6, 1.0), (1e-3, 2.0)], 1e-4).unwrap_err().0.contains("at least 3"));
    }
}
