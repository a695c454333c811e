//! Command-line values of the model: alpha, the stage count and an alpha sweep.

use crate::model::{MAX_STAGES, MIN_STAGES};

pub const MAX_POINTS: usize = 1_000_000;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sweep {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Sweep {
    pub fn count(&self) -> usize {
        (self.intervals() as usize).saturating_add(1)
    }

    fn intervals(&self) -> f64 {
        ((self.stop - self.start) / self.step + 1e-9).floor()
    }

    /// Alphas from start by step up to stop, rounded to 1e-12 so that 0.05 steps print
    /// as 0.15 and not 0.15000000000000002.
    pub fn alphas(&self) -> Vec<f64> {
        (0..self.count())
            .map(|i| {
                let alpha = self.start + i as f64 * self.step;
                ((alpha * 1e12).round() / 1e12).min(self.stop)
            })
            .collect()
    }
}

fn number(text: &str, what: &str) -> Result<f64, String> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| format!("{what} '{text}' is not a number"))?;
    if !value.is_finite() {
        return Err(format!("{what} '{text}' is not a finite number"));
    }
    Ok(value)
}

pub fn parse_alpha(text: &str) -> Result<f64, String> {
    let alpha = number(text, "alpha")?;
    if !(0.0..=1.0).contains(&alpha) {
        return Err(format!("alpha {text} is outside [0, 1]"));
    }
    Ok(alpha)
}

pub fn parse_stages(text: &str) -> Result<usize, String> {
    let stages: usize = text
        .trim()
        .parse()
        .map_err(|_| format!("stages '{text}' is not a whole number"))?;
    if !(MIN_STAGES..=MAX_STAGES).contains(&stages) {
        return Err(format!("{stages} stages: the model takes {MIN_STAGES} to {MAX_STAGES}"));
    }
    Ok(stages)
}

pub fn parse_sweep(text: &str) -> Result<Sweep, String> {
    let fields: Vec<&str> = text.split(':').collect();
    if fields.len() != 3 {
        return Err(format!("sweep '{text}' is not START:STOP:STEP"));
    }
    let start = parse_alpha(fields[0]).map_err(|e| format!("sweep '{text}': start {e}"))?;
    let stop = parse_alpha(fields[1]).map_err(|e| format!("sweep '{text}': stop {e}"))?;
    let step = number(fields[2], "step").map_err(|e| format!("sweep '{text}': {e}"))?;
    if step <= 0.0 {
        return Err(format!("sweep '{text}': the step must be above 0"));
    }
    if stop < start {
        return Err(format!("sweep '{text}': stop is below start"));
    }
    let sweep = Sweep { start, stop, step };
    if sweep.intervals() + 1.0 > MAX_POINTS as f64 {
        return Err(format!("sweep '{text}': more than {MAX_POINTS} points"));
    }
    Ok(sweep)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn alpha_edges() {
        assert_eq!(parse_alpha("0"), Ok(0.0));
        assert_eq!(parse_alpha("1"), Ok(1.0));
        assert!(parse_alpha("1.0000001").unwrap_err().contains("outside [0, 1]"));
        assert!(parse_alpha("-0.0000001").unwrap_err().contains("outside [0, 1]"));
        assert!(parse_alpha("abc").unwrap_err().contains("'abc' is not a number"));
        assert!(parse_alpha("").unwrap_err().contains("is not a number"));
        assert!(parse_alpha("nan").unwrap_err().contains("not a finite number"));
    }

    #[test]
    fn stages_edges() {
        assert_eq!(parse_stages("3"), Ok(3));
        assert_eq!(parse_stages("6"), Ok(6));
        assert!(parse_stages("2").unwrap_err().contains("3 to 6"));
        assert!(parse_stages("7").unwrap_err().contains("3 to 6"));
        assert!(parse_stages("4.5").unwrap_err().contains("'4.5' is not a whole number"));
        assert!(parse_stages("-4").is_err());
    }

    #[test]
    fn sweep_points() {
        let sweep = parse_sweep("0:0.5:0.05").unwrap();
        let alphas = sweep.alphas();
        assert_eq!(alphas.len(), 11);
        assert_eq!(alphas[3], 0.15);
        assert_eq!(alphas[10], 0.5);
        assert_eq!(parse_sweep("0.2:0.2:0.1").unwrap().alphas(), vec![0.2]);
        assert_eq!(parse_sweep("0:1:0.3").unwrap().alphas(), vec![0.0, 0.3, 0.6, 0.9]);
    }

    #[test]
    fn malformed_sweeps_fail() {
        for (text, says) in [
            ("0:0.5", "not START:STOP:STEP"),
            ("0:0.5:0.1:2", "not START:STOP:STEP"),
            ("a:0.5:0.1", "start alpha 'a' is not a number"),
            ("0:1.5:0.1", "stop alpha 1.5 is outside"),
            ("0:0.5:0", "step must be above 0"),
            ("0:0.5:-0.1", "step must be above 0"),
            ("0:0.5:x", "step 'x' is not a number"),
            ("0.5:0.4:0.1", "stop is below start"),
            ("0:1:1e-6", "more than 1000000 points"),
            ("0:1:1e-300", "more than 1000000 points"),
        ] {
            let error = parse_sweep(text).unwrap_err();
            assert!(error.contains(says), "{text}: {error}");
            assert!(error.contains(text), "{text}: {error}");
        }
        assert_eq!(parse_sweep("0:0.999999:1e-6").unwrap().count(), MAX_POINTS);
    }
}
