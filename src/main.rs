use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};
use serde::Serialize;

use std::path::{Path, PathBuf};

use veering::design;
use veering::fmt;
use veering::gamma;
use veering::netlist;
use veering::size::{self, Target};
use veering::gmid::{self, Table, CORNERS, LENGTHS, TEMPERATURES};
use veering::gmid_run;
use veering::mode;
use veering::model::{self, Mode, Solution};
use veering::plot::{self, Axis, Series};
use veering::sweep::{self, Sweep};
use veering::tile;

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
    /// Sweep nfet_01v8 in ngspice and write the gm/ID tables
    Gmid(GmidArgs),
    /// Figures of one table at a gm/ID
    GmidLookup(LookupArgs),
    /// gm/ID and fT plots of the 27 C tables, as SVG
    GmidPlot(PlotArgs),
    /// Fit gamma, the exponent of I against gm, at every corner and temperature
    Gamma(GammaArgs),
    /// Size the stage and tail for a target and write design.toml
    Size(SizeArgs),
    /// Write the cell netlists and layout parameters of a design
    Netlist(NetlistArgs),
    /// Write a design's limits file from the locked one, frequency rows moved to its target
    Limits(LimitsArgs),
    /// Frequency, phase spacings and swing from a deck's eight-phase waveforms
    Measure(MeasureArgs),
    /// Draw mpro4 from its leaf layouts: build/gds/mpro4.gds
    Tile(TileArgs),
}

#[derive(Args)]
struct TileArgs {
    /// Design file whose trim sets the routes' room
    #[arg(default_value = "designs/mpro4/design.toml")]
    design: PathBuf,
    /// Folder of the leaf GDS (Magic's)
    #[arg(long, default_value = "build/gds")]
    gds: PathBuf,
    /// GDS to write
    #[arg(long, default_value = "build/gds/mpro4.gds")]
    out: PathBuf,
}

// A waves file literally named "mode" is taken for the subcommand; give it as ./mode.
#[derive(Args)]
#[command(args_conflicts_with_subcommands = true, subcommand_negates_reqs = true)]
#[command(disable_help_subcommand = true)]
struct MeasureArgs {
    #[command(subcommand)]
    what: Option<MeasureCommand>,
    /// wrdata file with wr_singlescale: time, then p0 .. p7
    #[arg(required = true)]
    waves: Option<PathBuf>,
    /// Start of the window, seconds
    #[arg(long, default_value_t = 0.0)]
    from: f64,
    /// Phases in the file
    #[arg(long, default_value_t = 8)]
    phases: usize,
}

#[derive(Subcommand)]
enum MeasureCommand {
    /// Start-up mode before the kick and at the end, from the startup bench's waveforms
    Mode(ModeArgs),
}

#[derive(Args)]
struct ModeArgs {
    /// startup_*.txt files (time, then p0 .. p7), each labelled by its stem
    #[arg(required = true)]
    files: Vec<PathBuf>,
    /// End of the supply ramp, seconds
    #[arg(long, default_value = "1e-9")]
    ramp: f64,
    /// Start of the common-mode kick, seconds
    #[arg(long, default_value = "20e-9")]
    kick: f64,
    /// Length of the kick, seconds
    #[arg(long, default_value = "0.3e-9")]
    kick_width: f64,
    /// Interval searched for the last four cycles before the kick and before the end, seconds
    #[arg(long, default_value = "3e-9")]
    span: f64,
}

#[derive(Args)]
struct SizeArgs {
    /// Target file (default: the embedded designs/mpro4/target.toml)
    target: Option<PathBuf>,
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
    /// Design file to write (default: designs/NAME/design.toml)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Routes' load measured on the extracted block (layout/route_load.py --write); its
    /// c_route_ff replaces the target's
    #[arg(long)]
    route: Option<PathBuf>,
}

#[derive(Args)]
struct NetlistArgs {
    /// Design file
    #[arg(default_value = "designs/mpro4/design.toml")]
    design: PathBuf,
    /// Folder for the cell netlists (default: cells/ for mpro4, designs/NAME/cells/ otherwise)
    #[arg(long)]
    cells: Option<PathBuf>,
    /// Layout parameter file (default: build/design/params.tcl for mpro4, build/NAME/params.tcl otherwise)
    #[arg(long)]
    params: Option<PathBuf>,
}

#[derive(Args)]
struct LimitsArgs {
    /// Design file
    design: PathBuf,
    /// The locked limits file
    #[arg(long, default_value = "signoff/mpro4.limits.toml")]
    locked: PathBuf,
    /// Output (default: signoff/NAME.limits.toml)
    #[arg(long)]
    out: Option<PathBuf>,
}

#[derive(Args)]
struct GmidArgs {
    /// Folder the tables are written to
    #[arg(long, default_value = "tables")]
    tables: PathBuf,

    /// Folder of the ngspice runs, one subfolder a run
    #[arg(long, default_value = "build/gmid")]
    runs: PathBuf,

    /// Parallel ngspice runs (default: the cores)
    #[arg(long)]
    workers: Option<usize>,
}

#[derive(Args)]
struct LookupArgs {
    /// Table file
    #[arg(long)]
    table: PathBuf,
    /// Channel length, um (one of the table's)
    #[arg(long)]
    length: f64,
    #[arg(long)]
    vds: f64,
    #[arg(long)]
    vsb: f64,
    /// gm/ID, 1/V
    #[arg(long)]
    gm_id: f64,
}

#[derive(Args)]
struct PlotArgs {
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
    /// Folder for the SVG files
    #[arg(long, default_value = "doc/img")]
    out: PathBuf,
}

#[derive(Args)]
struct GammaArgs {
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
    /// Device width, um (the pair's W)
    #[arg(long, default_value_t = 14.0)]
    width: f64,
    /// Channel length, um
    #[arg(long, default_value_t = 0.15)]
    length: f64,
    #[arg(long, default_value_t = 0.9)]
    vds: f64,
    #[arg(long, default_value_t = 0.6)]
    vsb: f64,
    /// Design current of one device, A; the fit spans a decade each side. The default
    /// is a pair device at a_hi in balance: I_T/4 of the signed-off stage.
    #[arg(long, default_value_t = 175e-6)]
    current: f64,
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

const TABLE_HEADER: &str = "generated by veering gmid (make gmid); do not edit
device sky130_fd_pr__nfet_01v8, W 3.5 um (one finger of the pair), nf 1, no junction areas given
models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
units um, V, A/um, 1/V, F/um, Hz; VSB is the source above the body
cgg/W = (cgg + cgso + cgdo + cgbo)/W, cdd/W = (cdd + cgdo + capbd)/W, fT = gm/(2 pi cgg/W W)";

fn run_gmid(args: &GmidArgs) -> Result<(String, bool), String> {
    let workers = args
        .workers
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    if workers == 0 {
        return Err("--workers 0: at least one is needed".to_string());
    }
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let models = format!("{root}/sky130A/libs.tech/combined/sky130.lib.spice");
    if !Path::new(&models).is_file() {
        return Err(format!("no model library at {models}"));
    }
    let summary = gmid_run::run_all(&args.runs, &args.tables, &models, workers, TABLE_HEADER)
        .map_err(|e| e.to_string())?;
    let mut out = format!(
        "gmid: {} ngspice runs on {} workers in {:.1} s\n",
        summary.runs, summary.workers, summary.seconds
    );
    for path in &summary.tables {
        out += &format!("gmid: wrote {}\n", path.display());
    }
    Ok((out, true))
}

fn run_lookup(args: &LookupArgs) -> Result<(String, bool), String> {
    let table = Table::load(&args.table).map_err(|e| e.to_string())?;
    let p = table
        .lookup(args.length, args.vds, args.vsb, args.gm_id)
        .map_err(|e| e.to_string())?;
    Ok((
        format!(
            "vgs_v {:.4}\nid_per_w_a_um {:.5e}\ngm_id_per_v {:.4}\ngds_id_per_v {:.5e}\ncgg_per_w_f_um {:.5e}\ncdd_per_w_f_um {:.5e}\nft_hz {:.5e}\n",
            p.vgs, p.id_w, p.gm_id, p.gds_id, p.cgg_w, p.cdd_w, p.ft
        ),
        true,
    ))
}

fn load_table(folder: &Path, corner: &str, temperature: i32) -> Result<Table, String> {
    Table::load(&folder.join(gmid::table_name(corner, temperature))).map_err(|e| e.to_string())
}

fn run_plot(args: &PlotArgs) -> Result<(String, bool), String> {
    let (vds, vsb) = (0.9, 0.6);
    let mut by_current = Vec::new();
    let mut by_gm_id = Vec::new();
    let table = load_table(&args.tables, "tt", 27)?;
    for l in LENGTHS {
        // below 1 nA/um gm/ID is flat and fT only follows the current down
        let curve: Vec<_> = gmid::falling_branch(table.curve(l, vds, vsb).map_err(|e| e.to_string())?)
            .iter()
            .filter(|r| r.id_w >= 1e-9)
            .copied()
            .collect();
        let label = format!("L {l} um");
        by_current.push(Series {
            label: label.clone(),
            points: curve.iter().map(|r| (r.id_w, r.gm_id)).collect(),
        });
        by_gm_id.push(Series {
            label,
            points: curve.iter().map(|r| (r.gm_id, r.ft)).collect(),
        });
    }
    let title = format!("nfet_01v8, tt, 27 C, VDS {vds} V, VSB {vsb} V");
    let files = [
        (
            "gmid_vs_idw.svg",
            plot::svg(
                &title,
                &Axis { label: "id/W (A/um)".into(), log: true },
                &Axis { label: "gm/ID (1/V)".into(), log: false },
                &by_current,
            ),
        ),
        (
            "ft_vs_gmid.svg",
            plot::svg(
                &title,
                &Axis { label: "gm/ID (1/V)".into(), log: false },
                &Axis { label: "fT (Hz)".into(), log: true },
                &by_gm_id,
            ),
        ),
    ];
    let mut out = String::new();
    for (name, text) in files {
        let path = args.out.join(name);
        write_file(&path, &text)?;
        out += &format!("gmid-plot: wrote {}\n", path.display());
    }
    Ok((out, true))
}

fn run_gamma(args: &GammaArgs) -> Result<(String, bool), String> {
    let mut out = format!(
        "# gamma: slope of ln I against ln gm, W {} um, L {} um, VDS {} V, VSB {} V, {:.0} uA a decade each side\n",
        args.width,
        args.length,
        args.vds,
        args.vsb,
        args.current * 1e6
    );
    out += &format!(
        "{:<7} {:>6} {:>7} {:>11} {:>11} {:>7} {:>9}\n",
        "corner", "temp", "gamma", "from_ua", "to_ua", "points", "residual"
    );
    for corner in CORNERS {
        for temperature in TEMPERATURES {
            let table = load_table(&args.tables, corner, temperature)?;
            let points = gamma::device_points(&table, args.width, args.length, args.vds, args.vsb)
                .map_err(|e| e.to_string())?;
            let f = gamma::fit(&points, args.current)
                .map_err(|e| format!("{}: {e}", table.source))?;
            out += &format!(
                "{:<7} {:>6} {:>7.4} {:>11.2} {:>11.2} {:>7} {:>9.2e}\n",
                corner,
                temperature,
                f.gamma,
                f.current_low * 1e6,
                f.current_high * 1e6,
                f.points,
                f.residual
            );
        }
    }
    Ok((out, true))
}

fn write_file(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn run_size(args: &SizeArgs) -> Result<(String, bool), String> {
    let (mut target, mut source) = match &args.target {
        Some(path) => (Target::load(path).map_err(|e| e.to_string())?, path.display().to_string()),
        None => (
            Target::parse(size::DEFAULT_TARGET, "designs/mpro4/target.toml").map_err(|e| e.to_string())?,
            "designs/mpro4/target.toml".to_string(),
        ),
    };
    if let Some(path) = &args.route {
        target.c_route_ff = size::route_load_ff(path).map_err(|e| e.to_string())?;
        source += &format!(" and {}", path.display());
    }
    let tables = size::Tables::load(&args.tables, &target.corners, &target.temperatures)
        .map_err(|e| e.to_string())?;
    let sized = size::size(&target, &tables).map_err(|e| e.to_string())?;
    let room = size::trim_room_ff(sized.stage.trim_side).map_err(|e| e.to_string())?;
    let design = design::from_sized(&target, &sized);
    let text = design::to_text(&design, &source).map_err(|e| e.to_string())?;
    let out = args
        .out
        .clone()
        .unwrap_or_else(|| PathBuf::from(format!("designs/{}/design.toml", target.name)));
    write_file(&out, &text)?;

    let st = &design.stage;
    let f = &design.figures;
    let mut report = format!(
        "size: {} at {} GHz: pair W {} um ({} x {}) L {} um, loads {} x l {} um, trim {} um, tail {} units of {} uA\n",
        target.name,
        target.f_target_ghz,
        fmt::number(st.pair_w_um),
        st.pair_units,
        fmt::number(st.pair_finger_w_um),
        fmt::number(st.pair_l_um),
        st.load_units,
        fmt::number(st.load_l_um),
        fmt::number(st.trim_w_um),
        design.tail.units,
        fmt::number(design.tail.unit_current_ua),
    );
    report += &format!(
        "size: predicted range {:.3} .. {:.3} GHz over the grid; the trim puts its middle {:.3} times lower than a 2.0 um trim would\n",
        f.predicted_f_lo_max_ghz, f.predicted_f_hi_min_ghz, f.trim_slow_down
    );
    report += &format!(
        "size: pair gm/ID at a_hi (tt, 27 C) {:.2} at finger {} um, {:.2} one step narrower (at least {})\n",
        f.pair_gm_id,
        fmt::number(st.pair_finger_w_um),
        f.pair_gm_id_narrower,
        f.gm_id_min
    );
    let least_ft = design.point.iter().map(|p| p.ft_a_hi_ghz).fold(f64::INFINITY, f64::min);
    report += &format!(
        "size: pair fT at a_hi at least {least_ft:.1} GHz over the grid, {:.1} times the target\n",
        least_ft / target.f_target_ghz
    );
    report += &format!("size: trim room for routes {room:.2} fF a node\n");
    if let Some(last) = f.rejected.last() {
        report += &format!("size: the candidate before it: {last}\n");
    }
    if f.points_short_of_headroom > 0 {
        report += &format!(
            "size: warning: headroom below zero at {} grid points, least {:.3} V (the tail unit's VDSAT + 50 mV at the pairs' source)\n",
            f.points_short_of_headroom, f.least_headroom_v
        );
    }
    report += &format!("size: wrote {}\n", out.display());
    Ok((report, true))
}

fn run_netlist(args: &NetlistArgs) -> Result<(String, bool), String> {
    let d = design::load(&args.design).map_err(|e| e.to_string())?;
    let source = args.design.display().to_string();
    let default = d.target.name == "mpro4";
    let cells = args.cells.clone().unwrap_or_else(|| {
        if default {
            PathBuf::from("cells")
        } else {
            PathBuf::from(format!("designs/{}/cells", d.target.name))
        }
    });
    let params = args.params.clone().unwrap_or_else(|| {
        if default {
            PathBuf::from("build/design/params.tcl")
        } else {
            PathBuf::from(format!("build/{}/params.tcl", d.target.name))
        }
    });
    let mut files = vec![
        (cells.join("mpro_stage.spice"), netlist::stage_spice(&d, &source)),
        (cells.join("mpro_tail.spice"), netlist::tail_spice(&d, &source)),
        (cells.join("mpro_bias.spice"), netlist::bias_spice(&d, &source)),
        (cells.join("mpro4.spice"), netlist::ring_spice(&d, &source)),
        (cells.join("route_load.inc"), netlist::route_load_inc(&d, &source)),
        (params.clone(), netlist::params_tcl(&d, &source)),
    ];
    for (cell, ports, what) in netlist::SMALL_LEAVES {
        files.push((cells.join(format!("{cell}.spice")), netlist::small_leaf_spice(cell, ports, what, &source)));
    }
    let mut report = String::new();
    for (path, text) in &files {
        write_file(path, text)?;
        report += &format!("netlist: wrote {}\n", path.display());
    }
    Ok((report, true))
}

fn run_limits(args: &LimitsArgs) -> Result<(String, bool), String> {
    let d = design::load(&args.design).map_err(|e| e.to_string())?;
    let locked = std::fs::read_to_string(&args.locked)
        .map_err(|e| format!("{}: {e}", args.locked.display()))?;
    let text = veering::limits::moved(&locked, &args.locked.display().to_string(), d.target.f_target_ghz, &args.design.display().to_string())
        .map_err(|e| e.to_string())?;
    let out = args
        .out
        .clone()
        .unwrap_or_else(|| PathBuf::from(format!("signoff/{}.limits.toml", d.target.name)));
    if d.target.name == "mpro4" && args.out.is_none() {
        return Err("mpro4's limits file is the locked one; give --out to write a copy".into());
    }
    write_file(&out, &text)?;
    Ok((format!("limits: wrote {}\n", out.display()), true))
}

fn run_measure(args: &MeasureArgs) -> Result<(String, bool), String> {
    let path = args.waves.as_ref().ok_or("no waves file given")?;
    let waves = veering::measure::load(path, args.phases).map_err(|e| e.to_string())?;
    let figures = veering::measure::measure(&waves, args.from).map_err(|e| e.to_string())?;
    Ok((veering::measure::report(&figures), true))
}

fn run_mode(args: &ModeArgs) -> Result<(String, bool), String> {
    let timing = mode::Timing {
        ramp: args.ramp,
        kick: args.kick,
        kick_width: args.kick_width,
        span: args.span,
    };
    let text = mode::run(&args.files, &timing).map_err(|e| e.to_string())?;
    Ok((text, true))
}

fn run_tile(args: &TileArgs) -> Result<(String, bool), String> {
    let d = design::load(&args.design).map_err(|e| e.to_string())?;
    let room_ff = size::trim_room_ff(d.stage.trim_w_um.min(d.stage.trim_l_um)).map_err(|e| e.to_string())?;
    let options = tile::Options { gds_dir: args.gds.clone(), out: args.out.clone(), room_ff };
    let report = tile::tile(&options).map_err(|e| e.to_string())?;
    Ok((report.text() + &format!("tile: wrote {}\n", args.out.display()), true))
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let (name, result) = match &cli.command {
        Command::Model(args) => ("model", run_model(args)),
        Command::Gmid(args) => ("gmid", run_gmid(args)),
        Command::GmidLookup(args) => ("gmid-lookup", run_lookup(args)),
        Command::GmidPlot(args) => ("gmid-plot", run_plot(args)),
        Command::Gamma(args) => ("gamma", run_gamma(args)),
        Command::Size(args) => ("size", run_size(args)),
        Command::Netlist(args) => ("netlist", run_netlist(args)),
        Command::Limits(args) => ("limits", run_limits(args)),
        Command::Measure(args) => match &args.what {
            Some(MeasureCommand::Mode(mode_args)) => ("measure mode", run_mode(mode_args)),
            None => ("measure", run_measure(args)),
        },
        Command::Tile(args) => ("tile", run_tile(args)),
    };

    // Output is printed only once it is whole, so a failure leaves stdout empty.
    match result {
        Ok((text, ok)) => {
            print!("{text}");
            if ok {
                ExitCode::SUCCESS
            } else {
                eprintln!("veering {name}: a published check failed");
                ExitCode::FAILURE
            }
        }
        Err(message) => {
            eprintln!("veering {name}: {message}");
            ExitCode::from(2)
        }
    }
}
