//! Running the gm/ID sweeps: one ngspice run a corner, temperature and L, each in its
//! own folder, spread over a bounded number of workers.

use std::collections::{BTreeMap, VecDeque};
use std::fs;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::gmid::{self, GmidError, Row, CORNERS, LENGTHS, TEMPERATURES, VDS, VECTORS};

#[derive(Debug, Clone)]
pub struct Job {
    pub corner: &'static str,
    pub temperature: i32,
    pub length: f64,
}

impl Job {
    pub fn folder(&self) -> String {
        format!(
            "{}_{}_l{}",
            self.corner,
            gmid::temperature_tag(self.temperature),
            self.length
        )
    }
}

pub fn jobs() -> Vec<Job> {
    let mut jobs = Vec::new();
    for corner in CORNERS {
        for temperature in TEMPERATURES {
            for length in LENGTHS {
                jobs.push(Job {
                    corner,
                    temperature,
                    length,
                });
            }
        }
    }
    jobs
}

pub struct Summary {
    pub runs: usize,
    pub workers: usize,
    pub seconds: f64,
    pub tables: Vec<PathBuf>,
}

/// Runs one sweep in its folder and returns its rows.
fn run_job(job: &Job, run_root: &Path, models: &str) -> Result<Vec<Row>, GmidError> {
    let folder = run_root.join(job.folder());
    let where_ = folder.display().to_string();
    let io = |e: std::io::Error| GmidError(format!("{where_}: {e}"));
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(io)?;
    }
    fs::create_dir_all(&folder).map_err(io)?;
    fs::write(
        folder.join(".spiceinit"),
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n",
    )
    .map_err(io)?;
    fs::write(
        folder.join("sweep.sp"),
        gmid::deck(job.corner, job.temperature, job.length, models),
    )
    .map_err(io)?;

    let log = fs::File::create(folder.join("sweep.log")).map_err(io)?;
    let status = Command::new("ngspice")
        .args(["-b", "sweep.sp"])
        .current_dir(&folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(io)?)
        .stderr(log)
        .status()
        .map_err(|e| GmidError(format!("{where_}: cannot start ngspice ({e})")))?;
    let log_text = fs::read_to_string(folder.join("sweep.log")).map_err(io)?;
    if !status.success() || !log_text.contains("gmid sweep done") {
        return Err(GmidError(format!(
            "{where_}: ngspice failed ({status}); see sweep.log"
        )));
    }

    let mut rows = Vec::new();
    for (k, vds) in VDS.iter().enumerate() {
        let path = folder.join(gmid::sweep_file(k));
        let source = path.display().to_string();
        let text = fs::read_to_string(&path).map_err(|e| GmidError(format!("{source}: {e}")))?;
        let data = gmid::parse_wrdata(&text, 4 + VECTORS.len(), &source)?;
        rows.extend(gmid::rows_from_sweep(job.length, *vds, &data, &source)?);
    }
    Ok(rows)
}

/// Runs every sweep and writes the tables. Tables are written only once every run has
/// passed, so a failure leaves the old ones in place.
pub fn run_all(
    run_root: &Path,
    table_dir: &Path,
    models: &str,
    workers: usize,
    header: &str,
) -> Result<Summary, GmidError> {
    let start = Instant::now();
    let queue: Mutex<VecDeque<Job>> = Mutex::new(jobs().into());
    let total = queue.lock().unwrap().len();
    let done = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let results: Mutex<Vec<(Job, Result<Vec<Row>, GmidError>)>> = Mutex::new(Vec::new());
    let terminal = std::io::stderr().is_terminal();
    let workers = workers.clamp(1, total);

    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                if stop.load(Ordering::Relaxed) {
                    break;
                }
                let Some(job) = queue.lock().unwrap().pop_front() else {
                    break;
                };
                let result = run_job(&job, run_root, models);
                if result.is_err() {
                    stop.store(true, Ordering::Relaxed);
                }
                results.lock().unwrap().push((job, result));
                let n = done.fetch_add(1, Ordering::Relaxed) + 1;
                if terminal {
                    eprint!("\rgmid: {n} of {total} runs");
                }
            });
        }
    });
    if terminal {
        eprintln!();
    }

    let results = results.into_inner().unwrap();
    if let Some((_, Err(e))) = results.iter().find(|(_, r)| r.is_err()) {
        return Err(e.clone());
    }
    if results.len() != total {
        return Err(GmidError(format!("{} of {total} runs finished", results.len())));
    }

    let mut by_table: BTreeMap<(usize, i32), Vec<Row>> = BTreeMap::new();
    for (job, result) in results {
        let corner = CORNERS.iter().position(|c| *c == job.corner).unwrap();
        by_table
            .entry((corner, job.temperature))
            .or_default()
            .extend(result.unwrap());
    }

    fs::create_dir_all(table_dir)
        .map_err(|e| GmidError(format!("{}: {e}", table_dir.display())))?;
    let mut tables = Vec::new();
    for ((corner, temperature), mut rows) in by_table {
        rows.sort_by(|a, b| {
            (a.l, a.vds, a.vsb, a.vgs)
                .partial_cmp(&(b.l, b.vds, b.vsb, b.vgs))
                .unwrap()
        });
        let corner = CORNERS[corner];
        let text = gmid::table_text(
            &format!("{header}\ncorner {corner}, {temperature} C"),
            &rows,
        );
        let path = table_dir.join(gmid::table_name(corner, temperature));
        fs::write(&path, text).map_err(|e| GmidError(format!("{}: {e}", path.display())))?;
        tables.push(path);
    }

    Ok(Summary {
        runs: total,
        workers,
        seconds: start.elapsed().as_secs_f64(),
        tables,
    })
}
