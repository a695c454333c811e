//! Small SVG line plots for the documents.

pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

pub struct Axis {
    pub label: String,
    pub log: bool,
}

const WIDTH: f64 = 640.0;
const HEIGHT: f64 = 420.0;
const LEFT: f64 = 70.0;
const RIGHT: f64 = 150.0;
const TOP: f64 = 30.0;
const BOTTOM: f64 = 50.0;
const COLOURS: [&str; 6] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#17becf"];

fn transform(value: f64, log: bool) -> f64 {
    if log {
        value.log10()
    } else {
        value
    }
}

/// Tick values: whole decades on a log axis, about six round steps on a linear one.
fn ticks(low: f64, high: f64, log: bool) -> Vec<f64> {
    if log {
        return (low.floor() as i32..=high.ceil() as i32)
            .map(f64::from)
            .filter(|t| *t >= low - 1e-9 && *t <= high + 1e-9)
            .collect();
    }
    let raw = (high - low) / 6.0;
    let magnitude = 10f64.powf(raw.log10().floor());
    let step = [1.0, 2.0, 5.0, 10.0]
        .iter()
        .map(|m| m * magnitude)
        .find(|s| *s >= raw)
        .unwrap_or(10.0 * magnitude);
    let mut t = (low / step).ceil() * step;
    let mut out = Vec::new();
    while t <= high + 1e-9 * step {
        out.push(t);
        t += step;
    }
    out
}

fn tick_label(t: f64, log: bool) -> String {
    if log {
        format!("1e{}", t as i32)
    } else {
        format!("{}", (t * 1e6).round() / 1e6)
    }
}

pub fn svg(title: &str, x: &Axis, y: &Axis, series: &[Series]) -> String {
    let points = series
        .iter()
        .flat_map(|s| s.points.iter())
        .filter(|(px, py)| (!x.log || *px > 0.0) && (!y.log || *py > 0.0));
    let (mut x0, mut x1, mut y0, mut y1) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY, f64::NEG_INFINITY);
    for &(px, py) in points {
        let (tx, ty) = (transform(px, x.log), transform(py, y.log));
        x0 = x0.min(tx);
        x1 = x1.max(tx);
        y0 = y0.min(ty);
        y1 = y1.max(ty);
    }
    if x1 <= x0 {
        x1 = x0 + 1.0;
    }
    if y1 <= y0 {
        y1 = y0 + 1.0;
    }
    if !y.log {
        y0 = y0.min(0.0);
    }
    let plot_w = WIDTH - LEFT - RIGHT;
    let plot_h = HEIGHT - TOP - BOTTOM;
    let sx = |v: f64| LEFT + (v - x0) / (x1 - x0) * plot_w;
    let sy = |v: f64| TOP + plot_h - (v - y0) / (y1 - y0) * plot_h;

    let mut out = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">\n\
         <rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n\
         <text x=\"{}\" y=\"18\" text-anchor=\"middle\" font-size=\"14\">{title}</text>\n",
        LEFT + plot_w / 2.0
    );
    for t in ticks(x0, x1, x.log) {
        let px = sx(t);
        out += &format!(
            "<line x1=\"{px:.1}\" y1=\"{TOP}\" x2=\"{px:.1}\" y2=\"{:.1}\" stroke=\"#ddd\"/>\n\
             <text x=\"{px:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n",
            TOP + plot_h,
            TOP + plot_h + 16.0,
            tick_label(t, x.log)
        );
    }
    for t in ticks(y0, y1, y.log) {
        let py = sy(t);
        out += &format!(
            "<line x1=\"{LEFT}\" y1=\"{py:.1}\" x2=\"{:.1}\" y2=\"{py:.1}\" stroke=\"#ddd\"/>\n\
             <text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>\n",
            LEFT + plot_w,
            LEFT - 6.0,
            py + 4.0,
            tick_label(t, y.log)
        );
    }
    out += &format!(
        "<rect x=\"{LEFT}\" y=\"{TOP}\" width=\"{plot_w}\" height=\"{plot_h}\" fill=\"none\" stroke=\"black\"/>\n\
         <text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n\
         <text x=\"16\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 16 {:.1})\">{}</text>\n",
        LEFT + plot_w / 2.0,
        HEIGHT - 12.0,
        x.label,
        TOP + plot_h / 2.0,
        TOP + plot_h / 2.0,
        y.label
    );

    for (k, s) in series.iter().enumerate() {
        let colour = COLOURS[k % COLOURS.len()];
        let path: Vec<String> = s
            .points
            .iter()
            .filter(|(px, py)| (!x.log || *px > 0.0) && (!y.log || *py > 0.0))
            .map(|&(px, py)| format!("{:.1},{:.1}", sx(transform(px, x.log)), sy(transform(py, y.log))))
            .collect();
        out += &format!(
            "<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" points=\"{}\"/>\n\
             <line x1=\"{:.1}\" y1=\"{:.1}\" x2=\"{:.1}\" y2=\"{:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>\n\
             <text x=\"{:.1}\" y=\"{:.1}\">{}</text>\n",
            path.join(" "),
            WIDTH - RIGHT + 12.0,
            TOP + 10.0 + 18.0 * k as f64,
            WIDTH - RIGHT + 32.0,
            TOP + 10.0 + 18.0 * k as f64,
            WIDTH - RIGHT + 38.0,
            TOP + 14.0 + 18.0 * k as f64,
            s.label
        );
    }
    out += "</svg>\n";
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ticks_cover_the_range() {
        assert_eq!(ticks(-6.3, -3.2, true), vec![-6.0, -5.0, -4.0]);
        let linear = ticks(0.0, 28.0, false);
        assert_eq!(linear, vec![0.0, 5.0, 10.0, 15.0, 20.0, 25.0]);
    }

    #[test]
    fn one_polyline_a_series() {
        let series = [
            Series { label: "a".into(), points: vec![(1e-6, 20.0), (1e-4, 5.0)] },
            Series { label: "b".into(), points: vec![(0.0, 1.0), (1e-5, 10.0)] },
        ];
        let text = svg(
            "t",
            &Axis { label: "x".into(), log: true },
            &Axis { label: "y".into(), log: false },
            &series,
        );
        assert_eq!(text.matches("<polyline").count(), 2);
        // the point at x = 0 cannot go on a log axis and is left out
        assert!(!text.contains("NaN") && !text.contains("inf"));
    }
}
