#!/usr/bin/env python3
"""Tests of benches/ring4_lock.py on made-up ring4 run folders (build/tests/ring4_lock/).

The generated include is also run through ngspice at a few grid points and off
the grid, where node vlock must be the table entry and node lockok 1 or 0.
"""
import re
import shutil
import subprocess
import sys

from deckrun import ROOT, Cases

RUNS = ROOT / "build" / "tests" / "ring4_lock"
SCRIPT = ROOT / "benches" / "ring4_lock.py"
GRID = [(c, t, v) for c in ("tt", "ss", "ff") for t in (-40, 27, 85) for v in (1.62, 1.8, 1.98)]
VCTL = {point: round(0.9 + 0.0123 * index, 4) for index, point in enumerate(GRID)}
ENTRY = re.compile(r"^\* lock (\w+) (\S+) (\S+) (\S+)$", re.M)
VALUE = re.compile(r"^(lock_vctl|lock_ok) = (\S+)", re.M)


def log(vctl, f_lock=2.0004):
    return (f"f_lo_ghz = 1.5\nf_hi_ghz = 2.7\nf_lock_ghz = {f_lock}\nvctl_lock = {vctl}\n"
            "swing_mvpp = 900\nalpha_lock = 0.2\nidd_ma = 2.9\nn_tran = 4\n")


def make(case, change=None, drop=(), extra=None):
    """A case folder holding ring4/ with one run folder per grid point; change maps a point to its log."""
    folder = RUNS / case
    shutil.rmtree(folder, ignore_errors=True)
    spec = folder / "ring4"
    spec.mkdir(parents=True)
    logs = {f"{c}_temp_{t:g}_vdd_{v:g}": log(f"{VCTL[(c, t, v)]:.4f}") for c, t, v in GRID if (c, t, v) not in drop}
    for (c, t, v), text in (change or {}).items():
        logs[f"{c}_temp_{t:g}_vdd_{v:g}"] = text
    logs.update(extra or {})
    for name, text in logs.items():
        (spec / name).mkdir()
        (spec / name / "run.log").write_text(text)
    return folder, spec


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def entries(text):
    return {(c, float(t), float(v)): float(vctl) for c, t, v, vctl in ENTRY.findall(text)}


def probe(case, include, corner, temp, vdd):
    """Node vlock and lockok of the include at .param grid_corner, .temp and .param vdd."""
    folder = RUNS / "include" / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(
        f"* ring4_lock include at grid_corner {corner}, {temp} C, {vdd} V\n.temp {temp}\n.param vdd={vdd}\n"
        f".param grid_corner={corner}\n.include {include}\n.control\nop\nlet lock_vctl = v(vlock)\n"
        "let lock_ok = v(lockok)\nprint lock_vctl lock_ok\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    found = {name: float(value) for name, value in VALUE.findall(done.stdout)}
    if done.returncode != 0 or len(found) != 2:
        raise AssertionError(f"ngspice exit {done.returncode}, printed {found}")
    return found["lock_vctl"], found["lock_ok"]


def main():
    t = Cases("ring4_lock")

    def failed(case, result, out=None, before=None, names=()):
        """A failing run: non-zero exit, a message, the include not written (or unchanged) and the names in the message."""
        problems = []
        if result.returncode == 0:
            problems.append("exit 0")
        if "ring4_lock:" not in result.stderr:
            problems.append("no ring4_lock: message")
        if out is not None and before is None and out.exists():
            problems.append(f"{out.name} written")
        if before is not None and (not out.exists() or out.read_bytes() != before):
            problems.append(f"{out.name} changed")
        problems += [f"message does not name {name}" for name in names if name not in result.stderr]
        t.record(case, not problems, "; ".join(problems) + f" ({result.stdout.strip()} {result.stderr.strip()[-200:]})")

    def passed(case, result, out):
        problems = [] if result.returncode == 0 else [f"exit {result.returncode}: {result.stderr.strip()[-200:]}"]
        if out is not None and not out.exists():
            problems.append(f"{out.name} not written")
        t.record(case, not problems, "; ".join(problems))

    # a good set of 27 points: every entry of the include is the run's vctl
    folder, spec = make("good")
    out = folder / "ring4_lock.inc"
    result = run(spec, out)
    written = entries(out.read_text()) if out.exists() else {}
    want = {(c, float(t), v): vctl for (c, t, v), vctl in VCTL.items()}
    t.record("good_27_points", result.returncode == 0 and written == want,
             f"exit {result.returncode} {result.stderr.strip()}; {len(written)} entries, "
             f"{sum(written.get(k) != v for k, v in want.items())} differ")

    # the include under ngspice: the table entry and lockok 1 on the grid, lockok 0 off it
    # (signoff writes the temperature as 85.0)
    on_grid = ((0, "-40", 1.62, ("tt", -40, 1.62)), (0, "27", 1.8, ("tt", 27, 1.8)), (1, "85.0", 1.62, ("ss", 85, 1.62)),
               (1, "-40", 1.98, ("ss", -40, 1.98)), (2, "27", 1.62, ("ff", 27, 1.62)), (2, "85", 1.98, ("ff", 85, 1.98)))
    for corner, temp, vdd, point in on_grid:
        case = f"include_{point[0]}_{point[1]}_{point[2]:g}"
        try:
            vlock, ok = probe(case, out, corner, temp, vdd)
            t.record(case, abs(vlock - VCTL[point]) < 1e-6 and ok == 1, f"vlock {vlock:.6g} (want {VCTL[point]}), lockok {ok:g}")
        except (AssertionError, subprocess.TimeoutExpired) as error:
            t.record(case, False, str(error))
    # the last is a garbled grid_corner, which must not read a table entry either
    off_grid = ((0, "30", 1.8, "temp_30"), (0, "27", 1.7, "vdd_1.7"), (1, "85", 1.6, "vdd_1.6"), (3, "27", 1.8, "corner_3"),
                (-1, "27", 1.8, "corner_-1"), (0.5, "27", 1.8, "corner_0.5"))
    for corner, temp, vdd, name in off_grid:
        case = f"include_off_grid_{name}"
        try:
            vlock, ok = probe(case, out, corner, temp, vdd)
            t.record(case, ok == 0, f"lockok {ok:g} (vlock {vlock:.6g})")
        except (AssertionError, subprocess.TimeoutExpired) as error:
            t.record(case, False, str(error))

    # a lock vctl within 5 mV of a rail fails, just outside passes
    for case, point, vctl, good in (("rail_low_just_past", ("tt", 27, 1.8), 0.0049, False),
                                    ("rail_low_just_inside", ("tt", 27, 1.8), 0.0051, True),
                                    ("rail_high_just_past", ("ss", 85, 1.62), 1.6151, False),
                                    ("rail_high_just_inside", ("ss", 85, 1.62), 1.6149, True)):
        folder, spec = make(case, {point: log(f"{vctl:.4f}")})
        out = folder / "ring4_lock.inc"
        result = run(spec, out)
        if good:
            passed(case, result, out)
        else:
            failed(case, result, out, names=("on a rail",))

    # a point out of lock (1.99 .. 2.01 GHz) fails, just inside passes
    for case, f_lock, good in (("unlocked_low", 1.9899, False), ("locked_low_edge", 1.9901, True),
                               ("unlocked_high", 2.0101, False), ("locked_high_edge", 2.0099, True)):
        folder, spec = make(case, {("ff", -40, 1.98): log(f"{VCTL[('ff', -40, 1.98)]:.4f}", f_lock)})
        out = folder / "ring4_lock.inc"
        result = run(spec, out)
        if good:
            passed(case, result, out)
        else:
            failed(case, result, out, names=("not locked",))

    # a missing point, a point off the grid, the same point twice, a garbled log, no runs
    folder, spec = make("missing_point", drop=[("ff", 85, 1.98)])
    failed("missing_point", run(spec, folder / "ring4_lock.inc"), folder / "ring4_lock.inc", names=("ff 85 C 1.98 V",))
    folder, spec = make("off_grid_point", extra={"tt_temp_30_vdd_1.8": log("1.0000")})
    failed("off_grid_point", run(spec, folder / "ring4_lock.inc"), folder / "ring4_lock.inc")
    folder, spec = make("duplicate_point", extra={"tt_temp_27.0_vdd_1.8": log("1.1000")})
    failed("duplicate_point", run(spec, folder / "ring4_lock.inc"), folder / "ring4_lock.inc")
    folder, spec = make("garbled_log", {("ss", 27, 1.8): log("1.2x20")})
    failed("garbled_log", run(spec, folder / "ring4_lock.inc"), folder / "ring4_lock.inc")
    empty = RUNS / "no_runs"
    shutil.rmtree(empty, ignore_errors=True)
    (empty / "ring4").mkdir(parents=True)
    failed("no_runs", run(empty / "ring4", empty / "ring4_lock.inc"), empty / "ring4_lock.inc")
    failed("no_arguments", run())

    # --check: the run 4.9 mV off the include passes, 5.1 mV off fails, above and below
    folder, spec = make("check_base")
    committed = folder / "ring4_lock.inc"
    result = run(spec, committed)
    if result.returncode != 0 or not committed.exists():
        t.record("check_base", False, f"could not write the include: {result.stderr.strip()}")
        return t.close()
    before = committed.read_bytes()
    point = ("ss", 27, 1.8)
    for case, offset, good in (("check_same", 0.0, True),
                               ("check_4.9mv_above", 0.0049, True), ("check_4.9mv_below", -0.0049, True),
                               ("check_5.1mv_above", 0.0051, False), ("check_5.1mv_below", -0.0051, False)):
        _, spec = make(case, {point: log(f"{VCTL[point] + offset:.4f}")})
        result = run("--check", spec, committed)
        if good:
            ok = result.returncode == 0 and committed.read_bytes() == before
            t.record(case, ok, f"exit {result.returncode}: {result.stderr.strip()[-200:]}")
        else:
            failed(case, result, committed, before, names=("ss 27 C 1.8 V",))

    # --check on an include that lacks an entry, on none at all, and on one whose
    # table (the pwl that ngspice reads) was edited while its entry lines were not
    _, spec = make("check_runs")
    text = before.decode()
    for case, edited in (("check_missing_entry", re.sub(r"^\* lock ss 27 1\.8 .*\n", "", text, flags=re.M)),
                         ("check_table_edited", text.replace(f", {VCTL[point]:.4f}", f", {VCTL[point] + 0.1:.4f}", 1))):
        include = RUNS / case / "ring4_lock.inc"
        include.parent.mkdir(parents=True, exist_ok=True)
        include.write_text(edited)
        if edited == text:
            t.record(case, False, "the edit did not change the include")
            continue
        failed(case, run("--check", spec, include), include, edited.encode())
    failed("check_no_include", run("--check", spec, RUNS / "check_runs" / "none.inc"))
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
