#!/usr/bin/env python3
"""Tests of benches/ring4_table.py on small made-up run folders (build/tests/ring4_table/)."""
import shutil
import subprocess
import sys
from pathlib import Path

from deckrun import Cases

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "tests" / "ring4_table"
GOOD = ("f_lo_ghz = 1.5\nf_hi_ghz = 2.7\nf_lock_ghz = 2.0004\nvctl_lock = 1.1\n"
        "swing_mvpp = 900\nalpha_lock = 0.2\nidd_ma = 2.9\nn_tran = 4\n")


def make(case, logs):
    folder = RUNS / case
    shutil.rmtree(folder, ignore_errors=True)
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        if text is not None:
            (folder / name / "run.log").write_text(text)
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ring4_table.py"), str(folder)], capture_output=True, text=True)


def main():
    t = Cases("ring4_table")
    # two runs given in both orders come out sorted the same, with their figures
    a = make("order_ab", {"tt_temp_27_vdd_1.8": GOOD, "ss_temp_-40_vdd_1.62": GOOD.replace("900", "700")})
    b = make("order_ba", {"ss_temp_-40_vdd_1.62": GOOD.replace("900", "700"), "tt_temp_27_vdd_1.8": GOOD})
    ra, rb = run(a), run(b)
    t.record("sorted_both_orders", ra.returncode == 0 and ra.stdout == rb.stdout and ra.stdout.index("| ss |") < ra.stdout.index("| tt |")
         and "| 700 |" in ra.stdout and "| 2.0004 |" in ra.stdout, ra.stdout + ra.stderr)
    # a missing figure, a garbled figure, a missing log, a stray folder: each an error
    for name, logs in (("missing_figure", {"tt_temp_27_vdd_1.8": GOOD.replace("n_tran = 4\n", "")}),
                       ("garbled_figure", {"tt_temp_27_vdd_1.8": GOOD.replace("swing_mvpp = 900", "swing_mvpp = 9x0")}),
                       ("missing_log", {"tt_temp_27_vdd_1.8": None}),
                       ("stray_folder", {"tt_temp_27_vdd_1.8": GOOD, "notes": GOOD})):
        r = run(make(name, logs))
        t.record(name, r.returncode != 0 and "ring4_table:" in r.stderr, f"exit {r.returncode}: {r.stdout}{r.stderr}")
    empty = make("empty", {})
    empty.mkdir(parents=True, exist_ok=True)
    r = run(empty)
    t.record("no_runs", r.returncode != 0, f"exit {r.returncode}")
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
