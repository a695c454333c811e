#!/usr/bin/env python3
"""Tests of benches/rails_match.py on run folders written under build/tests/rails_match/."""
import subprocess
import sys
from pathlib import Path

from deckrun import ROOT, Cases

SCRIPT = ROOT / "benches" / "rails_match.py"
RUNS = ROOT / "build" / "tests" / "rails_match"


def folder(name, text):
    path = RUNS / name
    path.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (path / "run.log").write_text(text)
    else:
        (path / "run.log").unlink(missing_ok=True)
    return path


def log(f_lo, f_hi):
    return f"run 1: vctl 0 f_ghz {f_lo}\nf_lock_ghz = 2.0003\nf_lo_ghz = {f_lo}\nf_hi_ghz = {f_hi}\n"


def run(block, ring):
    return subprocess.run([sys.executable, str(SCRIPT), str(block), str(ring)], capture_output=True, text=True)


def main():
    t = Cases("rails_match")
    ring = folder("ring", log(1.5, 2.5))

    # each rail just inside and just past 2 % of ring4, above and below
    for rail in ("lo", "hi"):
        for sign, word in ((1, "above"), (-1, "below")):
            for share, good in ((0.0199, True), (0.0201, False)):
                lo, hi = 1.5, 2.5
                if rail == "lo":
                    lo *= 1 + sign * share
                else:
                    hi *= 1 + sign * share
                block = folder(f"{rail}_{word}_{share}", log(f"{lo:.6f}", f"{hi:.6f}"))
                case = f"f_{rail} {share:.2%} {word}"
                result = run(block, ring)
                t.record(case, (result.returncode == 0) == good, f"exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")

    # the message names the rail that is off
    block = folder("hi_off", log("1.5", "2.6"))
    result = run(block, ring)
    t.record("names the rail", result.returncode == 1 and "f_hi_ghz" in result.stderr and "f_lo_ghz" not in result.stderr, result.stderr.strip())

    # missing and garbled inputs
    for case, text, words in (("no run.log", None, "run.log: missing"),
                              ("no f_hi_ghz", "f_lo_ghz = 1.5\n", "no f_hi_ghz"),
                              ("garbled f_lo_ghz", "f_lo_ghz = 1,5\nf_hi_ghz = 2.5\n", "is not a number"),
                              ("dead ring", "f_lo_ghz = 0\nf_hi_ghz = 2.5\n", "not a running ring")):
        block = folder(case.replace(" ", "_"), text)
        result = run(block, ring)
        t.record(case, result.returncode == 1 and words in result.stderr, f"exit {result.returncode}: {result.stderr.strip()}")
    result = run(RUNS / "no_such_folder", ring)
    t.record("no such folder", result.returncode == 1 and "missing" in result.stderr, result.stderr.strip())
    result = subprocess.run([sys.executable, str(SCRIPT), str(ring)], capture_output=True, text=True)
    t.record("one argument", result.returncode != 0, f"exit {result.returncode}")
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
