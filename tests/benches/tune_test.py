#!/usr/bin/env python3
"""Tests of the tune deck's search and figures, on a behavioural mpro4.

benches/tune.sp runs unchanged (tt, grid_corner 0, 27 C and 1.8 V unless a case says otherwise) with
tests/cases/tune_mpro4.sp in place of mpro4 and tests/cases/tune_seed_test.inc
in place of the seed table, or the committed table where a case says so. The
stand-in's frequency, current and waveforms are closed forms, so every figure
is a hand calculation.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from deckrun import CASES, ROOT, Cases, want

DECK, CELLS = "tune", "tune_mpro4.sp"
INCLUDE = ".include benches/tune_seed.inc"
TEST_SEEDS = {INCLUDE: f".include {CASES / 'tune_seed_test.inc'}"}
COMMITTED_SEEDS = {INCLUDE: f".include {ROOT / 'benches' / 'tune_seed.inc'}"}
TT = [".param grid_corner=0"]
RUN = re.compile(r"^run (\d+): vctl (\S+) f_ghz (\S+)", re.M)
MEASURED = re.compile(r"^(\w+) = (\S+)$", re.M)
VEERING = ROOT / "target" / "release" / "veering"
F_BASE, AMPLITUDE = 1.25, 0.8


def split(vctl):
    return 0.4583 * (1 + math.tanh((vctl - 1.2) / 0.15)) / 2


def frequency(vctl, f_base=F_BASE):
    a = split(vctl)
    return f_base * (1 + math.sqrt(2) * a / (1 - a))


def vctl_at(f, f_base=F_BASE):
    """The stand-in's vctl for frequency f (GHz), the inverse of frequency()."""
    ratio = (f / f_base - 1) / math.sqrt(2)
    a = ratio / (1 + ratio)
    return 1.2 + 0.15 * math.atanh(2 * a / 0.4583 - 1)


def place(f, f_lo=None, f_hi=None):
    """The deck's z of frequency f: its place between the rails, held inside 0.001 .. 0.999, as a log-odds."""
    f_lo = frequency(0) if f_lo is None else f_lo
    f_hi = frequency(1.8) if f_hi is None else f_hi
    y = min(max((f - f_lo) / (f_hi - f_lo), 0.001), 0.999)
    return math.log(y / (1 - y))


def vctl_at_place(z):
    """The stand-in's vctl whose frequency has the deck's z."""
    y = 1 / (1 + math.exp(-z))
    return vctl_at(frequency(0) + y * (frequency(1.8) - frequency(0)))


def fifth_vctl(logged, secant):
    """Run 5's vctl by the deck's rule from the logged runs 1 to 4: the secant of runs 3 and 4,
    or the first step's 15 per volt, a step of at most 300 mV, inside the bracket."""
    f_lo, f_hi = logged[1][1], logged[2][1]
    (v3, f3), (v4, f4) = logged[3], logged[4]
    target, z3, z4 = place(2.0, f_lo, f_hi), place(f3, f_lo, f_hi), place(f4, f_lo, f_hi)
    slope = (z4 - z3) / (v4 - v3) if secant else 15
    step = max(-0.3, min(0.3, (target - z4) / slope))
    low = max([0] + [v for v, f in (logged[3], logged[4]) if f < 2.0])
    high = min([1.8] + [v for v, f in (logged[3], logged[4]) if f >= 2.0])
    vctl = v4 + step
    if vctl <= low:
        vctl = (v4 + low) / 2
    if vctl >= high:
        vctl = (v4 + high) / 2
    return vctl


def table_seed(corner, temp, vdd):
    """The committed seed table's bilinear interpolation at one corner, from benches/tune_seed.csv."""
    rows = (ROOT / "benches" / "tune_seed.csv").read_text().splitlines()[2:]
    table = {(c, float(t), float(v)): float(x) for c, t, v, x in (row.split(",") for row in rows)}
    temps, supplies = (-40.0, 27.0, 85.0), (1.62, 1.8, 1.98)
    t0, t1 = next((a, b) for a, b in zip(temps, temps[1:]) if a <= temp <= b)
    v0, v1 = next((a, b) for a, b in zip(supplies, supplies[1:]) if a <= vdd <= b)
    x, y = (temp - t0) / (t1 - t0), (vdd - v0) / (v1 - v0)
    return ((1 - x) * (1 - y) * table[(corner, t0, v0)] + (1 - x) * y * table[(corner, t0, v1)]
            + x * (1 - y) * table[(corner, t1, v0)] + x * y * table[(corner, t1, v1)])


def current_ma(vctl):
    return 2.5 + 0.5 * vctl + 0.02


def runs(case):
    log = (ROOT / "build" / "tests" / DECK / case / "deck.log").read_text()
    return {int(n): (float(v), float(f)) for n, v, f in RUN.findall(log)}


def fresh(case):
    """Removes a waveform file left by an earlier test run, so that only this run's can be read."""
    (ROOT / "build" / "tests" / DECK / case / "tune_waves.txt").unlink(missing_ok=True)
    return case


def waves(case, f_lock, amplitude=AMPLITUDE):
    """Complaints unless veering measure reads the kept run's waveforms: its frequency, 45 degree phases and swing."""
    path = ROOT / "build" / "tests" / DECK / case / "tune_waves.txt"
    if not VEERING.is_file():
        return [f"{VEERING} missing (make veering)"]
    done = subprocess.run([str(VEERING), "measure", str(path), "--from", "4e-9"], capture_output=True, text=True)
    if done.returncode != 0:
        return [f"veering measure failed: {done.stderr.strip()[:160]}"]
    m = {name: float(value) for name, value in MEASURED.findall(done.stdout)}
    out = [] if m.get("cycles", 0) >= 10 else [f"cycles = {m.get('cycles')}, want at least 10"]
    out += want(m, "f_ghz", f_lock, 0.0005)
    out += want(m, "spacing_min_deg", 45, absolute=0.1) + want(m, "spacing_max_deg", 45, absolute=0.1)
    out += want(m, "swing_mvpp", amplitude * 1000, 0.01)
    return [f"waves: {line}" for line in out]


def corner_index(line, corner, index):
    """Evaluates the deck's grid_corner line under the kit's models of one corner."""
    folder = ROOT / "build" / "tests" / DECK / f"grid_corner_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "deck.sp").write_text(f"* grid_corner at {corner}\n.lib {lib} {corner}\n{line}\n"
                                    "Vindex index 0 {grid_corner}\nRindex index 0 1k\n"
                                    ".control\nop\nlet index = v(index)\nprint index\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^index = (\S+)", done.stdout, re.M)
    if not found:
        return False, f"no index printed (exit {done.returncode})"
    value = float(found.group(1))
    return value == index, "" if value == index else f"index {value:g}, want {index}"


def main():
    t = Cases("tune_deck", jobs=3)
    lock = vctl_at(2.0)
    f_hi = frequency(1.8)

    def locked(case, seed, vdd=1.8):
        def expect(f):
            out = [f"{name} not printed" for name in ("f_lock_ghz", "vctl_lock", "idd_ma", "n_tran", "f_lo_ghz", "f_hi_ghz")
                   if name not in f]
            if out:
                return out
            out += want(f, "f_lo_ghz", F_BASE, 0.001) + want(f, "f_hi_ghz", frequency(vdd), 0.001)
            out += want(f, "f_lock_ghz", 2.0, 0.002)
            if not 3 <= f["n_tran"] <= 5:
                out.append(f"n_tran = {f['n_tran']:.0f}, want 3 .. 5")
            third = runs(case).get(3)
            if third is None or abs(third[0] - seed) > 2e-5:
                out.append(f"run 3 not at the seed {seed:.5f} V ({third})")
            out += want(f, "vctl_lock", lock, absolute=0.002)
            out += want(f, "idd_ma", current_ma(f["vctl_lock"]), 0.01)
            return out + waves(case, f["f_lock_ghz"])
        return expect

    # seeds 60 mV either side of the lock point: inside 0.2 % within the five transients
    for case, seed in (("lock_seed_below", lock - 0.06), ("lock_seed_above", lock + 0.06)):
        t.check(DECK, fresh(case), CELLS, locked(case, seed), params={"tx_seed": f"{seed:.5f}"}, swap=TEST_SEEDS, header=TT)

    # Seeds 300 mV either side, the furthest the search is built for: the first step reaches
    # them (the stand-in's f(vctl) is near-linear in z, which the extracted ring's is not on
    # its foot and top).
    for case, seed in (("lock_far_seed_below", lock - 0.3), ("lock_far_seed_above", lock + 0.3)):
        t.check(DECK, fresh(case), CELLS, locked(case, seed), params={"tx_seed": f"{seed:.5f}"}, swap=TEST_SEEDS, header=TT)

    # The step limit of 300 mV: a first step of 290 mV is taken whole, one of 310 mV is cut to
    # 300 mV, below and above the lock point.
    target = place(2.0)
    for case, step in (("step_just_inside_below", 0.29), ("step_just_past_below", 0.31),
                       ("step_just_inside_above", -0.29), ("step_just_past_above", -0.31)):
        seed = vctl_at_place(target - 15 * step)

        def expect(f, case=case, step=step):
            logged = runs(case)
            if 3 not in logged or 4 not in logged:
                return [f"runs 3 and 4 not logged ({sorted(logged)})"]
            (v3, f3), (v4, _) = logged[3], logged[4]
            whole = (place(2.0, logged[1][1], logged[2][1]) - place(f3, logged[1][1], logged[2][1])) / 15
            want_step = whole if abs(step) < 0.3 else math.copysign(0.3, step)
            if abs(v4 - v3 - want_step) > 1e-4:
                return [f"run 4 steps {v4 - v3:.5f} V from the seed, want {want_step:.5f} V"]
            return []
        t.check(DECK, case, CELLS, expect, params={"tx_seed": f"{seed:.5f}"}, swap=TEST_SEEDS, header=TT)

    # A seed run within 1 % of the rail span from a rail gives run 5 no secant: a seed at 1.06 %
    # from the foot or the top is drawn through, one at 0.94 % is not (15 per volt from run 4).
    for case, y, secant in (("tail_just_inside_foot", 0.0106, True), ("tail_just_past_foot", 0.0094, False),
                            ("tail_just_inside_top", 0.9894, True), ("tail_just_past_top", 0.9906, False)):
        seed = vctl_at_place(math.log(y / (1 - y)))

        def expect(f, case=case, secant=secant):
            logged = runs(case)
            if any(n not in logged for n in (1, 2, 3, 4, 5)):
                return [f"runs 1 to 5 not all logged ({sorted(logged)})"]
            chosen, other = fifth_vctl(logged, secant), fifth_vctl(logged, not secant)
            out = [] if abs(logged[5][0] - chosen) <= 2e-4 else \
                [f"run 5 at {logged[5][0]:.5f} V, want {chosen:.5f} V ({'secant' if secant else '15 per volt'})"]
            if abs(chosen - other) <= 2e-3:
                out.append(f"the two rules give {chosen:.5f} and {other:.5f} V, too close to tell apart")
            return out
        t.check(DECK, case, CELLS, expect, params={"tx_seed": f"{seed:.5f}"}, swap=TEST_SEEDS, header=TT)

    # The stop test after the seed run (|f - 2 GHz| under 0.2 %): a seed that lands just
    # inside ends there, one just past takes another run and ends nearer.
    for case, f_seed, inside in (("stop_just_inside_above", 2.0038, True), ("stop_just_past_above", 2.0042, False),
                                 ("stop_just_inside_below", 1.9962, True), ("stop_just_past_below", 1.9958, False)):
        seed = vctl_at(f_seed)

        def expect(f, f_seed=f_seed, inside=inside):
            if "n_tran" not in f or "f_lock_ghz" not in f:
                return ["n_tran or f_lock_ghz not printed"]
            if inside:
                return want(f, "n_tran", 3) + want(f, "f_lock_ghz", f_seed, absolute=2e-5)
            if f["n_tran"] < 4:
                return [f"n_tran = {f['n_tran']:.0f}, want 4 or 5"]
            if not abs(f["f_lock_ghz"] - 2.0) < abs(f_seed - 2.0):
                return [f"f_lock_ghz = {f['f_lock_ghz']:.6g}, want nearer 2 GHz than the seed run"]
            return []
        t.check(DECK, case, CELLS, expect, params={"tx_seed": f"{seed:.6f}"}, swap=TEST_SEEDS, header=TT)

    # Out of range: two rail runs, the nearer rail's frequency and current, and its waveforms
    # (run 1 is kept below f_lo although run 2 was the last). f_hi is 1.866 GHz, so the
    # window from 4 ns still holds 11 cycles for veering measure.
    def rail(f_base, vctl):
        f_rail = frequency(vctl, f_base)

        def expect(f, case):
            out = want(f, "n_tran", 2) + want(f, "f_lock_ghz", f_rail, 0.001) + want(f, "vctl_lock", vctl, absolute=1e-6)
            if not out:
                out += want(f, "idd_ma", current_ma(vctl), 0.01) + waves(case, f["f_lock_ghz"])
            return out
        return expect
    for case, f_base, vctl in (("target_above_f_hi", 0.85, 1.8), ("target_below_f_lo", 2.1, 0.0)):
        check = rail(f_base, vctl)
        t.check(DECK, fresh(case), CELLS, lambda f, case=case, check=check: check(f, case),
                params={"tx_f": f_base, "tx_seed": f"{lock:.5f}"}, swap=TEST_SEEDS, header=TT)

    # A dead ring prints f = 0 on both rails and as the figure, and no error.
    t.check(DECK, "dead_ring", CELLS, lambda f: want(f, "f_lock_ghz", 0) + want(f, "f_lo_ghz", 0) + want(f, "f_hi_ghz", 0)
            + want(f, "n_tran", 2), params={"tx_a": 0}, swap=TEST_SEEDS, header=TT)
    # The dead-ring threshold is 50 mV of differential swing.
    t.check(DECK, "dead_just_under", CELLS, lambda f: want(f, "f_lo_ghz", 0) + want(f, "f_hi_ghz", 0),
            params={"tx_a": 0.049}, swap=TEST_SEEDS, header=TT)
    t.check(DECK, "alive_just_over", CELLS, lambda f: want(f, "f_lo_ghz", F_BASE, 0.001) + want(f, "f_hi_ghz", f_hi, 0.001),
            params={"tx_a": 0.051}, swap=TEST_SEEDS, header=TT)

    # A point the seed table lacks: an error line and no figures, in the test table (85 C)
    # and in the committed one (86 C and 2.0 V, outside its span, and a corner index of 3).
    def voided(f):
        return [f"{name} printed" for name in ("f_lock_ghz", "n_tran") if name in f]
    t.check(DECK, "no_seed_test_table", CELLS, voided, error=r"no seed for this corner", swap=TEST_SEEDS, header=TT, temp=85)
    t.check(DECK, "no_seed_committed_86c", CELLS, voided, error=r"no seed for this corner", swap=COMMITTED_SEEDS,
            header=TT, temp=86)
    t.check(DECK, "no_seed_committed_2v", CELLS, voided, error=r"no seed for this corner", swap=COMMITTED_SEEDS,
            header=TT, vdd=2.0)
    corner_line = next(line for line in (ROOT / "benches" / "tune.sp").read_text().splitlines()
                       if line.startswith(".param grid_corner = "))
    t.check(DECK, "no_seed_committed_corner_3", CELLS, voided, error=r"no seed for this corner",
            swap={**COMMITTED_SEEDS, corner_line: ".param grid_corner = 3"})
    # The committed table at a grid point seeds run 3 with its entry (tt 27 C 1.8 V).
    entry = float(re.search(r"^\* seed tt 27 1\.8 (\S+)$", (ROOT / "benches" / "tune_seed.inc").read_text(), re.M).group(1))

    def seeded(f):
        third = runs("committed_seed").get(3)
        if third is None or abs(third[0] - entry) > 2e-5:
            return [f"run 3 at {third}, want the table's {entry} V"]
        return []
    t.check(DECK, "committed_seed", CELLS, seeded, swap=COMMITTED_SEEDS, header=TT)
    # Between grid points the committed table seeds run 3 with the bilinear interpolation of
    # its CSV's four entries around the point, and the search locks (30 C on the 1.8 V line,
    # 50 C and 1.7 V inside a cell).
    for case, temp, vdd in (("committed_seed_30c", 30, 1.8), ("committed_seed_50c_1v7", 50, 1.7)):
        seed = table_seed("tt", temp, vdd)
        t.check(DECK, fresh(case), CELLS, locked(case, seed, vdd), swap=COMMITTED_SEEDS, header=TT, temp=temp, vdd=vdd)
    # The deck's corner line under each grid corner's kit models gives that corner's index.
    for corner, index in (("tt", 0), ("ss", 1), ("ff", 2)):
        t.record(f"grid_corner_{corner}", *corner_index(corner_line, corner, index))
    # Missing cells: an error, never figures.
    t.check(DECK, "missing_cells", CELLS, voided, error=r".", swap=TEST_SEEDS, header=TT, with_cells=False)
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
