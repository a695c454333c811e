//! veering measure mode: the mode a ring starts in, from the startup bench's waveforms.
//! We classify the last four cycles before the common-mode kick and the last four before
//! the end of the run as dead, wanted differential, other differential or common mode,
//! and find when the ring entered the wanted mode for good before the kick.

use std::collections::HashMap;
use std::ops::Range;
use std::path::{Path, PathBuf};

use crate::measure::{self, extremes, least_and_greatest, rising, MeasureError, Waves};

pub const PHASES: usize = 8;
const STAGES: usize = PHASES / 2;
const CYCLES: usize = 4;

// limits, volts and degrees
const CM_FLOOR: f64 = 0.050;
const DEAD: f64 = 0.100;
const SPACING_LOW_DEG: f64 = 30.0;
const SPACING_HIGH_DEG: f64 = 60.0;
const BAND: f64 = 0.10;
const HYSTERESIS: f64 = 0.10;
const MIN_PAIRS: usize = 3;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mode {
    Dead = 0,
    Wanted = 1,
    OtherDifferential = 2,
    CommonMode = 3,
}

impl Mode {
    pub fn code(self) -> u8 {
        self as u8
    }
}

/// Bench timing, seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub ramp: f64,
    pub kick: f64,
    pub kick_width: f64,
    pub span: f64,
}

impl Default for Timing {
    fn default() -> Self {
        Timing { ramp: 1e-9, kick: 20e-9, kick_width: 0.3e-9, span: 3e-9 }
    }
}

impl Timing {
    pub fn check(&self) -> Result<(), MeasureError> {
        let Timing { ramp, kick, kick_width, span } = *self;
        if ![ramp, kick, kick_width, span].iter().all(|v| v.is_finite()) {
            return fail("the ramp, kick, kick width and span must be numbers".into());
        }
        if ramp < 0.0 || kick_width < 0.0 {
            return fail(format!("ramp {ramp:e} s and kick width {kick_width:e} s must not be negative"));
        }
        if kick <= ramp {
            return fail(format!("kick at {kick:e} s is not after the ramp's end at {ramp:e} s"));
        }
        if span <= 0.0 {
            return fail(format!("span {span:e} s must be above 0"));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub mode: Mode,
    pub diff_mvpp: f64,
    pub cm_mvpp: f64,
    pub cycles: usize,
    pub f_ghz: f64,
    pub spacing_min_deg: f64,
    pub spacing_max_deg: f64,
    pub band_pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Startup {
    pub pre: Window,
    pub post: Window,
    pub settle_ns: f64,
}

fn fail<T>(message: String) -> Result<T, MeasureError> {
    Err(MeasureError(message))
}

struct Signals<'a> {
    time: &'a [f64],
    phases: &'a [Vec<f64>],
    diff: Vec<Vec<f64>>,
    common: Vec<Vec<f64>>,
}

impl<'a> Signals<'a> {
    fn new(waves: &'a Waves) -> Result<Self, MeasureError> {
        if waves.phases.len() != PHASES {
            return fail(format!("{} phases, expected {PHASES}", waves.phases.len()));
        }
        let pair = |k: usize, f: fn(f64, f64) -> f64| -> Vec<f64> {
            waves.phases[k].iter().zip(&waves.phases[k + STAGES]).map(|(&p, &n)| f(p, n)).collect()
        };
        Ok(Signals {
            time: &waves.time,
            phases: &waves.phases,
            diff: (0..STAGES).map(|k| pair(k, |p, n| p - n)).collect(),
            common: (0..STAGES).map(|k| pair(k, |p, n| 0.5 * (p + n))).collect(),
        })
    }

    /// Samples from `from` to `to`, both included.
    fn range(&self, from: f64, to: f64) -> Range<usize> {
        self.time.partition_point(|&t| t < from)..self.time.partition_point(|&t| t <= to)
    }
}

fn peak_to_peak(v: &[f64]) -> f64 {
    if v.is_empty() {
        return 0.0;
    }
    let (lo, hi) = extremes(v);
    hi - lo
}

/// Rising crossings through `level`; after each, the column must fall below
/// `level - hysteresis` before the next one counts.
fn cycle_starts(time: &[f64], v: &[f64], level: f64, hysteresis: f64) -> Vec<f64> {
    let mut out = Vec::new();
    let mut armed = true;
    for i in 1..v.len() {
        if v[i - 1] < level - hysteresis {
            armed = true;
        }
        let (a, b) = (v[i - 1] - level, v[i] - level);
        if armed && a < 0.0 && b >= 0.0 {
            out.push(time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a));
            armed = false;
        }
    }
    out
}

fn decide(diff: f64, common: f64, cycles: usize, spacing: Option<(f64, f64)>, band: f64) -> Mode {
    if common > CM_FLOOR.max(diff / 2.0) {
        return Mode::CommonMode;
    }
    if diff < DEAD && common < DEAD {
        return Mode::Dead;
    }
    if cycles < CYCLES {
        return Mode::OtherDifferential;
    }
    match spacing {
        Some((low, high)) if low >= SPACING_LOW_DEG && high <= SPACING_HIGH_DEG && band <= BAND => {
            Mode::Wanted
        }
        _ => Mode::OtherDifferential,
    }
}

/// Greatest peak-to-peak of the differential and of the common-mode outputs, volts.
fn amplitudes(s: &Signals, samples: Range<usize>) -> (f64, f64) {
    let greatest = |columns: &[Vec<f64>]| {
        columns.iter().map(|c| peak_to_peak(&c[samples.clone()])).fold(0.0, f64::max)
    };
    (greatest(&s.diff), greatest(&s.common))
}

/// Least and greatest mean spacing from pk to pk+1 over the window, degrees, or None when a
/// pair of phases has fewer than MIN_PAIRS crossings to go by.
fn spacings(s: &Signals, start: f64, end: f64, reach: f64, period: f64) -> Option<(f64, f64)> {
    let window = s.range(start, end);
    let searched = s.range(start, reach);
    let crossings: Vec<Vec<f64>> = s
        .phases
        .iter()
        .map(|p| {
            let (lo, hi) = extremes(&p[window.clone()]);
            rising(&s.time[searched.clone()], &p[searched.clone()], 0.5 * (lo + hi))
        })
        .collect();

    let mut degrees = Vec::with_capacity(PHASES);
    for k in 0..PHASES {
        let next = &crossings[(k + 1) % PHASES];
        let delays: Vec<f64> = crossings[k]
            .iter()
            .filter(|&&t| t <= end)
            .filter_map(|&t| next.get(next.partition_point(|&u| u <= t)).map(|&u| u - t))
            .collect();
        if delays.len() < MIN_PAIRS {
            return None;
        }
        let mean = delays.iter().sum::<f64>() / delays.len() as f64;
        degrees.push(360.0 * mean / period);
    }
    let ((_, low), (_, high)) = least_and_greatest(&degrees);
    Some((low, high))
}

/// Worst spread of one stage's cycle-by-cycle differential swing, as a fraction of its
/// greatest cycle.
fn band(s: &Signals, starts: &[f64]) -> f64 {
    let mut worst: f64 = 0.0;
    for column in &s.diff {
        let swings: Vec<f64> = starts
            .windows(2)
            .map(|cycle| peak_to_peak(&column[s.range(cycle[0], cycle[1])]))
            .collect();
        let ((_, least), (_, greatest)) = least_and_greatest(&swings);
        // a stage that is flat over a cycle has no band to speak of, so it fails the limit
        let spread = if greatest > 0.0 { (greatest - least) / greatest } else { 1.0 };
        worst = worst.max(spread);
    }
    worst
}

/// Four whole cycles, from the first of five cycle starts to the last.
fn judge_cycles(s: &Signals, starts: &[f64], reach: f64) -> Window {
    let (start, end) = (starts[0], starts[CYCLES]);
    let (diff, common) = amplitudes(s, s.range(start, end));
    let period = (end - start) / CYCLES as f64;
    let spacing = spacings(s, start, end, reach, period);
    let band = band(s, starts);
    let (spacing_min_deg, spacing_max_deg) = spacing.unwrap_or((0.0, 0.0));
    Window {
        mode: decide(diff, common, CYCLES, spacing, band),
        diff_mvpp: 1e3 * diff,
        cm_mvpp: 1e3 * common,
        cycles: CYCLES,
        f_ghz: 1e-9 / period,
        spacing_min_deg,
        spacing_max_deg,
        band_pct: 100.0 * band,
    }
}

struct Judged {
    window: Window,
    start: f64,
    end: f64,
}

fn judge_interval(s: &Signals, from: f64, to: f64) -> Result<Judged, MeasureError> {
    let samples = s.range(from, to);
    if samples.len() < 2 {
        return fail(format!("fewer than 2 samples from {:.4} to {:.4} ns", from * 1e9, to * 1e9));
    }
    // Cycles are counted on p0 - p4 unless a stage's common mode swings more. A pure
    // common-mode ring leaves p0 - p4 with only numerical noise, whose crossings would give
    // a window far shorter than one common-mode cycle.
    let d0 = &s.diff[0][samples.clone()];
    let (common_pp, common) = s
        .common
        .iter()
        .map(|c| (peak_to_peak(&c[samples.clone()]), &c[samples.clone()]))
        .max_by(|a, b| a.0.total_cmp(&b.0))
        .expect("four stages");
    let reference = if common_pp > peak_to_peak(d0) { common } else { d0 };
    let (lo, hi) = extremes(reference);
    let starts = cycle_starts(&s.time[samples.clone()], reference, 0.5 * (lo + hi), HYSTERESIS * (hi - lo));

    if starts.len() > CYCLES {
        let last = &starts[starts.len() - CYCLES - 1..];
        return Ok(Judged { window: judge_cycles(s, last, to), start: last[0], end: last[CYCLES] });
    }
    let cycles = starts.len().saturating_sub(1);
    let (diff, common) = amplitudes(s, samples);
    let window = Window {
        mode: decide(diff, common, cycles, None, 0.0),
        diff_mvpp: 1e3 * diff,
        cm_mvpp: 1e3 * common,
        cycles,
        f_ghz: 0.0,
        spacing_min_deg: 0.0,
        spacing_max_deg: 0.0,
        band_pct: 0.0,
    };
    Ok(Judged { window, start: from, end: to })
}

/// The window of the last four whole cycles between `from` and `to`, seconds, counted on
/// p0 - p4 or on the common mode that swings more.
pub fn classify(waves: &Waves, from: f64, to: f64) -> Result<Window, MeasureError> {
    let s = Signals::new(waves)?;
    Ok(judge_interval(&s, from, to)?.window)
}

fn settle_ns(s: &Signals, timing: &Timing, pre: &Judged) -> f64 {
    let whole = 1e9 * (timing.kick - timing.ramp);
    if pre.window.mode != Mode::Wanted {
        return whole;
    }
    let (lo, hi) = extremes(&s.diff[0][s.range(pre.start, pre.end)]);
    let samples = s.range(timing.ramp, timing.kick);
    let starts = cycle_starts(
        &s.time[samples.clone()],
        &s.diff[0][samples],
        0.5 * (lo + hi),
        HYSTERESIS * (hi - lo),
    );
    if starts.len() <= CYCLES {
        return whole;
    }

    // the trailing run of wanted windows
    let wanted: Vec<bool> = starts
        .windows(CYCLES + 1)
        .map(|w| judge_cycles(s, w, timing.kick).mode == Mode::Wanted)
        .collect();
    let first = match wanted.iter().rposition(|&w| !w) {
        None => 0,
        Some(j) if j + 1 < wanted.len() => j + 1,
        Some(_) => return whole,
    };
    (1e9 * (starts[first] - timing.ramp)).max(0.0)
}

/// Both windows and the settle time of one startup waveform file.
pub fn startup(waves: &Waves, timing: &Timing, source: &str) -> Result<Startup, MeasureError> {
    let named = |e: MeasureError| MeasureError(format!("{source}: {e}"));
    let s = Signals::new(waves).map_err(named)?;
    let (first, end) = (waves.time[0], waves.time[waves.time.len() - 1]);
    if first > timing.ramp {
        return fail(format!(
            "{source}: starts at {:.4} ns, after the ramp's end at {:.4} ns",
            first * 1e9,
            timing.ramp * 1e9
        ));
    }
    let needed = timing.kick + timing.kick_width + timing.span;
    if end <= needed {
        return fail(format!(
            "{source}: ends at {:.4} ns, not after the kick's end and span at {:.4} ns",
            end * 1e9,
            needed * 1e9
        ));
    }

    let pre = judge_interval(&s, timing.ramp.max(timing.kick - timing.span), timing.kick).map_err(named)?;
    let post = judge_interval(&s, (timing.kick + timing.kick_width).max(end - timing.span), end)
        .map_err(named)?;
    let settle_ns = settle_ns(&s, timing, &pre);
    Ok(Startup { pre: pre.window, post: post.window, settle_ns })
}

/// The file's stem without a leading "startup_".
pub fn label(path: &Path) -> Result<String, MeasureError> {
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("");
    let label = stem.strip_prefix("startup_").unwrap_or(stem);
    if label.is_empty() || !label.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return fail(format!("{}: label '{label}' is not a plain name", path.display()));
    }
    Ok(label.to_string())
}

fn line(out: &mut String, name: &str, value: f64, decimals: usize) -> Result<(), MeasureError> {
    if !value.is_finite() {
        return fail(format!("{name} is {value}"));
    }
    out.push_str(&format!("{name} = {value:.decimals$}\n"));
    Ok(())
}

fn window_lines(out: &mut String, prefix: &str, w: &Window) -> Result<(), MeasureError> {
    line(out, &format!("{prefix}_mode"), w.mode.code().into(), 0)?;
    line(out, &format!("{prefix}_diff_mvpp"), w.diff_mvpp, 2)?;
    line(out, &format!("{prefix}_cm_mvpp"), w.cm_mvpp, 2)?;
    line(out, &format!("{prefix}_cycles"), w.cycles as f64, 0)?;
    line(out, &format!("{prefix}_f_ghz"), w.f_ghz, 6)?;
    line(out, &format!("{prefix}_spacing_min_deg"), w.spacing_min_deg, 4)?;
    line(out, &format!("{prefix}_spacing_max_deg"), w.spacing_max_deg, 4)?;
    line(out, &format!("{prefix}_band_pct"), w.band_pct, 3)
}

/// The report of `veering measure mode` over the files in the order given.
pub fn run(paths: &[PathBuf], timing: &Timing) -> Result<String, MeasureError> {
    timing.check()?;
    if paths.is_empty() {
        return fail("no startup waveform file given".into());
    }
    let mut labels: Vec<String> = Vec::with_capacity(paths.len());
    let mut seen: HashMap<String, &PathBuf> = HashMap::new();
    for path in paths {
        let label = label(path)?;
        if let Some(other) = seen.insert(label.clone(), path) {
            return fail(format!(
                "{} and {} have one label, '{label}'",
                other.display(),
                path.display()
            ));
        }
        labels.push(label);
    }

    let mut out = String::new();
    let mut settle: f64 = 0.0;
    let mut first_unwanted = None;
    for (path, label) in paths.iter().zip(&labels) {
        let waves = measure::load(path, PHASES)?;
        let result = startup(&waves, timing, &path.display().to_string())?;
        window_lines(&mut out, &format!("{label}_pre"), &result.pre)?;
        window_lines(&mut out, &format!("{label}_post"), &result.post)?;
        line(&mut out, &format!("{label}_settle_ns"), result.settle_ns, 4)?;
        settle = settle.max(result.settle_ns);
        first_unwanted = first_unwanted
            .or([result.pre.mode, result.post.mode].into_iter().find(|&m| m != Mode::Wanted));
    }
    line(&mut out, "settle_ns", settle, 4)?;
    line(&mut out, "mode", first_unwanted.unwrap_or(Mode::Wanted).code().into(), 0)?;
    line(&mut out, "diff_mode", if first_unwanted.is_none() { 1.0 } else { 0.0 }, 0)?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Eight phases around 1.1 V sampled every 2.5 ps. Stage k's differential output is a
    /// sine lagging stage 0 by phase_deg[k], and its common mode a second harmonic locked
    /// to it. The envelope grows by growth_per_ns until hold_ns and is 1 from there on.
    #[derive(Clone)]
    struct Ring {
        f_ghz: f64,
        diff_mvpp: [f64; 4],
        phase_deg: [f64; 4],
        cm_mvpp: [f64; 4],
        growth_per_ns: f64,
        hold_ns: f64,
        span_ns: f64,
    }

    const EVEN: [f64; 4] = [0.0, 45.0, 90.0, 135.0];

    fn ring() -> Ring {
        Ring {
            f_ghz: 2.0,
            diff_mvpp: [920.0; 4],
            phase_deg: EVEN,
            cm_mvpp: [0.0; 4],
            growth_per_ns: 0.0,
            hold_ns: 0.0,
            span_ns: 3.0,
        }
    }

    impl Ring {
        fn waves(&self) -> Waves {
            let samples = (self.span_ns / 2.5e-3).round() as usize;
            let time: Vec<f64> = (0..=samples).map(|i| i as f64 * 2.5e-12).collect();
            let mut phases = vec![Vec::new(); PHASES];
            for &t in &time {
                let ns = t * 1e9;
                let envelope = (self.growth_per_ns * (ns.min(self.hold_ns) - self.hold_ns)).exp();
                for k in 0..STAGES {
                    let angle = std::f64::consts::TAU * self.f_ghz * ns - self.phase_deg[k].to_radians();
                    let d = envelope * 0.5e-3 * self.diff_mvpp[k] * angle.sin();
                    let c = 0.5e-3 * self.cm_mvpp[k] * (2.0 * angle).cos();
                    phases[k].push(1.1 + c + 0.5 * d);
                    phases[k + STAGES].push(1.1 + c - 0.5 * d);
                }
            }
            Waves { time, phases }
        }

        fn window(&self) -> Window {
            classify(&self.waves(), 0.0, self.span_ns * 1e-9).unwrap()
        }
    }

    /// `base` with the samples from `from` to `to` (ns) taken from `other`.
    fn splice(mut base: Waves, other: &Waves, from: f64, to: f64) -> Waves {
        for (i, &t) in base.time.iter().enumerate() {
            if t >= from * 1e-9 && t < to * 1e-9 {
                for k in 0..PHASES {
                    base.phases[k][i] = other.phases[k][i];
                }
            }
        }
        base
    }

    fn near(value: f64, want: f64, tolerance: f64) -> bool {
        (value - want).abs() <= tolerance
    }

    #[test]
    fn wanted_ring_with_second_harmonic_common_mode() {
        let w = Ring { cm_mvpp: [90.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Wanted, "{w:?}");
        assert_eq!(w.cycles, 4);
        assert!(near(w.f_ghz, 2.0, 1e-4), "{w:?}");
        assert!(near(w.diff_mvpp, 920.0, 0.5) && near(w.cm_mvpp, 90.0, 0.5), "{w:?}");
        assert!(near(w.spacing_min_deg, 45.0, 0.1) && near(w.spacing_max_deg, 45.0, 0.1), "{w:?}");
        assert!(w.band_pct < 0.1, "{w:?}");
    }

    #[test]
    fn common_mode_against_half_the_differential() {
        let w = Ring { cm_mvpp: [455.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Wanted, "{w:?}");
        let w = Ring { cm_mvpp: [465.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::CommonMode, "{w:?}");
    }

    #[test]
    fn common_mode_floor() {
        let w = Ring { diff_mvpp: [60.0; 4], cm_mvpp: [48.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Dead, "{w:?}");
        let w = Ring { diff_mvpp: [60.0; 4], cm_mvpp: [52.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::CommonMode, "{w:?}");
    }

    #[test]
    fn dead_below_100_mv() {
        let w = Ring { diff_mvpp: [98.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Dead, "{w:?}");
        let w = Ring { diff_mvpp: [102.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Wanted, "{w:?}");
    }

    #[test]
    fn pure_common_mode_is_not_dead() {
        // design review DR5
        let w = Ring { diff_mvpp: [0.0; 4], cm_mvpp: [300.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::CommonMode, "{w:?}");
        assert_eq!(w.diff_mvpp, 0.0);
        assert!(near(w.cm_mvpp, 300.0, 0.5), "{w:?}");
    }

    #[test]
    fn slow_common_mode_with_a_flat_differential() {
        // 85 mVpp of common mode at 0.5 GHz, under 1.5 cycles in the 3 ns span, and 1 mV
        // of 17 GHz ripple on p0 alone, which gives p0 - p4 crossings of its own
        let mut waves = Ring { f_ghz: 0.25, diff_mvpp: [0.0; 4], cm_mvpp: [85.0; 4], ..ring() }.waves();
        for (v, &t) in waves.phases[0].iter_mut().zip(&waves.time) {
            *v += 0.5e-3 * (std::f64::consts::TAU * 17e9 * t).sin();
        }
        let w = classify(&waves, 0.0, 3e-9).unwrap();
        assert_eq!(w.mode, Mode::CommonMode, "{w:?}");
        assert!(near(w.cm_mvpp, 85.0, 1.0), "{w:?}");
    }

    #[test]
    fn flat_window_is_dead() {
        let w = Ring { diff_mvpp: [0.0; 4], ..ring() }.window();
        assert_eq!(w.mode, Mode::Dead, "{w:?}");
        assert_eq!((w.cycles, w.f_ghz, w.diff_mvpp, w.cm_mvpp), (0, 0.0, 0.0, 0.0));
    }

    #[test]
    fn spacing_limits_in_every_stage_and_sign() {
        for k in 0..STAGES {
            for sign in [-1.0, 1.0] {
                for (moved, mode) in [(14.0, Mode::Wanted), (16.0, Mode::OtherDifferential)] {
                    let mut phase_deg = EVEN;
                    phase_deg[k] += sign * moved;
                    let w = Ring { phase_deg, ..ring() }.window();
                    assert_eq!(w.mode, mode, "stage {k} moved {}: {w:?}", sign * moved);
                    assert!(near(w.spacing_min_deg, 45.0 - moved, 0.1), "{w:?}");
                    assert!(near(w.spacing_max_deg, 45.0 + moved, 0.1), "{w:?}");
                }
            }
        }
    }

    #[test]
    fn band_limit() {
        // four cycles of 500 ps grow by exp(3 g T) from the first to the last
        for (growth_per_ns, low, high, mode) in
            [(0.0665, 9.0, 10.0, Mode::Wanted), (0.0740, 10.0, 11.0, Mode::OtherDifferential)]
        {
            let w = Ring { growth_per_ns, hold_ns: 3.0, ..ring() }.window();
            assert!(w.band_pct > low && w.band_pct < high, "{w:?}");
            assert_eq!(w.mode, mode, "{w:?}");
        }
    }

    #[test]
    fn three_eighths_a_stage_is_other_differential() {
        let w = Ring { phase_deg: [0.0, 135.0, 270.0, 405.0], ..ring() }.window();
        assert_eq!(w.mode, Mode::OtherDifferential, "{w:?}");
        assert!(near(w.spacing_min_deg, 135.0, 0.1) && near(w.spacing_max_deg, 135.0, 0.1), "{w:?}");
    }

    #[test]
    fn fewer_than_four_cycles_are_not_wanted() {
        let w = Ring { f_ghz: 1.1, ..ring() }.window();
        assert_eq!(w.mode, Mode::OtherDifferential, "{w:?}");
        assert!(w.cycles < 4, "{w:?}");
        assert_eq!((w.f_ghz, w.spacing_min_deg, w.band_pct), (0.0, 0.0, 0.0));
    }

    #[test]
    fn dead_stage_in_a_live_ring_is_other_differential() {
        let mut waves = ring().waves();
        waves.phases[2] = vec![1.1; waves.time.len()];
        waves.phases[6] = vec![1.1; waves.time.len()];
        let w = classify(&waves, 0.0, 3e-9).unwrap();
        assert_eq!(w.mode, Mode::OtherDifferential, "{w:?}");
        assert_eq!((w.spacing_min_deg, w.spacing_max_deg), (0.0, 0.0));
    }

    #[test]
    fn greatest_amplitudes_in_every_stage_and_order() {
        for k in 0..STAGES {
            for (diff, want) in [(1000.0, 1000.0), (800.0, 920.0)] {
                let mut diff_mvpp = [920.0; 4];
                diff_mvpp[k] = diff;
                let w = Ring { diff_mvpp, ..ring() }.window();
                assert!(near(w.diff_mvpp, want, 0.5), "stage {k} at {diff}: {w:?}");
            }
            for (cm, want) in [(120.0, 120.0), (60.0, 90.0)] {
                let mut cm_mvpp = [90.0; 4];
                cm_mvpp[k] = cm;
                let w = Ring { cm_mvpp, ..ring() }.window();
                assert!(near(w.cm_mvpp, want, 0.5), "stage {k} at {cm}: {w:?}");
            }
        }
    }

    #[test]
    fn hysteresis_of_the_cycle_count() {
        // 0 to 1 V: a dip to 0.41 V does not count again, one to 0.39 V does
        let time: Vec<f64> = (0..6).map(|i| i as f64).collect();
        let shallow = [0.0, 1.0, 0.41, 1.0, 0.0, 1.0];
        assert_eq!(cycle_starts(&time, &shallow, 0.5, 0.1), [0.5, 4.5]);
        let deep = [0.0, 1.0, 0.39, 1.0, 0.0, 1.0];
        assert_eq!(cycle_starts(&time, &deep, 0.5, 0.1).len(), 3);
    }

    const TIMING: Timing = Timing { ramp: 1e-9, kick: 8e-9, kick_width: 0.3e-9, span: 3e-9 };

    #[test]
    fn settle_of_a_growing_ring() {
        let grown = Ring { growth_per_ns: 1.0 / 0.3, hold_ns: 3.5, span_ns: 12.0, ..ring() };
        let r = startup(&grown.waves(), &TIMING, "grown").unwrap();
        assert_eq!((r.pre.mode, r.post.mode), (Mode::Wanted, Mode::Wanted), "{r:?}");
        assert!(near(r.settle_ns, 2.5, 0.5), "{r:?}");
    }

    #[test]
    fn settle_after_leaving_and_coming_back() {
        let wanted = Ring { span_ns: 12.0, ..ring() }.waves();
        let other = Ring { phase_deg: [0.0, 135.0, 270.0, 405.0], span_ns: 12.0, ..ring() }.waves();

        // other differential from 5 ns on: never settled before the kick
        let left = splice(wanted.clone(), &other, 5.0, 8.0);
        let r = startup(&left, &TIMING, "left").unwrap();
        assert_eq!((r.pre.mode, r.post.mode), (Mode::OtherDifferential, Mode::Wanted), "{r:?}");
        assert!(near(r.settle_ns, 7.0, 1e-9), "{r:?}");

        // a spell from 3 to 4 ns: settled once it is over
        let back = splice(wanted.clone(), &other, 3.0, 4.0);
        let r = startup(&back, &TIMING, "back").unwrap();
        assert_eq!(r.pre.mode, Mode::Wanted, "{r:?}");
        assert!(r.settle_ns >= 3.0 && r.settle_ns <= 3.5, "{r:?}");

        let r = startup(&wanted, &TIMING, "wanted").unwrap();
        assert!(r.settle_ns <= 0.5, "{r:?}");
    }

    #[test]
    fn file_limits() {
        let waves = Ring { span_ns: 12.0, ..ring() }.waves();
        let ends_at = |ns: f64| Timing { kick: ns * 1e-9 - 3.3e-9, ..TIMING };
        assert!(startup(&waves, &ends_at(11.999), "w").is_ok());
        let e = startup(&waves, &ends_at(12.001), "w").unwrap_err();
        assert!(e.0.contains("w: ends at 12.0000 ns"), "{e}");

        let late = Waves { time: waves.time.iter().map(|t| t + 1.001e-9).collect(), ..waves.clone() };
        let e = startup(&late, &Timing { kick: 8e-9, ..TIMING }, "late").unwrap_err();
        assert!(e.0.contains("late: starts at 1.0010 ns"), "{e}");
        let e = startup(&Waves { phases: waves.phases[..4].to_vec(), ..waves }, &TIMING, "four").unwrap_err();
        assert!(e.0.contains("four: 4 phases"), "{e}");

        assert!(Timing { kick: 1e-9, ..TIMING }.check().is_err());
        assert!(Timing { span: 0.0, ..TIMING }.check().is_err());
        assert!(Timing { kick_width: -1e-12, ..TIMING }.check().is_err());
        assert!(Timing::default().check().is_ok());
    }

    #[test]
    fn labels() {
        assert_eq!(label(Path::new("build/x/startup_lock.txt")).unwrap(), "lock");
        assert_eq!(label(Path::new("vdd.txt")).unwrap(), "vdd");
        assert!(label(Path::new("startup_.txt")).is_err());
        assert!(label(Path::new("a b.txt")).unwrap_err().0.contains("a b.txt"));
    }
}
