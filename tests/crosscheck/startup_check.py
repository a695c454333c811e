#!/usr/bin/env python3
"""veering measure mode's start-up figures against veering measure and our own settle reading."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
VEERING = ROOT / "target" / "release" / "veering"
WORK = ROOT / "build" / "tests" / "startup_check" / "run"

LABELS = ("lock", "vdd")
PHASES = 8
RAMP = 1e-9
KICK = 20e-9
MEASURE_FROM = 14e-9

# The classifier reads the last four cycles before the kick and veering measure every cycle
# from 14 ns, the latest start that still holds its ten cycles at 1.77 GHz. The limits cover
# the ring's drift between the two windows (at most 0.15 % over the 160 startup runs of
# 2026-12-25 on the schematic and the extracted leaf cells, 0.22 % when measured from 10 ns)
# and the crossing interpolation on 10 ps steps (0.1 degree), and little more.
FREQUENCY_LIMIT = 0.002
SPACING_LIMIT_DEG = 1.0

# our own settle reading
AMPLITUDE_BAND = 0.10
LAG_RANGE_DEG = (30.0, 60.0)
WINDOW_CYCLES = 4
# Both readings judge the same four-cycle windows, but a window at the edge of the band or
# of the lag range can fall either way. The band of a stage whose extreme lands on a cycle
# start moves by a percent or so with the sampling, and the classifier reads the spacing of
# single-ended phases at their mid levels where we read differential zero crossings. One
# such window moves the settle time by one early cycle, which runs up to a quarter longer
# than the final one, so a one-cycle limit would sit right on it. One and a half cycles
# pass one marginal window and fail two, or a settle time off by a factor of 2.
SETTLE_LIMIT_CYCLES = 1.5

VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class CheckError(Exception):
    pass


def load_waves(path):
    """The rows of a wrdata file, as text lines and as time and phase arrays."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines, numbers, rows = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path} line {number}: not numbers")
        if len(values) != PHASES + 1:
            raise CheckError(f"{path} line {number}: {len(values)} columns, expected time and {PHASES} phases")
        lines.append(line)
        numbers.append(number)
        rows.append(values)
    if len(rows) < 2:
        raise CheckError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise CheckError(f"{path}: a value is not finite")
    time = data[:, 0]
    back = np.flatnonzero(np.diff(time) <= 0)
    if len(back):
        raise CheckError(f"{path} line {numbers[back[0] + 1]}: time does not rise")
    if time[-1] < KICK:
        raise CheckError(f"{path}: ends at {time[-1]:.4e} s, before the kick at {KICK:.1e} s")
    return lines, time, data[:, 1:]


def parse_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise CheckError(f"{source} line {number}: not 'name = number': {line.strip()!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise CheckError(f"{source} line {number}: '{match[2]}' is not a number")
    return figures


def run_tool(veering, arguments, source):
    if not Path(veering).is_file():
        raise CheckError(f"{veering}: no such tool (cargo build --release --locked)")
    result = subprocess.run([str(veering), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"{source} exited {result.returncode}: {result.stderr.strip()}")
    return parse_figures(result.stdout, source)


def run_classifier(veering, paths):
    return run_tool(veering, ["measure", "mode", *paths, "--ramp", RAMP, "--kick", KICK], "veering measure mode")


def run_measure(veering, path):
    return run_tool(veering, ["measure", path, "--from", MEASURE_FROM], f"veering measure {path.name}")


def figure(figures, name, source):
    if name not in figures:
        raise CheckError(f"{source}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CheckError(f"{source}: {name} = {value}")
    return value


def rising(time, v):
    """Rising zero crossings, linearly interpolated."""
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return time[i] + (time[i + 1] - time[i]) * -v[i] / (v[i + 1] - v[i])


def own_settle(time, phases, ramp=RAMP, kick=KICK):
    """Settle time, ns, from the end of the ramp to the start of the first four-cycle window
    of p0 - p4 after which every window up to the kick is settled. A window is settled when
    each stage's differential peak-to-peak over its four cycles spreads by at most 10 % of
    the greatest of them, and in each of its cycles each stage's rising zero crossing follows
    the one before by 30 to 60 degrees, in a chain from p0 - p4 through the later stages to
    p4 - p0."""
    keep = (time >= ramp) & (time <= kick)
    time, phases = time[keep], phases[keep]
    stages = [phases[:, k] - phases[:, k + PHASES // 2] for k in range(PHASES // 2)]
    starts = rising(time, stages[0])
    if len(starts) < WINDOW_CYCLES + 1:
        raise CheckError(f"{max(len(starts) - 1, 0)} cycles of p0 - p4 from the ramp to the kick, at least {WINDOW_CYCLES} are needed")
    chain = [rising(time, v) for v in stages[1:]] + [rising(time, -stages[0])]

    # each cycle's swing and lag chain
    cycles = list(zip(starts[:-1], starts[1:]))
    swing = np.array([[np.ptp(v[(time >= a) & (time <= b)]) for v in stages] for a, b in cycles])
    low, high = LAG_RANGE_DEG
    in_chain = []
    for a, b in cycles:
        good = True
        previous = a
        for crossings in chain:
            j = np.searchsorted(crossings, previous, side="right")
            if j == len(crossings):
                good = False
                break
            lag = 360 * (crossings[j] - previous) / (b - a)
            good = good and low <= lag <= high
            previous = crossings[j]
        in_chain.append(good)

    # sliding windows
    settled = []
    for first in range(len(cycles) - WINDOW_CYCLES + 1):
        window = swing[first:first + WINDOW_CYCLES]
        greatest, least = window.max(axis=0), window.min(axis=0)
        within = bool(np.all(greatest - least <= AMPLITUDE_BAND * greatest))
        settled.append(within and all(in_chain[first:first + WINDOW_CYCLES]))

    if not settled[-1]:
        raise CheckError(f"the last window before the kick (from {starts[len(settled) - 1]:.4e} s) is not settled")
    unsettled = [i for i, good in enumerate(settled) if not good]
    first = unsettled[-1] + 1 if unsettled else 0
    return 1e9 * (starts[first] - ramp)


def check(folder, work=WORK, veering=VEERING, classify=run_classifier):
    folder, work = Path(folder), Path(work)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such run folder")
    paths = [folder / f"startup_{label}.txt" for label in LABELS]
    waves = [load_waves(path) for path in paths]
    figures = classify(veering, paths)
    work.mkdir(parents=True, exist_ok=True)

    rows, failed, settle = [], [], {}

    def row(label, name, theirs, ours, ours_name, error, unit, limit):
        ok = abs(error) <= limit
        rows.append(f"{label:5} {name:16} classifier {theirs:9.4f}  {ours_name:7} {ours:9.4f}  {error:+8.4f} {unit:3} (limit {limit:.4f} {unit})  {'ok' if ok else 'FAIL'}")
        if not ok:
            failed.append(f"{label} {name}")

    for label, path, (lines, time, phases) in zip(LABELS, paths, waves):
        cut = work / f"{label}_pre_kick.txt"
        cut.write_text("\n".join(line for line, t in zip(lines, time) if t <= KICK) + "\n")
        reference = run_measure(veering, cut)
        source = f"veering measure {cut.name}"

        theirs = figure(figures, f"{label}_pre_f_ghz", "veering measure mode")
        ours = figure(reference, "f_ghz", source)
        row(label, "f_ghz", theirs, ours, "measure", 100 * (theirs - ours) / ours, "%", 100 * FREQUENCY_LIMIT)
        for name in ("spacing_min_deg", "spacing_max_deg"):
            theirs = figure(figures, f"{label}_pre_{name}", "veering measure mode")
            ours = figure(reference, name, source)
            row(label, name, theirs, ours, "measure", theirs - ours, "deg", SPACING_LIMIT_DEG)

        try:
            ours = own_settle(time, phases)
        except CheckError as error:
            raise CheckError(f"{path}: {error}")
        limit = SETTLE_LIMIT_CYCLES / figure(reference, "f_ghz", source)
        settle[label] = (ours, limit)
        theirs = figure(figures, f"{label}_settle_ns", "veering measure mode")
        row(label, "settle_ns", theirs, ours, "numpy", theirs - ours, "ns", limit)

    # the run's settle time is the later of the two
    later = max(LABELS, key=lambda label: settle[label][0])
    ours, limit = settle[later]
    theirs = figure(figures, "settle_ns", "veering measure mode")
    row("both", "settle_ns", theirs, ours, "numpy", theirs - ours, "ns", limit)
    return rows, failed


def main(argv):
    parser = argparse.ArgumentParser(description="start-up figures of one run against a second measurement")
    parser.add_argument("folder", help="startup run folder holding startup_lock.txt and startup_vdd.txt")
    parser.add_argument("--work", default=WORK, help="folder for the waveforms cut at the kick")
    args = parser.parse_args(argv[1:])
    try:
        rows, failed = check(args.folder, args.work)
    except CheckError as error:
        print(f"startup_check: FAIL: {error}")
        return 1
    print("\n".join(rows))
    if failed:
        print(f"startup_check: FAIL: {', '.join(failed)}")
        return 1
    print(f"startup_check: pass, {len(rows)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
