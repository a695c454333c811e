//! Phase-interpolator model of the multipath ring (the paper's sections II.2 and II.3).
//!
//! Each stage is a summer with weight 1 - a on node k-1 and a on node k-2, followed by
//! a single pole. The ring oscillates where det(M(H) - I) = 0. We take the roots of that
//! polynomial in H and keep the ones a single pole can give; each fixes the frequency
//! and the least DC gain of one mode.

use std::fmt;

use std::f64::consts::SQRT_2;

use nalgebra::{Complex, DMatrix, Schur};

pub const MIN_STAGES: usize = 3;
pub const MAX_STAGES: usize = 6;

/// Largest fs/f0 a root may give: past it the root is taken as lying on the -90 degree edge.
pub const X_MAX: f64 = 1e6;

#[derive(Debug, Clone, PartialEq)]
pub enum ModelError {
    AlphaNotFinite(f64),
    AlphaOutOfRange(f64),
    Stages(usize),
    NoConvergence { alpha: f64, stages: usize },
}

impl fmt::Display for ModelError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ModelError::AlphaNotFinite(a) => write!(f, "alpha {a} is not a finite number"),
            ModelError::AlphaOutOfRange(a) => write!(f, "alpha {a} is outside [0, 1]"),
            ModelError::Stages(n) => {
                write!(f, "{n} stages: the model takes {MIN_STAGES} to {MAX_STAGES}")
            }
            ModelError::NoConvergence { alpha, stages } => write!(
                f,
                "the roots for alpha {alpha} and {stages} stages did not converge at any shift"
            ),
        }
    }
}

impl std::error::Error for ModelError {}

/// One oscillation mode: the stage's H at fs, fs/f0 and the least DC gain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mode {
    pub h: Complex<f64>,
    pub fs_over_f0: f64,
    pub a_min: f64,
}

/// A mode other than the wanted one, with its gain against the wanted mode's.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OtherMode {
    pub mode: Mode,
    pub gain_ratio: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub alpha: f64,
    pub stages: usize,
    /// None where no root is admissible: the ring does not oscillate at any gain.
    pub wanted: Option<Mode>,
    pub others: Vec<OtherMode>,
}

pub fn check_inputs(alpha: f64, stages: usize) -> Result<(), ModelError> {
    if !alpha.is_finite() {
        return Err(ModelError::AlphaNotFinite(alpha));
    }
    if !(0.0..=1.0).contains(&alpha) {
        return Err(ModelError::AlphaOutOfRange(alpha));
    }
    if !(MIN_STAGES..=MAX_STAGES).contains(&stages) {
        return Err(ModelError::Stages(stages));
    }
    Ok(())
}

/// Loop matrix: node k takes (1-a)H from node k-1 and aH from node k-2. An entry whose
/// source wraps round the ring crosses the p/n swap and takes a sign -1.
pub fn loop_matrix(alpha: f64, stages: usize, h: Complex<f64>) -> DMatrix<Complex<f64>> {
    let mut m = DMatrix::from_element(stages, stages, Complex::new(0.0, 0.0));
    for k in 0..stages {
        for (back, weight) in [(1, 1.0 - alpha), (2, alpha)] {
            let source = (k + stages - back) % stages;
            let sign = if source > k { -1.0 } else { 1.0 };
            m[(k, source)] += h * (sign * weight);
        }
    }
    m
}

/// (-1)^N det(M(H) - I), whose value at H = 0 is 1, at one H.
pub fn characteristic_value(alpha: f64, stages: usize, h: Complex<f64>) -> Complex<f64> {
    let identity = DMatrix::<Complex<f64>>::identity(stages, stages);
    let det = (loop_matrix(alpha, stages, h) - identity).determinant();
    if stages % 2 == 0 {
        det
    } else {
        -det
    }
}

/// Coefficients c0..cN (c0 first) of the characteristic polynomial, interpolated from
/// its values at the N+1 roots of unity.
pub fn polynomial_from_determinant(alpha: f64, stages: usize) -> Vec<f64> {
    let points = stages + 1;
    let step = 2.0 * std::f64::consts::PI / points as f64;
    let values: Vec<Complex<f64>> = (0..points)
        .map(|j| characteristic_value(alpha, stages, Complex::from_polar(1.0, step * j as f64)))
        .collect();

    (0..points)
        .map(|k| {
            let sum: Complex<f64> = values
                .iter()
                .enumerate()
                .map(|(j, v)| v * Complex::from_polar(1.0, -step * (j * k) as f64))
                .sum();
            sum.re / points as f64
        })
        .collect()
}

/// The paper's eq. (8) for four stages, c0 first:
/// (2a^2(a-1)^2 + (2a-1)^2) H^4 + 4a(1-a)^2 H^3 + 2a^2 H^2 + 1.
pub fn eq8_polynomial(alpha: f64) -> [f64; 5] {
    let a = alpha;
    let h2 = 2.0 * a * a;
    let h3 = 4.0 * a * (1.0 - a) * (1.0 - a);
    let h4 = 2.0 * a * a * (a - 1.0) * (a - 1.0) + (2.0 * a - 1.0) * (2.0 * a - 1.0);
    [1.0, 0.0, h2, h3, h4]
}

/// The polynomial the solver uses: eq. (8) for four stages, the determinant otherwise.
pub fn characteristic_polynomial(alpha: f64, stages: usize) -> Vec<f64> {
    if stages == 4 {
        eq8_polynomial(alpha).to_vec()
    } else {
        polynomial_from_determinant(alpha, stages)
    }
}

/// Roots of c0 + c1 H + ... as the eigenvalues of the companion matrix, or None where
/// the eigenvalues do not converge. Leading coefficients below 1e-13 of the largest are
/// dropped first, so a degree that falls at some alpha gives no roots at infinity.
pub fn polynomial_roots(coefficients: &[f64]) -> Option<Vec<Complex<f64>>> {
    let scale = coefficients.iter().fold(0.0_f64, |m, c| m.max(c.abs()));
    if scale == 0.0 {
        return Some(Vec::new());
    }
    let mut degree = coefficients.len() - 1;
    while degree > 0 && coefficients[degree].abs() <= 1e-13 * scale {
        degree -= 1;
    }
    if degree == 0 {
        return Some(Vec::new());
    }
    let used = &coefficients[..=degree];

    // nalgebra's double-shift QR has no exceptional shift, so it never converges on an
    // orthogonal companion such as that of 1 + H^4 (alpha = 0). We bound its sweeps and
    // then try the companion of p(z + s) at a few fixed shifts.
    for shift in [0.0, 0.25, -0.375, 0.5] {
        let shifted = taylor_shift(used, shift);
        if let Some(eigenvalues) = companion_eigenvalues(&shifted) {
            let roots = eigenvalues
                .into_iter()
                .map(|z| polish(used, z + shift))
                .collect();
            return Some(roots);
        }
    }
    None
}

fn companion_eigenvalues(coefficients: &[f64]) -> Option<Vec<Complex<f64>>> {
    let degree = coefficients.len() - 1;
    let lead = coefficients[degree];
    let mut companion = DMatrix::<f64>::zeros(degree, degree);
    for i in 1..degree {
        companion[(i, i - 1)] = 1.0;
    }
    for i in 0..degree {
        companion[(i, degree - 1)] = -coefficients[i] / lead;
    }
    let schur = Schur::try_new(companion, f64::EPSILON, 100 * degree)?;
    Some(schur.complex_eigenvalues().iter().copied().collect())
}

/// Coefficients of p(z + s), c0 first.
fn taylor_shift(coefficients: &[f64], shift: f64) -> Vec<f64> {
    let mut out = coefficients.to_vec();
    if shift == 0.0 {
        return out;
    }
    let n = out.len();
    for start in 0..n - 1 {
        for k in (start..n - 1).rev() {
            out[k] += shift * out[k + 1];
        }
    }
    out
}

fn evaluate(coefficients: &[f64], z: Complex<f64>) -> (Complex<f64>, Complex<f64>) {
    let mut value = Complex::new(0.0, 0.0);
    let mut slope = Complex::new(0.0, 0.0);
    for c in coefficients.iter().rev() {
        slope = slope * z + value;
        value = value * z + c;
    }
    (value, slope)
}

/// A few Newton steps on the unshifted polynomial, each kept only if it lowers |p|.
fn polish(coefficients: &[f64], mut z: Complex<f64>) -> Complex<f64> {
    for _ in 0..3 {
        let (value, slope) = evaluate(coefficients, z);
        if slope.norm() == 0.0 {
            break;
        }
        let next = z - value / slope;
        if evaluate(coefficients, next).0.norm() < value.norm() {
            z = next;
        } else {
            break;
        }
    }
    z
}

/// The mode a root gives, if a single pole can give it: the angle strictly inside
/// (-pi/2, 0) and x = tan(-arg H) at most X_MAX.
pub fn mode_of_root(h: Complex<f64>) -> Option<Mode> {
    let angle = h.arg();
    if !(angle > -std::f64::consts::FRAC_PI_2 && angle < 0.0) {
        return None;
    }
    let x = (-angle).tan();
    if !(x.is_finite() && x <= X_MAX) {
        return None;
    }
    Some(Mode {
        h,
        fs_over_f0: x,
        a_min: h.norm() * (1.0 + x * x).sqrt(),
    })
}

/// The wanted mode is the one with the least A_min; every other one is returned with its
/// gain ratio to it. On equal gains the first given wins.
pub fn pick_wanted(modes: &[Mode]) -> (Option<Mode>, Vec<OtherMode>) {
    let Some(best) = modes
        .iter()
        .enumerate()
        .fold(None::<(usize, &Mode)>, |best, (i, m)| match best {
            Some((_, b)) if b.a_min <= m.a_min => best,
            _ => Some((i, m)),
        })
    else {
        return (None, Vec::new());
    };

    let (best_index, wanted) = (best.0, *best.1);
    let others = modes
        .iter()
        .enumerate()
        .filter(|(i, _)| *i != best_index)
        .map(|(_, m)| OtherMode {
            mode: *m,
            gain_ratio: m.a_min / wanted.a_min,
        })
        .collect();
    (Some(wanted), others)
}

pub fn solve(alpha: f64, stages: usize) -> Result<Solution, ModelError> {
    check_inputs(alpha, stages)?;
    let roots = polynomial_roots(&characteristic_polynomial(alpha, stages))
        .ok_or(ModelError::NoConvergence { alpha, stages })?;
    let modes: Vec<Mode> = roots.into_iter().filter_map(mode_of_root).collect();
    let (wanted, others) = pick_wanted(&modes);
    Ok(Solution {
        alpha,
        stages,
        wanted,
        others,
    })
}

/// The four-stage wanted mode in closed form: each node lags the one before by 45 degrees.
pub fn closed_form_4(alpha: f64) -> (f64, f64) {
    let x = 1.0 + SQRT_2 * alpha / (1.0 - alpha);
    let a_min = SQRT_2 / (1.0 - alpha);
    (x, a_min)
}

/// One of the paper's published figures against ours. None stands for "no solution".
#[derive(Debug, Clone, PartialEq)]
pub struct PublishedCheck {
    pub name: &'static str,
    pub figure: &'static str,
    pub ours: Option<f64>,
    pub published: Option<f64>,
    pub tolerance: f64,
}

impl PublishedCheck {
    /// Relative difference, where both are numbers.
    pub fn difference(&self) -> Option<f64> {
        match (self.ours, self.published) {
            (Some(o), Some(p)) => Some((o - p) / p),
            _ => None,
        }
    }

    pub fn passes(&self) -> bool {
        match (self.ours, self.published) {
            (None, None) => true,
            (Some(_), Some(_)) => self.difference().is_some_and(|d| d.abs() <= self.tolerance),
            _ => false,
        }
    }
}

/// The paper's checks: eq. (9), eq. (10), the three-stage single-path ring and the
/// alpha = 0.341 point of section III.1, whose published figures are rounded to 0.1 %.
pub fn published_checks() -> Result<Vec<PublishedCheck>, ModelError> {
    let exact = 1e-9;
    let four_at_zero = solve(0.0, 4)?.wanted;
    let four_at_one = solve(1.0, 4)?.wanted;
    let three = solve(0.0, 3)?.wanted;
    let point = solve(0.341, 4)?.wanted;
    let x = |m: Option<Mode>| m.map(|m| m.fs_over_f0);
    let gain = |m: Option<Mode>| m.map(|m| m.a_min);
    let row = |name, figure, ours, published, tolerance| PublishedCheck {
        name,
        figure,
        ours,
        published,
        tolerance,
    };
    Ok(vec![
        row("alpha 0, four stages (eq. 9)", "fs/f0", x(four_at_zero), Some(1.0), exact),
        row("alpha 0, four stages (eq. 9)", "A_min", gain(four_at_zero), Some(SQRT_2), exact),
        row("alpha 1, four stages (eq. 10)", "fs/f0", x(four_at_one), None, exact),
        row("three-stage single-path ring", "fs/f0", x(three), Some(3f64.sqrt()), exact),
        row("three-stage single-path ring", "A_min", gain(three), Some(2.0), exact),
        row("alpha 0.341, four stages (III.1)", "fs/f0", x(point), Some(3f64.sqrt()), 1e-3),
        row("alpha 0.341, four stages (III.1)", "A_min", gain(point), Some(2.145), 1e-3),
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::FRAC_PI_2;

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a - b).abs() <= tol * b.abs().max(1.0)
    }

    fn wanted(alpha: f64, stages: usize) -> Mode {
        solve(alpha, stages).unwrap().wanted.expect("a solution")
    }

    #[test]
    fn single_path_four_stages() {
        let m = wanted(0.0, 4);
        assert!(close(m.fs_over_f0, 1.0, 1e-12), "{m:?}");
        assert!(close(m.a_min, SQRT_2, 1e-12), "{m:?}");
    }

    #[test]
    fn single_path_three_stages() {
        let m = wanted(0.0, 3);
        assert!(close(m.fs_over_f0, 3f64.sqrt(), 1e-12), "{m:?}");
        assert!(close(m.a_min, 2.0, 1e-12), "{m:?}");
    }

    #[test]
    fn forward_only_has_no_solution() {
        assert_eq!(solve(1.0, 4).unwrap().wanted, None);
        assert_eq!(solve(1.0 - 1e-12, 4).unwrap().wanted, None);
    }

    #[test]
    fn just_inside_the_admissible_edge() {
        // x = 1 + sqrt 2 * 1e5, well under X_MAX; the near-double root costs about 0.1 %
        let alpha = 1.0 - 1e-5;
        let m = wanted(alpha, 4);
        let (x, a_min) = closed_form_4(alpha);
        assert!(close(m.fs_over_f0, x, 1e-2), "{m:?} against {x}");
        assert!(close(m.a_min, a_min, 1e-2), "{m:?} against {a_min}");
    }

    #[test]
    fn published_point() {
        let m = wanted(0.341, 4);
        assert!(close(m.fs_over_f0, 3f64.sqrt(), 1e-3), "{m:?}");
        assert!(close(m.a_min, 2.145, 1e-3), "{m:?}");
    }

    #[test]
    fn closed_form_at_fifty_alphas() {
        for i in 0..50 {
            let alpha = 0.9 * i as f64 / 49.0;
            let m = wanted(alpha, 4);
            let (x, a_min) = closed_form_4(alpha);
            assert!(close(m.fs_over_f0, x, 1e-9), "alpha {alpha}: {m:?} against {x}");
            assert!(close(m.a_min, a_min, 1e-9), "alpha {alpha}: {m:?} against {a_min}");

            let lag = Complex::from_polar(1.0 - alpha, FRAC_PI_2 / 2.0)
                + Complex::from_polar(alpha, FRAC_PI_2);
            let h = Complex::new(1.0, 0.0) / lag;
            assert!((m.h - h).norm() <= 1e-9, "alpha {alpha}: H {} against {h}", m.h);
        }
    }

    #[test]
    fn eq8_matches_determinant() {
        for i in 0..=40 {
            let alpha = i as f64 / 40.0;
            let closed = eq8_polynomial(alpha);
            let interpolated = polynomial_from_determinant(alpha, 4);
            assert_eq!(interpolated.len(), 5);
            for (k, (c, d)) in closed.iter().zip(&interpolated).enumerate() {
                assert!((c - d).abs() <= 1e-12, "alpha {alpha}, H^{k}: eq. (8) {c}, det {d}");
            }
        }
    }

    #[test]
    fn determinant_vanishes_at_roots() {
        for stages in MIN_STAGES..=MAX_STAGES {
            for i in 0..20 {
                let alpha = 0.95 * i as f64 / 19.0;
                for h in polynomial_roots(&polynomial_from_determinant(alpha, stages)).unwrap() {
                    let residual = characteristic_value(alpha, stages, h).norm();
                    assert!(residual <= 1e-9, "{stages} stages, alpha {alpha}, H {h}: {residual}");
                }
            }
        }
    }

    #[test]
    fn alpha_outside_range_fails() {
        for alpha in [-0.01, 1.01, 1.5, -1e-12, 1.0 + 1e-12] {
            assert_eq!(solve(alpha, 4), Err(ModelError::AlphaOutOfRange(alpha)));
        }
        assert!(matches!(solve(f64::NAN, 4), Err(ModelError::AlphaNotFinite(_))));
        assert!(matches!(solve(f64::INFINITY, 4), Err(ModelError::AlphaNotFinite(_))));
        assert!(solve(0.0, 4).is_ok() && solve(1.0, 4).is_ok());
    }

    #[test]
    fn stages_outside_range_fail() {
        assert_eq!(solve(0.2, 2), Err(ModelError::Stages(2)));
        assert_eq!(solve(0.2, 7), Err(ModelError::Stages(7)));
        assert!(solve(0.2, 3).is_ok() && solve(0.2, 6).is_ok());
    }

    #[test]
    fn admissibility_edges() {
        let at = |deg: f64| Complex::from_polar(0.8, deg.to_radians());
        assert!(mode_of_root(at(-45.0)).is_some());
        assert!(mode_of_root(at(0.0)).is_none());
        assert!(mode_of_root(at(45.0)).is_none());
        assert!(mode_of_root(at(-135.0)).is_none());
        assert!(mode_of_root(Complex::new(0.0, -1.0)).is_none());
        assert!(mode_of_root(at(-1e-9)).is_some());

        // x just under and just over X_MAX
        let edge = |x: f64| Complex::from_polar(1.0, -x.atan());
        assert!(mode_of_root(edge(0.999 * X_MAX)).is_some());
        assert!(mode_of_root(edge(1.001 * X_MAX)).is_none());
    }

    #[test]
    fn wanted_mode_is_least_gain_in_either_order() {
        let low = mode_of_root(Complex::from_polar(0.5, -0.6)).unwrap();
        let high = mode_of_root(Complex::from_polar(0.3, -1.2)).unwrap();
        assert!(low.a_min < high.a_min);

        for modes in [[low, high], [high, low]] {
            let (w, others) = pick_wanted(&modes);
            assert_eq!(w, Some(low));
            assert_eq!(others.len(), 1);
            assert_eq!(others[0].mode, high);
            assert!(close(others[0].gain_ratio, high.a_min / low.a_min, 1e-15));
            assert!(others[0].gain_ratio > 1.0);
        }
        assert_eq!(pick_wanted(&[]), (None, Vec::new()));
    }

    #[test]
    fn dropped_degree_gives_no_root_at_infinity() {
        let roots = polynomial_roots(&[1.0, 2.0, 1e-20]).unwrap();
        assert_eq!(roots.len(), 1);
        assert!((roots[0] + Complex::new(0.5, 0.0)).norm() < 1e-15);
        assert_eq!(polynomial_roots(&[1.0, 0.0]), Some(Vec::new()));
        assert_eq!(polynomial_roots(&[0.0, 0.0]), Some(Vec::new()));
    }

    #[test]
    fn orthogonal_companion_converges() {
        // the plain companion of 1 + H^4 never converges, so this goes through a shift
        let mut roots = polynomial_roots(&[1.0, 0.0, 0.0, 0.0, 1.0]).unwrap();
        roots.sort_by(|a, b| a.arg().total_cmp(&b.arg()));
        for (k, r) in roots.iter().enumerate() {
            let expected = Complex::from_polar(1.0, (2.0 * k as f64 - 3.0) * FRAC_PI_2 / 2.0);
            assert!((r - expected).norm() < 1e-12, "root {k}: {r} against {expected}");
        }
        assert_eq!(taylor_shift(&[1.0, 2.0, 3.0], 0.5), vec![2.75, 5.0, 3.0]);
    }

    #[test]
    fn frequency_rises_with_alpha() {
        // three stages have no solution from alpha 0.5 on
        for stages in MIN_STAGES..=MAX_STAGES {
            let steps = if stages == 3 { 9 } else { 18 };
            let mut last = 0.0;
            for i in 0..=steps {
                let m = wanted(0.05 * i as f64, stages);
                assert!(m.fs_over_f0 > last, "{stages} stages at alpha {}", 0.05 * i as f64);
                last = m.fs_over_f0;
            }
        }
    }

    #[test]
    fn published_checks_pass() {
        let checks = published_checks().unwrap();
        assert_eq!(checks.len(), 7);
        for c in &checks {
            assert!(c.passes(), "{c:?}");
        }
    }

    #[test]
    fn published_check_limits() {
        let at = |ours, published| PublishedCheck {
            name: "case",
            figure: "fs/f0",
            ours,
            published,
            tolerance: 1e-3,
        };
        assert!(at(Some(2.0 * 1.0009), Some(2.0)).passes());
        assert!(!at(Some(2.0 * 1.0011), Some(2.0)).passes());
        assert!(at(Some(2.0 * 0.9991), Some(2.0)).passes());
        assert!(!at(Some(2.0 * 0.9989), Some(2.0)).passes());
        assert!(at(None, None).passes());
        assert!(!at(Some(1.0), None).passes());
        assert!(!at(None, Some(1.0)).passes());
        assert!(!at(Some(f64::NAN), Some(1.0)).passes());
    }
}
