//! veering measure: frequency, phase spacings and swing of an eight-phase ring from the
//! waveforms a deck writes (ngspice wrdata with wr_singlescale: time, then p0 .. p7).
//!
//! Each phase's mid level is the middle of its own extremes over the window. Spacings
//! come from rising mid-level crossings of adjacent phases (p8 is p0), each taken from a
//! crossing of pk to the next crossing of pk+1 and averaged over every cycle of the window.

use std::fmt;
use std::path::Path;

/// Fewest whole cycles of p0 a window must hold. The tune bench's window is 6 ns, and a
/// ring far below its target (a broken forward path runs near 1 GHz) must still give its
/// figures, so that its rows fail rather than void the run.
pub const MIN_CYCLES: usize = 5;

#[derive(Debug, Clone, PartialEq)]
pub struct MeasureError(pub String);

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for MeasureError {}

fn fail<T>(message: String) -> Result<T, MeasureError> {
    Err(MeasureError(message))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Waves {
    pub time: Vec<f64>,
    /// One column a phase, p0 first.
    pub phases: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub cycles: usize,
    pub f_ghz: f64,
    /// Spacing from pk to pk+1, degrees, k = 0 .. n-1 (the last is p(n-1) to p0).
    pub spacing_deg: Vec<f64>,
    pub spacing_min_deg: f64,
    pub spacing_max_deg: f64,
    /// Peak-to-peak of pk - p(k+n/2), k = 0 .. n/2-1, mV.
    pub swing_mvpp: Vec<f64>,
    pub swing_min_mvpp: f64,
}

pub fn parse(text: &str, phases: usize, source: &str) -> Result<Waves, MeasureError> {
    let mut time = Vec::new();
    let mut columns = vec![Vec::new(); phases];
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let values: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        let Ok(values) = values else {
            return fail(format!("{source} line {}: not numbers", index + 1));
        };
        if values.len() != phases + 1 {
            return fail(format!(
                "{source} line {}: {} columns, expected time and {phases} phases",
                index + 1,
                values.len()
            ));
        }
        if values.iter().any(|v| !v.is_finite()) {
            return fail(format!("{source} line {}: a value is not finite", index + 1));
        }
        if let Some(&last) = time.last() {
            if values[0] <= last {
                return fail(format!("{source} line {}: time does not rise", index + 1));
            }
        }
        time.push(values[0]);
        for (column, v) in columns.iter_mut().zip(&values[1..]) {
            column.push(*v);
        }
    }
    if time.len() < 2 {
        return fail(format!("{source}: no waveform"));
    }
    Ok(Waves { time, phases: columns })
}

pub fn load(path: &Path, phases: usize) -> Result<Waves, MeasureError> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| MeasureError(format!("{source}: cannot read the waveforms ({e})")))?;
    parse(&text, phases, &source)
}

/// Rising crossings of a column through its mid level, linearly interpolated.
pub(crate) fn rising(time: &[f64], v: &[f64], level: f64) -> Vec<f64> {
    let mut out = Vec::new();
    for i in 1..v.len() {
        let (a, b) = (v[i - 1] - level, v[i] - level);
        if a < 0.0 && b >= 0.0 {
            out.push(time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a));
        }
    }
    out
}

pub(crate) fn extremes(v: &[f64]) -> (f64, f64) {
    v.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), &x| (lo.min(x), hi.max(x)))
}

/// The least and the greatest of a list, each with its first index.
pub fn least_and_greatest(values: &[f64]) -> ((usize, f64), (usize, f64)) {
    let mut least = (0, values[0]);
    let mut greatest = (0, values[0]);
    for (i, &v) in values.iter().enumerate().skip(1) {
        if v < least.1 {
            least = (i, v);
        }
        if v > greatest.1 {
            greatest = (i, v);
        }
    }
    (least, greatest)
}

/// Figures over the samples at or after `from` (seconds).
pub fn measure(waves: &Waves, from: f64) -> Result<Figures, MeasureError> {
    let n = waves.phases.len();
    if n < 2 || n % 2 != 0 {
        return fail(format!("{n} phases: an even number of at least 2 is needed"));
    }
    let start = waves.time.partition_point(|&t| t < from);
    let time = &waves.time[start..];
    if time.len() < 2 {
        return fail(format!("no samples after {from:e} s"));
    }

    let mut crossings = Vec::with_capacity(n);
    for (k, column) in waves.phases.iter().enumerate() {
        let v = &column[start..];
        let (lo, hi) = extremes(v);
        if !(hi - lo > 1e-3) {
            return fail(format!("p{k} swings {:.3e} V: no oscillation", hi - lo));
        }
        crossings.push(rising(time, v, 0.5 * (lo + hi)));
    }

    let p0 = &crossings[0];
    if p0.len() < MIN_CYCLES + 1 {
        return fail(format!(
            "p0 has {} rising crossings in the window: at least {} ({MIN_CYCLES} cycles) are needed",
            p0.len(),
            MIN_CYCLES + 1
        ));
    }
    let cycles = p0.len() - 1;
    let period = (p0[cycles] - p0[0]) / cycles as f64;

    // from each crossing of pk to the first crossing of pk+1 after it
    let mut spacing_deg = Vec::with_capacity(n);
    for k in 0..n {
        let (own, next) = (&crossings[k], &crossings[(k + 1) % n]);
        let mut sum = 0.0;
        let mut count = 0;
        for &t in own {
            let j = next.partition_point(|&u| u <= t);
            if let Some(&u) = next.get(j) {
                sum += u - t;
                count += 1;
            }
        }
        if count < MIN_CYCLES {
            return fail(format!(
                "p{k} to p{}: {count} pairs of crossings, at least {MIN_CYCLES} are needed",
                (k + 1) % n
            ));
        }
        spacing_deg.push(360.0 * (sum / count as f64) / period);
    }

    let half = n / 2;
    let swing_mvpp: Vec<f64> = (0..half)
        .map(|k| {
            let d: Vec<f64> = waves.phases[k][start..]
                .iter()
                .zip(&waves.phases[k + half][start..])
                .map(|(a, b)| a - b)
                .collect();
            let (lo, hi) = extremes(&d);
            1e3 * (hi - lo)
        })
        .collect();

    let ((_, spacing_min), (_, spacing_max)) = least_and_greatest(&spacing_deg);
    let ((_, swing_min), _) = least_and_greatest(&swing_mvpp);
    Ok(Figures {
        cycles,
        f_ghz: 1e-9 / period,
        spacing_deg,
        spacing_min_deg: spacing_min,
        spacing_max_deg: spacing_max,
        swing_mvpp,
        swing_min_mvpp: swing_min,
    })
}

/// The figures as the benches print them: "name = number".
pub fn report(f: &Figures) -> String {
    let mut out = format!(
        "cycles = {}\nf_ghz = {:.6}\nspacing_min_deg = {:.4}\nspacing_max_deg = {:.4}\nswing_mvpp = {:.2}\n",
        f.cycles, f.f_ghz, f.spacing_min_deg, f.spacing_max_deg, f.swing_min_mvpp
    );
    for (k, s) in f.spacing_deg.iter().enumerate() {
        out += &format!("spacing_{k}_deg = {s:.4}\n");
    }
    for (k, s) in f.swing_mvpp.iter().enumerate() {
        out += &format!("swing_{k}_mvpp = {s:.2}\n");
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Triangle waves of period 500 ps sampled every 2.5 ps, phase k rising through its
    /// middle at delays[k] + 18 degrees, swinging amplitudes[k] either side of 0.9 V. The
    /// pieces are straight, so the interpolated crossings are exact.
    fn triangles(delays: &[f64], amplitudes: &[f64], cycles: f64) -> Waves {
        let period = 500e-12;
        let samples = (cycles * 200.0).round() as usize;
        let time: Vec<f64> = (0..=samples).map(|i| i as f64 * 2.5e-12).collect();
        let phases = delays
            .iter()
            .zip(amplitudes)
            .map(|(&deg, &amp)| {
                time.iter()
                    .map(|&t| {
                        let u = (t / period - (deg + 18.0) / 360.0).rem_euclid(1.0);
                        let tri = if u < 0.25 {
                            4.0 * u
                        } else if u < 0.75 {
                            2.0 - 4.0 * u
                        } else {
                            4.0 * u - 4.0
                        };
                        0.9 + amp * tri
                    })
                    .collect()
            })
            .collect();
        Waves { time, phases }
    }

    fn eight(delays: [f64; 8]) -> Waves {
        triangles(&delays, &[0.25; 8], 20.0)
    }

    const EVEN: [f64; 8] = [0.0, 45.0, 90.0, 135.0, 180.0, 225.0, 270.0, 315.0];

    #[test]
    fn even_ring() {
        let f = measure(&eight(EVEN), 0.0).unwrap();
        assert!((f.f_ghz - 2.0).abs() < 1e-9, "{f:?}");
        for s in &f.spacing_deg {
            assert!((s - 45.0).abs() < 1e-6, "{f:?}");
        }
        // pk - p(k+4): two triangles in opposite phase, 4 x 0.25 V peak to peak
        for s in &f.swing_mvpp {
            assert!((s - 1000.0).abs() < 1e-6, "{f:?}");
        }
        assert!(f.cycles >= MIN_CYCLES);
    }

    #[test]
    fn swapped_phases_are_reported() {
        // p1 and p2 swapped: p0 -> p1 is 90, p1 -> p2 is 315, p2 -> p3 is 90 degrees
        let mut delays = EVEN;
        delays.swap(1, 2);
        let f = measure(&eight(delays), 0.0).unwrap();
        let want = [90.0, 315.0, 90.0, 45.0, 45.0, 45.0, 45.0, 45.0];
        for (s, w) in f.spacing_deg.iter().zip(want) {
            assert!((s - w).abs() < 1e-6, "{:?}", f.spacing_deg);
        }
        assert!((f.spacing_min_deg - 45.0).abs() < 1e-6);
        assert!((f.spacing_max_deg - 315.0).abs() < 1e-6);
    }

    #[test]
    fn forty_and_fifty_degrees() {
        let delays = [0.0, 40.0, 90.0, 130.0, 180.0, 220.0, 270.0, 310.0];
        let f = measure(&eight(delays), 0.0).unwrap();
        let want = [40.0, 50.0, 40.0, 50.0, 40.0, 50.0, 40.0, 50.0];
        for (s, w) in f.spacing_deg.iter().zip(want) {
            assert!((s - w).abs() < 1e-6, "{:?}", f.spacing_deg);
        }
        assert!((f.spacing_min_deg - 40.0).abs() < 1e-6);
        assert!((f.spacing_max_deg - 50.0).abs() < 1e-6);
    }

    #[test]
    fn odd_spacing_in_every_position() {
        for k in 0..8 {
            for shift in [-3.6, 3.6] {
                let mut delays = EVEN;
                delays[k] += shift;
                let f = measure(&eight(delays), 0.0).unwrap();
                // the moved phase makes one spacing 45 + shift and the next 45 - shift
                let low = f.spacing_deg.iter().position(|s| (s - 41.4).abs() < 1e-6).unwrap();
                let high = f.spacing_deg.iter().position(|s| (s - 48.6).abs() < 1e-6).unwrap();
                assert_eq!(f.spacing_min_deg, f.spacing_deg[low]);
                assert_eq!(f.spacing_max_deg, f.spacing_deg[high]);
                let (before, after) = ((k + 7) % 8, k);
                if shift > 0.0 {
                    assert_eq!((high, low), (before, after), "phase {k} moved {shift}");
                } else {
                    assert_eq!((low, high), (before, after), "phase {k} moved {shift}");
                }
            }
        }
    }

    #[test]
    fn least_swing_in_every_position_and_order() {
        for k in 0..4 {
            for scale in [0.8, 1.2] {
                let mut amplitudes = [0.25; 8];
                amplitudes[k] *= scale;
                amplitudes[k + 4] *= scale;
                let f = measure(&triangles(&EVEN, &amplitudes, 20.0), 0.0).unwrap();
                let expected = if scale < 1.0 { 800.0 } else { 1000.0 };
                assert!((f.swing_min_mvpp - expected).abs() < 1e-6, "{k} {scale}: {f:?}");
            }
        }
        let values = [3.0, 1.0, 2.0];
        assert_eq!(least_and_greatest(&values), ((1, 1.0), (0, 3.0)));
        let values = [2.0, 1.0, 3.0];
        assert_eq!(least_and_greatest(&values), ((1, 1.0), (2, 3.0)));
    }

    #[test]
    fn cycle_count_edge() {
        // 5.5 cycles give 6 rising crossings of p0 (5 cycles); 4.5 give 5
        assert!(measure(&eight(EVEN), 0.0).is_ok());
        let five = triangles(&EVEN, &[0.25; 8], 5.5);
        assert_eq!(measure(&five, 0.0).unwrap().cycles, 5);
        let four = triangles(&EVEN, &[0.25; 8], 4.5);
        let e = measure(&four, 0.0).unwrap_err();
        assert!(e.0.contains("at least 6 (5 cycles)"), "{e}");
    }

    #[test]
    fn window_and_dead_ring() {
        let w = eight(EVEN);
        let late = measure(&w, 4.5e-9).unwrap();
        assert!(late.cycles < measure(&w, 0.0).unwrap().cycles);
        assert!(measure(&w, 1.0).unwrap_err().0.contains("no samples"));
        let mut flat = w.clone();
        flat.phases[3] = vec![0.9; flat.time.len()];
        assert!(measure(&flat, 0.0).unwrap_err().0.contains("p3 swings"));
    }

    #[test]
    fn garbled_files_fail() {
        assert!(parse("", 8, "w").unwrap_err().0.contains("no waveform"));
        assert!(parse("0 1 2\n", 8, "w").unwrap_err().0.contains("w line 1: 3 columns"));
        let row = |t: f64| format!("{t} 1 1 1 1 1 1 1 1\n");
        let good = row(0.0) + &row(1e-12);
        assert!(parse(&good, 8, "w").is_ok());
        let back = row(1e-12) + &row(0.0);
        assert!(parse(&back, 8, "w").unwrap_err().0.contains("time does not rise"));
        let garbled = row(0.0) + "1e-12 1 x 1 1 1 1 1 1\n";
        assert!(parse(&garbled, 8, "w").unwrap_err().0.contains("w line 2: not numbers"));
        let nan = row(0.0) + "1e-12 1 nan 1 1 1 1 1 1\n";
        assert!(parse(&nan, 8, "w").unwrap_err().0.contains("not finite"));
        let e = load(Path::new("tests/cases/measure/no_such_file.txt"), 8).unwrap_err();
        assert!(e.0.contains("cannot read the waveforms"), "{e}");
    }
}
