use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};
use serde::Serialize;

use veering::model::{self, Mode, Solution};
use veering::sweep::{self, Sweep};

#[derive(Parser)]
#[command(name = "veering", version, about = "CML multipath ring oscillators on SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Solve the phase-interpolator model for fs/f0 and the least DC gain
    Model(ModelArgs),
}

#[derive(Args)]
#[command(group = clap::ArgGroup::new("what").required(true).args(["alpha", "sweep", "check"]))]
struct ModelArgs {
    /// Forward weight, 0 to 1
    #[arg(long, value_parser = sweep::parse_alpha, allow_hyphen_values = true)]
    alpha: Option<f64>,

    /// START:STOP:STEP in alpha
    #[arg(long, value_parser = sweep::parse_sweep, allow_hyphen_values = true)]
    sweep: Option<Sweep>,

    /// The paper's published figures against ours
    #[arg(long)]
    check: bool,

    /// Stages in the ring, 3 to 6
    #[arg(long, default_value = "4", value_parser = sweep::parse_stages, allow_hyphen_values = true)]
    stages: usize,

    /// JSON on stdout instead of a table
    #[arg(long, conflicts_with = "check")]
    json: bool,
}

#[derive(Serialize)]
struct ModeOut {
    fs_over_f0: f64,
    a_min: f64,
    h_re: f64,
    h_im: f64,
    #[serde(skip_serializing_if = "Option::is_none")]
    gain_ratio: Option<f64>,
}

#[derive(Serialize)]
struct PointOut {
    alpha: f64,
    solution: Option<ModeOut>,
    other_modes: Vec<ModeOut>,
}

#[derive(Serialize)]
struct SweepOut {
    stages: usize,
    points: Vec<PointOut>,
}

fn mode_out(mode: &Mode, gain_ratio: Option<f64>) -> ModeOut {
    ModeOut {
        fs_over_f0: mode.fs_over_f0,
        a_min: mode.a_min,
        h_re: mode.h.re,
        h_im: mode.h.im,
        gain_ratio,
    }
}

fn point_out(s: &Solution) -> PointOut {
    PointOut {
        alpha: s.alpha,
        solution: s.wanted.as_ref().map(|m| mode_out(m, None)),
        other_modes: s
            .others
            .iter()
            .map(|o| mode_out(&o.mode, Some(o.gain_ratio)))
            .collect(),
    }
}

fn others_text(s: &Solution) -> String {
    if s.others.is_empty() {
        return "none".to_string();
    }
    s.others
        .iter()
        .map(|o| {
            format!(
                "{:.6} {:.6} x{:.4}",
                o.mode.fs_over_f0, o.mode.a_min, o.gain_ratio
            )
        })
        .collect::<Vec<_>>()
        .join(", ")
}

fn table(stages: usize, solutions: &[Solution]) -> String {
    let mut out = format!("# veering model, {stages} stages\n");
    out += &format!(
        "{:<10} {:>12} {:>12}  {}\n",
        "alpha", "fs/f0", "A_min", "other modes (fs/f0 A_min x gain ratio)"
    );
    for s in solutions {
        match &s.wanted {
            Some(m) => {
                out += &format!(
                    "{:<10} {:>12.6} {:>12.6}  {}\n",
                    s.alpha,
                    m.fs_over_f0,
                    m.a_min,
                    others_text(s)
                )
            }
            None => out += &format!("{:<10} {:>12} {:>12}\n", s.alpha, "no solution", "-"),
        }
    }
    out
}

fn check_table(checks: &[model::PublishedCheck]) -> String {
    let number = |v: Option<f64>| v.map_or("no solution".to_string(), |v| format!("{v:.6}"));
    let mut out = format!(
        "{:<34} {:<6} {:>12} {:>12} {:>11}  {}\n",
        "check", "figure", "ours", "published", "difference", "result"
    );
    for c in checks {
        let difference = c
            .difference()
            .map_or("-".to_string(), |d| format!("{:.4} %", 100.0 * d));
        out += &format!(
            "{:<34} {:<6} {:>12} {:>12} {:>11}  {}\n",
            c.name,
            c.figure,
            number(c.ours),
            number(c.published),
            difference,
            if c.passes() { "pass" } else { "FAIL" }
        );
    }
    out
}

fn run_model(args: &ModelArgs) -> Result<(String, bool), String> {
    if args.check {
        let checks = model::published_checks().map_err(|e| e.to_string())?;
        let all_pass = checks.iter().all(|c| c.passes());
        return Ok((check_table(&checks), all_pass));
    }

    let alphas = match (&args.sweep, args.alpha) {
        (Some(sweep), _) => sweep.alphas(),
        (None, Some(alpha)) => vec![alpha],
        (None, None) => return Err("give --alpha, --sweep or --check".to_string()),
    };
    let solutions = alphas
        .iter()
        .map(|&a| model::solve(a, args.stages))
        .collect::<Result<Vec<_>, _>>()
        .map_err(|e| e.to_string())?;

    let text = if args.json {
        let out = SweepOut {
            stages: args.stages,
            points: solutions.iter().map(point_out).collect(),
        };
        serde_json::to_string_pretty(&out).map_err(|e| e.to_string())? + "\n"
    } else {
        table(args.stages, &solutions)
    };
    Ok((text, true))
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Model(args) => run_model(args),
    };

    // Output is printed only once it is whole, so a failure leaves stdout empty.
    match result {
        Ok((text, ok)) => {
            print!("{text}");
            if ok {
                ExitCode::SUCCESS
            } else {
                eprintln!("veering model: a published check failed");
                ExitCode::FAILURE
            }
        }
        Err(message) => {
            eprintln!("veering model: {message}");
            ExitCode::from(2)
        }
    }
}
