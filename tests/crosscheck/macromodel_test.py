#!/usr/bin/env python3
"""Tests of macromodel.py on the logs and solver files of tests/cases/macromodel/."""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE.parents[1] / "tests" / "cases" / "macromodel"
CHECK = HERE / "macromodel.py"

# name, log, solver JSON, expected exit code, text the output must contain
CHECKS = [
    ("good", "good.out", "hand.json", 0, "PASS: 11 points"),

    # limit of 2 % at alpha 0.25, deck above and below the solver
    ("fs_above_inside", "fs_above_inside.out", "hand.json", 0, " 0.25       1.47140     1.50069    1.990"),
    ("fs_above_past", "fs_above_past.out", "hand.json", 1, "alpha=0.25: fs_over_f0 differs by 2.010 %"),
    ("fs_below_inside", "fs_below_inside.out", "hand.json", 0, " 0.25       1.47140     1.44212   -1.990"),
    ("fs_below_past", "fs_below_past.out", "hand.json", 1, "alpha=0.25: fs_over_f0 differs by -2.010 %"),
    ("amin_above_inside", "amin_above_inside.out", "hand.json", 0, "1.88562     1.92314    1.990"),
    ("amin_above_past", "amin_above_past.out", "hand.json", 1, "alpha=0.25: a_min differs by 2.010 %"),
    ("amin_below_inside", "amin_below_inside.out", "hand.json", 0, "1.88562     1.84809   -1.990"),
    ("amin_below_past", "amin_below_past.out", "hand.json", 1, "alpha=0.25: a_min differs by -2.010 %"),

    # missing, empty and garbled inputs
    ("missing_log", "no_such.out", "hand.json", 1, "log " + str(CASES / "no_such.out") + ": not found"),
    ("missing_json", "good.out", "no_such.json", 1, "solver JSON " + str(CASES / "no_such.json") + ": not found"),
    ("empty_log", "empty.out", "hand.json", 1, "empty.out: empty"),
    ("empty_json", "good.out", "empty.json", 1, "empty.json: empty"),
    ("garbled_json", "good.out", "garbled.json", 1, "not JSON"),
    ("garbled_number", "garbled_number.out", "hand.json", 1, "unparsed result line: macromodel alpha=0.3 a_min=2.O2045"),
    ("garbled_spacing", "garbled_spacing.out", "hand.json", 1, "unparsed result line: macromodel alpha=0.3 a_min=2.02045 fs_over_f0 = "),
    ("deck_error_line", "error_line.out", "hand.json", 1, "unparsed result line: macromodel alpha=0.3 error=frequency"),
    ("ngspice_error", "ngspice_error.out", "hand.json", 1, "ngspice error: Error: measure"),
    ("off_grid_alpha", "off_grid_alpha.out", "hand.json", 1, "alpha=0.33 is not on the grid"),

    # missing, duplicate and unsolved points, unfinished run
    ("missing_alpha_log", "missing_alpha.out", "hand.json", 1, "alpha=0.35 missing from the log"),
    ("missing_alpha_json", "good.out", "missing_alpha.json", 1, "alpha=0.2 missing from the solver JSON"),
    ("duplicate_alpha_log", "duplicate_alpha.out", "hand.json", 1, "duplicate alpha=0.2"),
    ("duplicate_alpha_json", "good.out", "duplicate_alpha.json", 1, "duplicate alpha=0.3"),
    ("null_solution", "good.out", "null_solution.json", 1, "no solution at alpha=0.5"),
    ("no_final_line", "no_final_line.out", "hand.json", 1, "no final line"),
]


def main():
    failed = []
    for name, log, solver, want_code, want_text in CHECKS:
        done = subprocess.run([sys.executable, str(CHECK), str(CASES / log), str(CASES / solver)],
                              capture_output=True, text=True, timeout=60)
        output = done.stdout + done.stderr
        wrong = []
        if done.returncode != want_code:
            wrong.append(f"exit {done.returncode}, expected {want_code}")
        if want_text not in output:
            wrong.append(f"no '{want_text}' in the output")
        if wrong:
            failed.append(name)
            print(f"FAIL {name}: {'; '.join(wrong)}\n" + "".join(f"     | {line}\n" for line in output.splitlines()))
        else:
            print(f"ok   {name}")
    print(f"{len(CHECKS) - len(failed)} passed, {len(failed)} failed")
    if failed:
        print("macromodel_test: failed: " + " ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
