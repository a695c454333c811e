// veering model on the command line
use std::process::{Command, Output};

fn veering(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_veering"))
        .args(args)
        .output()
        .expect("veering runs")
}

fn refused(args: &[&str], says: &str) {
    let out = veering(args);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{args:?}: {stderr}");
    assert!(out.stdout.is_empty(), "{args:?} wrote to stdout");
    assert!(stderr.contains(says), "{args:?}: {stderr}");
}

#[test]
fn bad_input_is_refused_and_writes_nothing() {
    refused(&["model", "--alpha", "1.01"], "alpha 1.01 is outside [0, 1]");
    refused(&["model", "--alpha", "-0.01"], "alpha -0.01 is outside [0, 1]");
    refused(&["model", "--alpha", "abc"], "alpha 'abc' is not a number");
    refused(&["model", "--alpha", "0.3", "--stages", "7"], "7 stages");
    refused(&["model", "--alpha", "0.3", "--stages", "2"], "2 stages");
    refused(&["model", "--alpha", "0.3", "--stages", "four"], "'four' is not a whole number");
    refused(&["model", "--sweep", "0:0.5"], "sweep '0:0.5' is not START:STOP:STEP");
    refused(&["model", "--sweep", "0:0.5:0"], "step must be above 0");
    refused(&["model", "--alpha", "0.3", "--sweep", "0:0.5:0.1"], "cannot be used with");
    refused(&["model"], "required");
}

#[test]
fn json_sweep() {
    let out = veering(&["model", "--sweep", "0.9:1:0.1", "--json"]);
    assert!(out.status.success());
    let json: serde_json::Value = serde_json::from_slice(&out.stdout).unwrap();
    assert_eq!(json["stages"], 4);
    let points = json["points"].as_array().unwrap();
    assert_eq!(points.len(), 2);
    assert_eq!(points[0]["alpha"], 0.9);
    let x = points[0]["solution"]["fs_over_f0"].as_f64().unwrap();
    assert!((x - (1.0 + 2f64.sqrt() * 9.0)).abs() < 1e-6, "{x}");
    assert!(points[1]["solution"].is_null());
}

#[test]
fn published_checks_print() {
    let out = veering(&["model", "--check"]);
    assert!(out.status.success());
    let text = String::from_utf8_lossy(&out.stdout);
    assert_eq!(text.lines().filter(|l| l.ends_with("pass")).count(), 7, "{text}");
    assert!(text.contains("2.145999"), "{text}");
}

#[test]
fn gmid_lookup_and_its_errors() {
    let out = veering(&[
        "gmid-lookup", "--table", "tables/nfet_01v8_tt_27.csv", "--length", "0.15", "--vds", "0.9",
        "--vsb", "0.6", "--gm-id", "10",
    ]);
    assert!(out.status.success());
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(text.contains("gm_id_per_v 10.0000"), "{text}");

    refused(
        &["gmid-lookup", "--table", "tables/nfet_01v8_tt_27.csv", "--length", "0.15", "--vds", "0.9", "--vsb", "0.6", "--gm-id", "40"],
        "gm/ID 40 /V is outside the table",
    );
    refused(
        &["gmid-lookup", "--table", "tables/nfet_01v8_tt_27.csv", "--length", "0.2", "--vds", "0.9", "--vsb", "0.6", "--gm-id", "10"],
        "L 0.2 um is not in the table",
    );
    refused(
        &["gmid-lookup", "--table", "tests/cases/gmid/garbled.csv", "--length", "0.15", "--vds", "0.3", "--vsb", "0", "--gm-id", "10"],
        "tests/cases/gmid/garbled.csv line 11: 'two.",
    );
    refused(
        &["gmid-lookup", "--table", "tests/cases/gmid/empty.csv", "--length", "0.15", "--vds", "0.3", "--vsb", "0", "--gm-id", "10"],
        "tests/cases/gmid/empty.csv: empty table",
    );
    refused(
        &["gmid-lookup", "--table", "tests/cases/gmid/missing.csv", "--length", "0.15", "--vds", "0.3", "--vsb", "0", "--gm-id", "10"],
        "missing.csv: cannot read the table",
    );
    refused(&["gmid", "--workers", "0"], "--workers 0");
    refused(&["gamma", "--tables", "tests/cases/gmid"], "nfet_01v8_tt_n40.csv: cannot read");
    refused(&["gamma", "--current", "1e-2"], "short of");
}

#[test]
fn size_netlist_and_limits_refuse_bad_input() {
    refused(&["size", "tests/cases/size/no_such_target.toml"], "cannot read the target");
    refused(&["size", "tests/cases/size/low_supply.toml"], "supply 1.5 V is outside the kit's 1.8 V range");
    refused(&["size", "--tables", "tests/cases/size"], "cannot read the table");
    refused(&["netlist", "tests/cases/size/no_such_design.toml"], "cannot read the design");
    refused(&["netlist", "tests/cases/size/low_supply.toml"], "low_supply.toml");
    refused(&["limits", "designs/mpro4/design.toml"], "locked one");
    refused(&["limits", "designs/mpro4_1g6/design.toml", "--locked", "tests/cases/size/low_supply.toml", "--out", "build/tests/limits.toml"], "no [[spec]] rows");
}

#[test]
fn measure_prints_figures_and_refuses_bad_files() {
    // 12 cycles of 500 ps, eight square-edged phases 45 degrees apart, sampled every 5 ps
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("measure_cli");
    std::fs::create_dir_all(&dir).unwrap();
    let mut text = String::new();
    for i in 0..1200 {
        let t = i as f64 * 5e-12;
        text += &format!("{t:e}");
        for k in 0..8 {
            let u = (t / 500e-12 - k as f64 / 8.0 - 0.05).rem_euclid(1.0);
            let tri = if u < 0.25 { 4.0 * u } else if u < 0.75 { 2.0 - 4.0 * u } else { 4.0 * u - 4.0 };
            text += &format!(" {}", 0.9 + 0.25 * tri);
        }
        text += "\n";
    }
    let good = dir.join("good.txt");
    std::fs::write(&good, &text).unwrap();
    let out = veering(&["measure", good.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(stdout.contains("f_ghz = 2.000000"), "{stdout}");
    assert!(stdout.contains("spacing_min_deg = 45.0000"), "{stdout}");

    let garbled = dir.join("garbled.txt");
    std::fs::write(&garbled, text.replacen(" 0.9", " x", 1)).unwrap();
    refused(&["measure", garbled.to_str().unwrap()], "not numbers");
    let empty = dir.join("empty.txt");
    std::fs::write(&empty, "").unwrap();
    refused(&["measure", empty.to_str().unwrap()], "no waveform");
    refused(&["measure", "tests/cases/measure/none.txt"], "cannot read the waveforms");
    refused(&["measure", good.to_str().unwrap(), "--from", "5.5e-9"], "at least 6 (5 cycles)");
}

/// A wanted 2 GHz ring, 920 mVpp differential, sampled every 2.5 ps to 12 ns. With
/// `common_mode_after_kick` every phase carries the same 300 mVpp sine from 8.3 ns on.
fn startup_file(path: &std::path::Path, common_mode_after_kick: bool) {
    let mut text = String::new();
    for i in 0..=4800 {
        let t = i as f64 * 2.5e-12;
        text += &format!("{t:e}");
        for k in 0..8 {
            let v = if common_mode_after_kick && t > 8.3e-9 {
                1.1 + 0.15 * (std::f64::consts::TAU * 2e9 * t).cos()
            } else {
                1.1 + 0.23 * (std::f64::consts::TAU * (2e9 * t - k as f64 / 8.0)).sin()
            };
            text += &format!(" {v}");
        }
        text += "\n";
    }
    std::fs::write(path, text).unwrap();
}

fn figures(out: &Output) -> Vec<(String, f64)> {
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout)
        .lines()
        .map(|l| {
            let (name, value) = l.split_once(" = ").unwrap_or_else(|| panic!("{l}"));
            (name.to_string(), value.parse().unwrap_or_else(|_| panic!("{l}")))
        })
        .collect()
}

#[test]
fn measure_mode_over_two_files() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mode_cli");
    std::fs::create_dir_all(&dir).unwrap();
    let path = |name: &str| dir.join(name).to_str().unwrap().to_string();
    startup_file(&dir.join("startup_lock.txt"), false);
    startup_file(&dir.join("startup_vdd.txt"), false);
    startup_file(&dir.join("kicked.txt"), true);

    let out = veering(&["measure", "mode", &path("startup_lock.txt"), &path("startup_vdd.txt"), "--kick", "8e-9"]);
    let got = figures(&out);
    let mut names = Vec::new();
    for label in ["lock", "vdd"] {
        for window in ["pre", "post"] {
            for figure in ["mode", "diff_mvpp", "cm_mvpp", "cycles", "f_ghz", "spacing_min_deg", "spacing_max_deg", "band_pct"] {
                names.push(format!("{label}_{window}_{figure}"));
            }
        }
        names.push(format!("{label}_settle_ns"));
    }
    names.extend(["settle_ns", "mode", "diff_mode"].map(String::from));
    assert_eq!(got.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>(), names);
    let value = |got: &[(String, f64)], name: &str| got.iter().find(|(n, _)| n == name).unwrap().1;
    assert_eq!(value(&got, "lock_post_mode"), 1.0);
    assert_eq!(value(&got, "vdd_pre_f_ghz"), 2.0);
    assert_eq!((value(&got, "mode"), value(&got, "diff_mode")), (1.0, 1.0));

    let out = veering(&["measure", "mode", &path("startup_lock.txt"), &path("kicked.txt"), "--kick", "8e-9"]);
    let got = figures(&out);
    assert_eq!((value(&got, "kicked_pre_mode"), value(&got, "kicked_post_mode")), (1.0, 3.0));
    assert_eq!((value(&got, "mode"), value(&got, "diff_mode")), (3.0, 0.0));

    std::fs::copy(dir.join("startup_lock.txt"), dir.join("lock.txt")).unwrap();
    refused(&["measure", "mode", &path("startup_lock.txt"), &path("lock.txt")], "have one label, 'lock'");
    refused(&["measure", "mode", &path("startup_lock.txt"), "--kick", "0.5e-9"], "not after the ramp");
}

#[test]
fn measure_mode_refuses_bad_files() {
    refused(&["measure", "mode"], "required");
    refused(&["measure", "mode", "tests/cases/mode/none.txt"], "tests/cases/mode/none.txt: cannot read the waveforms");
    refused(&["measure", "mode", "tests/cases/mode/empty.txt"], "tests/cases/mode/empty.txt: no waveform");
    refused(&["measure", "mode", "tests/cases/mode/garbled.txt"], "tests/cases/mode/garbled.txt line 2: not numbers");
    refused(&["measure", "mode", "tests/cases/mode/short.txt"], "tests/cases/mode/short.txt: ends at 20.0000 ns");
    refused(&["measure", "mode", "tests/cases/mode/late.txt"], "tests/cases/mode/late.txt: starts at 2.0000 ns");
}
