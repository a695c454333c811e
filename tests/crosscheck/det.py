#!/usr/bin/env python3
"""Solver roots against numpy: det(M - I) at each root, and numpy's roots of eq. (8)."""
import json
import subprocess
import sys

import numpy as np

RESIDUAL_LIMIT = 1e-9
MATCH_LIMIT = 1e-9
ALPHAS = [round(0.005 * k, 12) for k in range(200)]
STAGES = (3, 4, 5, 6)


class CheckError(Exception):
    pass


def loop_matrix(alpha, stages, h):
    # node k sums node k-1 (weight 1-a) and node k-2 (weight a); a wrap crosses the swap
    m = np.zeros((stages, stages), dtype=complex)
    for k in range(stages):
        for back, weight in ((1, 1.0 - alpha), (2, alpha)):
            source = (k - back) % stages
            sign = -1.0 if source > k else 1.0
            m[k, source] += sign * weight * h
    return m


def paper_matrix(alpha, h):
    # four stages from the paper's node equations: A from -D and -C, B from A and -D,
    # C from B and A, D from C and B
    a, b = (1.0 - alpha) * h, alpha * h
    return np.array([[0, 0, -b, -a], [a, 0, 0, -b], [b, a, 0, 0], [0, b, a, 0]], dtype=complex)


def residual(alpha, stages, h):
    return abs(np.linalg.det(loop_matrix(alpha, stages, h) - np.eye(stages)))


def eq8_modes(alpha):
    a = alpha
    coefficients = [2 * a * a * (a - 1) ** 2 + (2 * a - 1) ** 2, 4 * a * (1 - a) ** 2, 2 * a * a, 0.0, 1.0]
    modes = []
    for h in np.roots(coefficients):
        angle = np.angle(h)
        if -np.pi / 2 < angle < 0:
            x = np.tan(-angle)
            if x <= 1e6:
                modes.append((x, abs(h) * np.sqrt(1 + x * x)))
    return sorted(modes, key=lambda m: m[1])


def load(text, stages, source):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{source}: not JSON ({error})")
    if not isinstance(data, dict) or data.get("stages") != stages or not isinstance(data.get("points"), list):
        raise CheckError(f"{source}: not a {stages}-stage sweep")
    points = {}
    for point in data["points"]:
        try:
            alpha = float(point["alpha"])
            modes = [] if point["solution"] is None else [point["solution"]]
            modes += point["other_modes"]
            roots = [complex(float(m["h_re"]), float(m["h_im"])) for m in modes]
            figures = [(float(m["fs_over_f0"]), float(m["a_min"])) for m in modes]
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{source}: garbled point {point!r} ({error})")
        key = round(alpha, 9)
        if key in points:
            raise CheckError(f"{source}: alpha {alpha} twice")
        points[key] = (roots, figures)
    missing = [a for a in ALPHAS if round(a, 9) not in points]
    if missing:
        raise CheckError(f"{source}: {len(missing)} alphas missing, first {missing[0]}")
    return points


def check(points, stages):
    worst = 0.0
    for alpha in ALPHAS:
        roots, figures = points[round(alpha, 9)]
        for h in roots:
            r = residual(alpha, stages, h)
            worst = max(worst, r)
            if not r <= RESIDUAL_LIMIT:
                raise CheckError(f"{stages} stages, alpha {alpha}: |det(M - I)| = {r:.3g} at H = {h}")

        if stages != 4:
            continue
        expected = eq8_modes(alpha)
        if len(expected) != len(figures):
            raise CheckError(f"alpha {alpha}: numpy finds {len(expected)} modes, the solver {len(figures)}")
        for (x, gain), (sx, sgain) in zip(expected, figures):
            if not (abs(sx - x) <= MATCH_LIMIT * x and abs(sgain - gain) <= MATCH_LIMIT * gain):
                raise CheckError(f"alpha {alpha}: numpy fs/f0 {x:.12g} A_min {gain:.12g}, solver {sx:.12g} {sgain:.12g}")
    return worst


def solver_sweep(veering, stages):
    command = [veering, "model", "--sweep", "0:0.995:0.005", "--stages", str(stages), "--json"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed: {run.stderr.strip()}")
    return run.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: det.py VEERING")
        return 2
    try:
        for alpha in (0.0, 0.341, 0.9):
            h = complex(0.3, -0.7)
            if not np.allclose(loop_matrix(alpha, 4, h), paper_matrix(alpha, h), rtol=0, atol=1e-15):
                raise CheckError(f"alpha {alpha}: the loop matrix differs from the paper's node equations")
        for stages in STAGES:
            source = f"veering model --stages {stages}"
            worst = check(load(solver_sweep(argv[1], stages), stages, source), stages)
            extra = ", eq. (8) roots match numpy's" if stages == 4 else ""
            print(f"det: {stages} stages, {len(ALPHAS)} alphas, worst |det(M - I)| {worst:.2e}{extra}")
    except (CheckError, OSError) as error:
        print(f"det: FAIL: {error}")
        return 1
    print("det: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
