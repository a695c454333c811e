#!/usr/bin/env python3
"""Cases for det.py: each must pass or fail as written."""
import copy
import json
import os
import sys

import numpy as np

import det

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases", "crosscheck")


def exact_sweep():
    # the 45 degree mode in closed form, which is the solver's wanted mode for four stages
    points = []
    for alpha in det.ALPHAS:
        h = 1.0 / ((1 - alpha) * np.exp(1j * np.pi / 4) + alpha * np.exp(1j * np.pi / 2))
        x = np.tan(-np.angle(h))
        mode = {"fs_over_f0": x, "a_min": abs(h) * np.sqrt(1 + x * x), "h_re": h.real, "h_im": h.imag}
        points.append({"alpha": alpha, "solution": mode, "other_modes": []})
    return {"stages": 4, "points": points}


def outcome(data):
    text = data if isinstance(data, str) else json.dumps(data)
    try:
        det.check(det.load(text, 4, "case"), 4)
    except det.CheckError as error:
        return f"fail: {error}"
    return "pass"


def changed(edit):
    data = copy.deepcopy(exact_sweep())
    edit(data)
    return data


def scale_point(index, field, factor):
    def edit(data):
        data["points"][index]["solution"][field] *= factor
    return edit


def main():
    with open(os.path.join(CASES, "garbled.json")) as handle:
        garbled = handle.read()

    cases = [
        ("exact roots", exact_sweep(), "pass"),
        ("A_min 0.5e-9 high", changed(scale_point(60, "a_min", 1 + 0.5e-9)), "pass"),
        ("A_min 2e-9 high", changed(scale_point(60, "a_min", 1 + 2e-9)), "fail"),
        ("A_min 2e-9 low", changed(scale_point(60, "a_min", 1 - 2e-9)), "fail"),
        ("fs/f0 2e-9 high", changed(scale_point(120, "fs_over_f0", 1 + 2e-9)), "fail"),
        ("root moved by 1e-8", changed(scale_point(30, "h_re", 1 + 1e-8)), "fail"),
        ("root moved by 1e-12", changed(scale_point(30, "h_re", 1 + 1e-12)), "pass"),
        ("no solution at one alpha", changed(lambda d: d["points"][5].update(solution=None)), "fail"),
        ("an alpha missing", changed(lambda d: d["points"].pop(7)), "fail"),
        ("an alpha twice", changed(lambda d: d["points"].append(d["points"][3])), "fail"),
        ("three stages", changed(lambda d: d.update(stages=3)), "fail"),
        ("garbled file", garbled, "fail"),
        ("empty", "", "fail"),
    ]

    failed = 0
    for name, data, expected in cases:
        got = outcome(data)
        ok = got.startswith(expected)
        failed += not ok
        print(f"{'ok  ' if ok else 'MISS'} {name}: {got}")

    # a solver that cannot be run
    try:
        det.solver_sweep(os.path.join(CASES, "no_such_veering"), 4)
        print("MISS missing solver: no error")
        failed += 1
    except (det.CheckError, OSError) as error:
        print(f"ok   missing solver: {error}")

    print(f"det_test: {len(cases) + 1 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
