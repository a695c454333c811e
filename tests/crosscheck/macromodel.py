#!/usr/bin/env python3
"""Compares the macromodel deck's A_min and fs/f0 with the solver's, alpha 0 to 0.5 in steps of 0.05."""
import json
import math
import re
import sys
from pathlib import Path

ALPHAS = [round(0.05 * step, 2) for step in range(11)]
LIMIT_PERCENT = 2.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^macromodel alpha=({NUMBER}) a_min=({NUMBER}) fs_over_f0=({NUMBER})(?: [a-z_]+={NUMBER})*$")
DONE = re.compile(r"^macromodel done points=(\d+)$")
OURS = re.compile(r"^\s*macromodel\b")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small")


class CheckError(Exception):
    pass


def grid_alpha(value, source, problems):
    """The grid alpha that value stands for, or None with a problem noted."""
    for alpha in ALPHAS:
        if abs(value - alpha) < 1e-6:
            return alpha
    problems.append(f"{source}: alpha={value:g} is not on the grid 0:0.5:0.05")
    return None


def read_text(path, what):
    file = Path(path)
    if not file.is_file():
        raise CheckError(f"{what} {path}: not found")
    text = file.read_text(errors="replace")
    if not text.strip():
        raise CheckError(f"{what} {path}: empty")
    return text


def parse_log(path, problems):
    text = read_text(path, "log")
    points = {}
    done_line = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"log line {number}"
        if NGSPICE_ERROR.search(line):
            problems.append(f"{where}: ngspice error: {line.strip()[:120]}")
            continue
        if not OURS.match(line):
            continue
        if done_line is not None:
            problems.append(f"{where}: result line after the final line: {line.strip()[:120]}")
            continue
        done = DONE.match(line.strip())
        if done:
            done_line = number
            if int(done.group(1)) != len(ALPHAS):
                problems.append(f"{where}: final line gives {done.group(1)} points, {len(ALPHAS)} expected")
            continue
        result = RESULT.match(line.strip())
        if not result:
            problems.append(f"{where}: unparsed result line: {line.strip()[:120]}")
            continue
        alpha, a_min, fs = (float(value) for value in result.groups())
        alpha = grid_alpha(alpha, where, problems)
        if alpha is None:
            continue
        if alpha in points:
            problems.append(f"{where}: duplicate alpha={alpha:g}")
            continue
        if not (a_min > 0 and fs > 0 and math.isfinite(a_min) and math.isfinite(fs)):
            problems.append(f"{where}: alpha={alpha:g} has a_min={a_min:g}, fs_over_f0={fs:g}")
            continue
        points[alpha] = (fs, a_min)
    if done_line is None:
        problems.append("log: no final line 'macromodel done points=11', so the deck did not finish")
    return points


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def parse_json(path, problems):
    text = read_text(path, "solver JSON")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as failure:
        raise CheckError(f"solver JSON {path}: not JSON ({failure})")
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise CheckError(f"solver JSON {path}: no 'points' list")
    if data.get("stages") != 4:
        problems.append(f"solver JSON: stages={data.get('stages')}, the deck has 4")
    points = {}
    for index, point in enumerate(data["points"]):
        where = f"solver point {index}"
        if not isinstance(point, dict) or isinstance(point.get("alpha"), bool) \
                or not isinstance(point.get("alpha"), (int, float)) or "solution" not in point:
            problems.append(f"{where}: no alpha or no solution field")
            continue
        alpha = grid_alpha(point["alpha"], where, problems)
        if alpha is None:
            continue
        if alpha in points:
            problems.append(f"{where}: duplicate alpha={alpha:g}")
            continue
        solution = point["solution"]
        if solution is None:
            problems.append(f"{where}: the solver has no solution at alpha={alpha:g}")
            continue
        if not isinstance(solution, dict) or not positive(solution.get("fs_over_f0")) or not positive(solution.get("a_min")):
            problems.append(f"{where}: alpha={alpha:g} has no usable fs_over_f0 and a_min")
            continue
        points[alpha] = (float(solution["fs_over_f0"]), float(solution["a_min"]))
    return points


def percent(model, solver):
    return 100 * (model - solver) / solver


def main(argv):
    if len(argv) != 3:
        print("usage: macromodel.py LOG JSON", file=sys.stderr)
        return 1
    problems = []
    try:
        deck = parse_log(argv[1], problems)
        solver = parse_json(argv[2], problems)
    except CheckError as failure:
        print(f"macromodel: FAIL: {failure}", file=sys.stderr)
        return 1

    print(f"{'alpha':>5}  {'fs/f0 solver':>12}  {'fs/f0 deck':>10}  {'diff %':>7}  {'A_min solver':>12}  {'A_min deck':>10}  {'diff %':>7}")
    for alpha in ALPHAS:
        if alpha not in solver:
            problems.append(f"alpha={alpha:g} missing from the solver JSON")
        if alpha not in deck:
            problems.append(f"alpha={alpha:g} missing from the log")
        if alpha not in solver or alpha not in deck:
            continue
        (solver_fs, solver_a), (deck_fs, deck_a) = solver[alpha], deck[alpha]
        fs_diff, a_diff = percent(deck_fs, solver_fs), percent(deck_a, solver_a)
        print(f"{alpha:5.2f}  {solver_fs:12.5f}  {deck_fs:10.5f}  {fs_diff:7.3f}  {solver_a:12.5f}  {deck_a:10.5f}  {a_diff:7.3f}")
        if abs(fs_diff) > LIMIT_PERCENT:
            problems.append(f"alpha={alpha:g}: fs_over_f0 differs by {fs_diff:.3f} % (limit {LIMIT_PERCENT:g} %)")
        if abs(a_diff) > LIMIT_PERCENT:
            problems.append(f"alpha={alpha:g}: a_min differs by {a_diff:.3f} % (limit {LIMIT_PERCENT:g} %)")

    if problems:
        for problem in problems:
            print(f"macromodel: FAIL: {problem}", file=sys.stderr)
        return 1
    print(f"macromodel: PASS: {len(ALPHAS)} points agree within {LIMIT_PERCENT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
