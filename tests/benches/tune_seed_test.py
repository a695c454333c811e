#!/usr/bin/env python3
"""Tests of benches/tune_seed.py on made-up ring4 and tune run folders (build/tests/tune_seed/).

The generated include is also run through ngspice on and between the grid points,
where node vseed must be the table entry or its bilinear interpolation (worked out
in the test from the table) and node seedok 1, and outside the grid's span, where seedok must be 0.
"""
import re
import shutil
import subprocess
import sys

from deckrun import ROOT, Cases

RUNS = ROOT / "build" / "tests" / "tune_seed"
SCRIPT = ROOT / "benches" / "tune_seed.py"
CORNERS, TEMPS, SUPPLIES = ("tt", "ss", "ff"), (-40, 27, 85), (1.62, 1.8, 1.98)
GRID = [(c, t, v) for c in CORNERS for t in TEMPS for v in SUPPLIES]
VCTL = {point: round(0.95 + 0.0117 * index, 4) for index, point in enumerate(GRID)}
# A table with a product term in temperature and supply and a bend in temperature, which
# an interpolation that is not bilinear would miss.
CURVED = {(c, t, v): round(0.9 + 0.1 * CORNERS.index(c) + 0.0011 * (t + 40) + 0.45 * (v - 1.62)
                           + 0.004 * (t + 40) * (v - 1.62) + 0.00001 * (t + 40) ** 2, 4) for c, t, v in GRID}
ROW = re.compile(r"^(tt|ss|ff),(\S+),(\S+),(\S+)$", re.M)
ENTRY = re.compile(r"^\* seed (\w+) (\S+) (\S+) (\S+)$", re.M)
VALUE = re.compile(r"^(seed_vctl|seed_ok) = (\S+)", re.M)


def log(vctl, f_lock=2.0006):
    return (f"f_lo_ghz = 1.4\nf_hi_ghz = 2.9\nf_lock_ghz = {f_lock}\nvctl_lock = {vctl}\n"
            "swing_mvpp = 1000\nalpha_lock = 0.26\nidd_ma = 3.8\nn_tran = 5\n")


def tune_log(vctl, f_lock=2.0003):
    """The end of a tune run.log: the last run's line and the printed figures, as ngspice prints them."""
    return (f"run 5: vctl {vctl} f_ghz {f_lock}\nf_lock_ghz = {f_lock:.10e}\nvctl_lock = {float(vctl):.10e}\n"
            "idd_ma = 4.7386800000e+00\nf_lo_ghz = 1.2988600000e+00\nf_hi_ghz = 2.7903300000e+00\n"
            "n_tran = 5.0000000000e+00\nNote: Simulation executed from .control section\n")


POST = "cycles = 11\nf_ghz = 2.0003\nspacing_min_deg = 44.1\nspacing_max_deg = 46.2\nswing_mvpp = 1033\n"


def make(case, change=None, drop=(), extra=None, bench="ring4", table=VCTL):
    """A case folder holding ring4/ (or tune/, whose runs have a post.log too) with one run folder
    per grid point; change maps a point to its log, extra a folder name to its log."""
    folder = RUNS / case
    shutil.rmtree(folder, ignore_errors=True)
    spec = folder / bench
    spec.mkdir(parents=True)
    write = log if bench == "ring4" else tune_log
    logs = {f"{c}_temp_{t:g}_vdd_{v:g}": write(f"{table[(c, t, v)]:.4f}") for c, t, v in GRID if (c, t, v) not in drop}
    for (c, t, v), text in (change or {}).items():
        logs[f"{c}_temp_{t:g}_vdd_{v:g}"] = text
    logs.update(extra or {})
    for name, text in logs.items():
        (spec / name).mkdir()
        (spec / name / "run.log").write_text(text)
        if bench == "tune":
            (spec / name / "post.log").write_text(POST)
    return folder, spec


def bilinear(table, corner, temp, vdd):
    """The four grid points around temp and vdd at one corner, weighted by their distances."""
    t0, t1 = next((a, b) for a, b in zip(TEMPS, TEMPS[1:]) if a <= temp <= b)
    v0, v1 = next((a, b) for a, b in zip(SUPPLIES, SUPPLIES[1:]) if a <= vdd <= b)
    x, y = (temp - t0) / (t1 - t0), (vdd - v0) / (v1 - v0)
    return ((1 - x) * (1 - y) * table[(corner, t0, v0)] + (1 - x) * y * table[(corner, t0, v1)]
            + x * (1 - y) * table[(corner, t1, v0)] + x * y * table[(corner, t1, v1)])


def outputs(folder):
    return folder / "tune_seed.csv", folder / "tune_seed.inc"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def probe(case, include, corner, temp, vdd):
    """Node vseed and seedok of the include at .param grid_corner, .temp and .param vdd."""
    folder = RUNS / "include" / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(
        f"* tune_seed include at grid_corner {corner}, {temp} C, {vdd} V\n.temp {temp}\n.param vdd={vdd}\n"
        f".param grid_corner={corner}\n.include {include}\n.control\nset numdgt=10\nop\nlet seed_vctl = v(vseed)\n"
        "let seed_ok = v(seedok)\nprint seed_vctl seed_ok\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    found = {name: float(value) for name, value in VALUE.findall(done.stdout)}
    if done.returncode != 0 or len(found) != 2:
        raise AssertionError(f"ngspice exit {done.returncode}, printed {found}")
    return found["seed_vctl"], found["seed_ok"]


def main():
    t = Cases("tune_seed")

    def failed(case, result, paths=(), before=None, names=()):
        """A failing run: non-zero exit, a message, nothing written (or the files unchanged) and the names in the message."""
        problems = []
        if result.returncode == 0:
            problems.append("exit 0")
        if "tune_seed:" not in result.stderr:
            problems.append("no tune_seed: message")
        for index, path in enumerate(paths):
            if before is None and path.exists():
                problems.append(f"{path.name} written")
            if before is not None and (not path.exists() or path.read_bytes() != before[index]):
                problems.append(f"{path.name} changed")
        problems += [f"message does not name {name}" for name in names if name not in result.stderr]
        t.record(case, not problems, "; ".join(problems) + f" ({result.stdout.strip()} {result.stderr.strip()[-200:]})")

    def passed(case, result, paths):
        problems = [] if result.returncode == 0 else [f"exit {result.returncode}: {result.stderr.strip()[-200:]}"]
        problems += [f"{path.name} not written" for path in paths if not path.exists()]
        t.record(case, not problems, "; ".join(problems))

    # a good folder: both files hold every run's vctl, the CSV under its header lines
    folder, spec = make("good")
    csv, inc = outputs(folder)
    result = run(spec, csv, inc)
    want = {(c, float(t), v): vctl for (c, t, v), vctl in VCTL.items()}
    rows = {(c, float(t), float(v)): float(x) for c, t, v, x in ROW.findall(csv.read_text())} if csv.exists() else {}
    entries = {(c, float(t), float(v)): float(x) for c, t, v, x in ENTRY.findall(inc.read_text())} if inc.exists() else {}
    head = csv.read_text().splitlines()[:2] if csv.exists() else []
    problems = [] if result.returncode == 0 else [f"exit {result.returncode} {result.stderr.strip()}"]
    if len(head) != 2 or not head[0].startswith("# generated by benches/tune_seed.py from ") or str(spec) not in head[0]:
        problems.append(f"CSV header names no generator and source run: {head[:1]}")
    if head[1:] != ["corner,temp_c,vdd_v,vctl_v"]:
        problems.append(f"CSV column line {head[1:]}")
    for name, found in (("CSV", rows), ("include", entries)):
        if found != want:
            problems.append(f"{name}: {len(found)} points, {sum(found.get(k) != v for k, v in want.items())} differ")
    t.record("good_writes_both", not problems, "; ".join(problems))
    passed("good_then_check", run("--check", spec, csv, inc), ())

    # the include under ngspice: the table entry and seedok 1 on the grid, seedok 0 off it
    # (signoff writes the temperature as 85.0)
    on_grid = ((0, "-40", 1.62, ("tt", -40, 1.62)), (0, "27", 1.8, ("tt", 27, 1.8)), (1, "85.0", 1.62, ("ss", 85, 1.62)),
               (2, "-40", 1.98, ("ff", -40, 1.98)))
    for corner, temp, vdd, point in on_grid:
        case = f"include_{point[0]}_{point[1]}_{point[2]:g}"
        try:
            vseed, ok = probe(case, inc, corner, temp, vdd)
            t.record(case, abs(vseed - VCTL[point]) < 1e-6 and ok == 1, f"vseed {vseed:.6g} (want {VCTL[point]}), seedok {ok:g}")
        except (AssertionError, subprocess.TimeoutExpired) as error:
            t.record(case, False, str(error))

    def seeded(case, include, corner, temp, vdd, want):
        """seedok 1 and vseed within 1e-7 V of want; want None: seedok 0."""
        try:
            vseed, ok = probe(case, include, corner, temp, vdd)
        except (AssertionError, subprocess.TimeoutExpired) as error:
            t.record(case, False, str(error))
            return
        if want is None:
            t.record(case, ok == 0, f"seedok {ok:g} (vseed {vseed:.6g})")
        else:
            t.record(case, ok == 1 and abs(vseed - want) < 1e-7, f"vseed {vseed:.8g} (want {want:.8g}), seedok {ok:g}")

    # between grid points of the table: 30 C lies on the 1.8 V line, 1.7 V on the 27 C line
    seeded("include_off_grid_temp_30", inc, 0, "30", 1.8,
           VCTL[("tt", 27, 1.8)] + 3 / 58 * (VCTL[("tt", 85, 1.8)] - VCTL[("tt", 27, 1.8)]))
    seeded("include_off_grid_vdd_1.7", inc, 0, "27", 1.7,
           VCTL[("tt", 27, 1.62)] + 0.08 / 0.18 * (VCTL[("tt", 27, 1.8)] - VCTL[("tt", 27, 1.62)]))
    # a corner off the grid has no seed
    seeded("include_off_grid_corner_3", inc, 3, "27", 1.8, None)
    seeded("include_off_grid_corner_0.5", inc, 0.5, "27", 1.8, None)

    # the bilinear interpolation on a table that is not linear in temperature and supply
    folder, spec = make("curved", table=CURVED)
    curved = outputs(folder)
    result = run(spec, *curved)
    if result.returncode != 0:
        t.record("curved_writes_both", False, f"exit {result.returncode}: {result.stderr.strip()[-200:]}")
    else:
        for index, corner in enumerate(CORNERS):
            seeded(f"include_between_{corner}_50_1.7", curved[1], index, "50", 1.7, bilinear(CURVED, corner, 50, 1.7))
        # on a grid line only the other axis is interpolated
        seeded("include_grid_line_27_1.7", curved[1], 1, "27", 1.7,
               CURVED[("ss", 27, 1.62)] + 0.08 / 0.18 * (CURVED[("ss", 27, 1.8)] - CURVED[("ss", 27, 1.62)]))
        seeded("include_grid_line_50_1.8", curved[1], 2, "50", 1.8,
               CURVED[("ff", 27, 1.8)] + 23 / 58 * (CURVED[("ff", 85, 1.8)] - CURVED[("ff", 27, 1.8)]))
        # the span's ends give the table entry, and so does 0.5 mV or mK past them (the tolerance is 1); 1.5 past has no seed
        seeded("include_edge_1.62_85", curved[1], 0, "85.0", 1.62, CURVED[("tt", 85, 1.62)])
        seeded("include_edge_1.98_-40", curved[1], 2, "-40", 1.98, CURVED[("ff", -40, 1.98)])
        for case, temp, vdd, value in (("include_span_vdd_just_inside_high", "27", 1.9805, CURVED[("tt", 27, 1.98)]),
                                       ("include_span_vdd_just_past_high", "27", 1.9815, None),
                                       ("include_span_vdd_just_inside_low", "27", 1.6195, CURVED[("tt", 27, 1.62)]),
                                       ("include_span_vdd_just_past_low", "27", 1.6185, None),
                                       ("include_span_temp_just_inside_high", "85.0005", 1.8, CURVED[("tt", 85, 1.8)]),
                                       ("include_span_temp_just_past_high", "85.0015", 1.8, None),
                                       ("include_span_temp_just_inside_low", "-40.0005", 1.8, CURVED[("tt", -40, 1.8)]),
                                       ("include_span_temp_just_past_low", "-40.0015", 1.8, None),
                                       ("include_span_vdd_2.0", "27", 2.0, None),
                                       ("include_span_temp_-41", "-41", 1.8, None),
                                       ("include_span_temp_86", "86", 1.8, None),
                                       ("include_span_corner_3", "27", 1.8, None)):
            seeded(case, curved[1], 3 if case.endswith("corner_3") else 0, temp, vdd, value)

    # a lock vctl within 5 mV of either rail fails, just outside passes
    for case, point, vctl, good in (("rail_low_just_past", ("tt", 27, 1.8), 0.0049, False),
                                    ("rail_low_just_inside", ("tt", 27, 1.8), 0.0051, True),
                                    ("rail_high_just_past", ("ff", -40, 1.98), 1.9751, False),
                                    ("rail_high_just_inside", ("ff", -40, 1.98), 1.9749, True)):
        folder, spec = make(case, {point: log(f"{vctl:.4f}")})
        paths = outputs(folder)
        result = run(spec, *paths)
        if good:
            passed(case, result, paths)
        else:
            failed(case, result, paths, names=("on a rail",))

    # an unlocked point, a missing point, the same point twice, a garbled log, no runs, no arguments
    folder, spec = make("unlocked", {("ss", 85, 1.62): log("1.2000", 2.0101)})
    failed("unlocked_point", run(spec, *outputs(folder)), outputs(folder), names=("not locked",))
    folder, spec = make("missing_point", drop=[("ff", 85, 1.98)])
    failed("missing_point", run(spec, *outputs(folder)), outputs(folder), names=("ff 85 C 1.98 V",))
    folder, spec = make("duplicate_point", extra={"tt_temp_27.0_vdd_1.8": log("1.1000")})
    failed("duplicate_point", run(spec, *outputs(folder)), outputs(folder))
    folder, spec = make("garbled_log", {("ss", 27, 1.8): log("1.1x20")})
    failed("garbled_log", run(spec, *outputs(folder)), outputs(folder))
    folder, spec = make("log_without_vctl", {("tt", -40, 1.8): log("1.1").replace("vctl_lock", "vctl")})
    failed("log_without_vctl", run(spec, *outputs(folder)), outputs(folder))
    empty = RUNS / "no_runs"
    shutil.rmtree(empty, ignore_errors=True)
    (empty / "ring4").mkdir(parents=True)
    failed("no_runs", run(empty / "ring4", *outputs(empty)), outputs(empty))
    failed("no_arguments", run())

    # The tune folder of an mpro4 sign-off run: the same checks on its run.log, whose figures are
    # tune's own (swing is in post.log), and the header names mpro4's run.
    folder, spec = make("tune_good", bench="tune")
    csv, inc = outputs(folder)
    result = run(spec, csv, inc)
    rows = {(c, float(t), float(v)): float(x) for c, t, v, x in ROW.findall(csv.read_text())} if csv.exists() else {}
    text = inc.read_text() if inc.exists() else ""
    entries = {(c, float(t), float(v)): float(x) for c, t, v, x in ENTRY.findall(text)}
    source = f"the tune runs in {spec} (signoff run signoff/mpro4.toml, extracted mpro4)"
    problems = [] if result.returncode == 0 else [f"exit {result.returncode} {result.stderr.strip()}"]
    if not csv.exists() or csv.read_text().splitlines()[0] != f"# generated by benches/tune_seed.py from {source}; do not edit":
        problems.append("CSV header does not name the tune runs of signoff/mpro4.toml")
    if f"* generated by benches/tune_seed.py from {source}; do not edit" not in text.splitlines():
        problems.append("include header does not name the tune runs of signoff/mpro4.toml")
    title = text.splitlines()[0] if text else ""
    if "extracted mpro4 locked" not in title:
        problems.append(f"include title does not name extracted mpro4: {title}")
    for name, found in (("CSV", rows), ("include", entries)):
        if found != want:
            problems.append(f"{name}: {len(found)} points, {sum(found.get(k) != v for k, v in want.items())} differ")
    t.record("tune_good_writes_both", not problems, "; ".join(problems))
    passed("tune_good_then_check", run("--check", spec, csv, inc), ())
    before = [path.read_bytes() for path in (csv, inc)] if csv.exists() and inc.exists() else None

    tune_cases = (("tune_rail_entry", {("tt", 27, 1.8): tune_log("0.0049")}, (), {}, ("on a rail",)),
                  ("tune_unlocked_point", {("ss", 85, 1.62): tune_log("1.2000", 1.9899)}, (), {}, ("not locked",)),
                  ("tune_target_out_of_range", {("ff", -40, 1.62): tune_log("0.0000", 2.0412)}, (), {}, ("ff -40 C 1.62 V",)),
                  ("tune_missing_point", {}, [("ff", 85, 1.98)], {}, ("ff 85 C 1.98 V",)),
                  ("tune_garbled_log", {("ss", 27, 1.8): tune_log("1.1").replace("vctl_lock = 1.1", "vctl_lock = 1.1x")}, (), {},
                   ("vctl_lock",)),
                  ("tune_log_without_figures", {("tt", -40, 1.8): "Error: tune: benches/tune_seed.inc has no seed for this "
                                                "corner, temperature and supply\n"}, (), {}, ("f_lock_ghz",)),
                  ("tune_point_off_grid", {}, (), {"tt_temp_30_vdd_1.8": tune_log("1.2000")}, ("not a grid point",)),
                  ("tune_corner_off_grid", {}, (), {"sf_temp_27_vdd_1.8": tune_log("1.2000")}, ("sf 27 C 1.8 V",)),
                  ("tune_point_twice", {}, (), {"tt_temp_27.0_vdd_1.8": tune_log("1.1000")}, ("two tune runs",)))
    for case, change, drop, extra, names in tune_cases:
        folder, spec = make(case, change, drop, extra, bench="tune")
        failed(case, run(spec, *outputs(folder)), outputs(folder), names=names)
        if before is not None:
            failed(f"{case}_check", run("--check", spec, csv, inc), (csv, inc), before, names=names)
    # a folder named after neither bench
    folder, spec = make("not_a_bench_folder")
    other = spec.rename(folder / "spec")
    failed("not_a_bench_folder", run(other, *outputs(folder)), outputs(folder), names=("ring4 or tune",))

    # --check against a run 4 mV off the committed files passes, 6 mV off fails, above and below
    folder, spec = make("check_base")
    committed = outputs(folder)
    result = run(spec, *committed)
    if result.returncode != 0:
        t.record("check_base", False, f"could not write the files: {result.stderr.strip()}")
        return t.close()
    before = [path.read_bytes() for path in committed]
    point = ("ss", 27, 1.8)
    for case, offset, good in (("check_4mv_above", 0.004, True), ("check_4mv_below", -0.004, True),
                               ("check_6mv_above", 0.006, False), ("check_6mv_below", -0.006, False)):
        _, spec = make(case, {point: log(f"{VCTL[point] + offset:.4f}")})
        result = run("--check", spec, *committed)
        if good:
            ok = result.returncode == 0 and [path.read_bytes() for path in committed] == before
            t.record(case, ok, f"exit {result.returncode}: {result.stderr.strip()[-200:]}")
        else:
            failed(case, result, committed, before, names=("ss 27 C 1.8 V",))

    # --check on a CSV and include that disagree with each other (the CSV or the include's
    # pwl table edited), on a garbled or short CSV, and on missing files
    _, spec = make("check_runs")
    text_csv, text_inc = (b.decode() for b in before)
    old = f"ss,27,1.8,{VCTL[point]:.4f}"
    edits = (("check_csv_edited", text_csv.replace(old, f"ss,27,1.8,{VCTL[point] + 0.001:.4f}"), text_inc),
             ("check_table_edited", text_csv, text_inc.replace(f", {VCTL[point]:.4f}", f", {VCTL[point] + 0.001:.4f}", 1)),
             ("check_csv_garbled", text_csv.replace(old, "ss,27,1.8,1.1x00"), text_inc),
             ("check_csv_short", text_csv.replace(old + "\n", ""), text_inc),
             ("check_csv_no_header", "\n".join(text_csv.splitlines()[1:]) + "\n", text_inc))
    for case, new_csv, new_inc in edits:
        paths = (RUNS / case / "tune_seed.csv", RUNS / case / "tune_seed.inc")
        paths[0].parent.mkdir(parents=True, exist_ok=True)
        paths[0].write_text(new_csv)
        paths[1].write_text(new_inc)
        if (new_csv, new_inc) == (text_csv, text_inc):
            t.record(case, False, "the edit did not change the files")
            continue
        failed(case, run("--check", spec, *paths), paths, [new_csv.encode(), new_inc.encode()])
    failed("check_no_files", run("--check", spec, RUNS / "check_runs" / "none.csv", RUNS / "check_runs" / "none.inc"))
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
