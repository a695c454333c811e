#!/usr/bin/env python3
"""Cases for startup_check.py on synthetic start-up runs written here."""
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

import startup_check
from startup_check import CheckError

ROOT = Path(__file__).resolve().parents[2]
TRUTH = ROOT / "tests" / "cases" / "startup_check" / "classifier_truth.txt"
WORK = ROOT / "build" / "tests" / "startup_check"

SETTLE = re.compile(r"^\d+\.\d{4}$")

END = 25.3e-9
GROWTH_FROM = 3e-9
GROWTH_TAU = 0.3e-9


def time_grid(points, seed):
    """ngspice-like steps: from 50 fs doubling to 10 ps, then 3 to 10 ps at random, with a
    sample exactly at each of the given points."""
    steps = [5e-14 * 2 ** n for n in range(8)]
    rng = np.random.default_rng(seed)
    steps += list(rng.uniform(3e-12, 10e-12, int(END / 3e-12)))
    time = np.cumsum([0.0] + steps)
    time = time[time < END]
    points = np.array(sorted({p for p in points if p > 0} | {END}))
    near = np.abs(time[:, None] - points[None, :]).min(axis=1) < 1e-12
    return np.union1d(time[~near], points)


def waves(f_ghz, full_at, swing=0.9, plateau=0.7, plateau_cycles=2, plateau_stages=(0, 1, 2, 3), creep=False, offsets=None, offsets_from=0.0, offsets_until=0.0, dip=None, swap=None, seed=1):
    """Eight phases of a ring at f_ghz whose p0 - p4 rises through zero at every whole
    period. The differential swing grows from 3 ns to plateau x swing, holds there (or,
    with creep, moves in a straight line to the whole swing) for plateau_cycles cycles
    before full_at and is whole from full_at on. Stages left out of plateau_stages hold the
    whole swing instead of the plateau. offsets (stage: degrees) delay a stage from
    offsets_from until offsets_until. dip (from, until, scale) scales every stage's swing
    over a spell. The kick pulls the common mode down from 20.0 to 20.3 ns, and the ring
    recovers within 1.5 ns. swap names two phase columns to exchange."""
    f = f_ghz * 1e9
    plateau_from = full_at - plateau_cycles / f
    dip_from, dip_until, dip_scale = dip or (0.0, 0.0, 1.0)
    time = time_grid([full_at, plateau_from, offsets_from, offsets_until, dip_from, dip_until, 20e-9, 20.3e-9], seed)

    amplitude = np.zeros_like(time)
    growing = (time >= GROWTH_FROM) & (time < plateau_from)
    amplitude[growing] = plateau * swing * np.exp((time[growing] - plateau_from) / GROWTH_TAU)
    holding = (time >= plateau_from) & (time < full_at)
    rise = (time[holding] - plateau_from) / (full_at - plateau_from) if creep else 0.0
    whole = amplitude.copy()
    amplitude[holding] = (plateau + (1 - plateau) * rise) * swing
    whole[holding] = swing
    amplitude[time >= full_at] = whole[time >= full_at] = swing
    spell = (time >= dip_from) & (time < dip_until)
    amplitude[spell] *= dip_scale
    whole[spell] *= dip_scale
    common = 1.09 * np.minimum(1.0, time / 1e-9)
    kick = (time >= 20e-9) & (time < 20.3e-9)
    common[kick] -= 1.3 * (time[kick] - 20e-9) / 0.3e-9
    after = time >= 20.3e-9
    recovery = np.exp(-(time[after] - 20.3e-9) / 0.25e-9)
    common[after] -= 1.3 * recovery
    for envelope in (amplitude, whole):
        envelope[kick] *= 1 - 0.7 * (time[kick] - 20e-9) / 0.3e-9
        envelope[after] *= 1 - 0.7 * recovery

    columns = []
    for k in range(8):
        stage = k % 4
        theta = 2 * math.pi * f * time - k * math.pi / 4
        if offsets and stage in offsets:
            theta = theta - np.where((time >= offsets_from) & (time < offsets_until), math.radians(offsets[stage]), 0.0)
        envelope = amplitude if stage in plateau_stages else whole
        # the second harmonic is the common-mode ripple of a CML stage
        columns.append(common + 0.5 * envelope * np.sin(theta) + 0.05 * envelope * np.cos(2 * theta))
    if swap:
        a, b = swap
        columns[a], columns[b] = columns[b], columns[a]
    return time, np.array(columns).T


def write_waves(path, time, phases):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, phases])
    path.write_text("\n".join(" ".join(f"{v: .10e}" for v in row) for row in rows) + "\n")


# lock: 2.0 GHz, whole from 5.5 ns, so 4.5 ns after the ramp; vdd: 2.5 GHz from 7.2 ns, 6.2 ns
LOCK = dict(f_ghz=2.0, full_at=5.5e-9)
VDD = dict(f_ghz=2.5, full_at=7.2e-9, swing=0.8, seed=2)
CREEP = dict(full_at=16.5e-9, plateau_cycles=24, creep=True)


def write_run(case, lock=None, vdd=None, drop=None, edit=None):
    folder = WORK / case / "startup"
    shutil.rmtree(WORK / case, ignore_errors=True)
    for label, settings in (("lock", {**LOCK, **(lock or {})}), ("vdd", {**VDD, **(vdd or {})})):
        if label == drop:
            continue
        path = folder / f"startup_{label}.txt"
        write_waves(path, *waves(**settings))
        if edit and edit[0] == label:
            lines = path.read_text().splitlines()
            path.write_text("\n".join(edit[1](lines)) + "\n")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stand_in(change=None, drop=()):
    """The classifier replaced by the hand figures of the synthetic run, with changes."""
    def classify(veering, paths):
        figures = startup_check.parse_figures(TRUTH.read_text(), TRUTH.name)
        figures.update(change or {})
        for name in drop:
            figures.pop(name)
        return figures
    return classify


def outcome(folder, case, classify=startup_check.run_classifier, veering=startup_check.VEERING):
    try:
        _, failed = startup_check.check(folder, WORK / case / "work", veering, classify)
    except CheckError as error:
        return f"fail: {error}"
    return "pass" if not failed else f"fail: {failed}"


def settle_of(settings):
    try:
        return f"{startup_check.own_settle(*waves(**settings)):.4f}"
    except CheckError as error:
        return f"fail: {error}"


def failing_tool(case, code):
    path = WORK / case / "veering"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"#!/bin/sh\necho 'stand-in failure' >&2\nexit {code}\n")
    path.chmod(0o755)
    return path


def parsed(text):
    try:
        return f"pass {startup_check.parse_figures(text, 'text')}"
    except CheckError as error:
        return f"fail: {error}"


def main():
    agree = write_run("agree")
    lock_later = write_run("lock_later", lock=dict(full_at=8.5e-9))
    lock_later_truth = {"lock_settle_ns": 7.5, "settle_ns": 7.5}
    cases = [
        # (name, got, wanted: "pass", a settle time, or a text the failure must contain)
        ("agreement with veering measure mode, vdd settles later", outcome(agree, "agree"), "pass"),
        ("agreement with veering measure mode, lock settles later", outcome(lock_later, "lock_later"), "pass"),
        ("agreement with the hand figures", outcome(agree, "agree", stand_in()), "pass"),
        ("lock settles later, hand figures", outcome(lock_later, "lock_later", stand_in(lock_later_truth)), "pass"),

        # frequency, 0.2 %
        ("f 0.19 % high", outcome(agree, "agree", stand_in({"lock_pre_f_ghz": 2.0 * 1.0019})), "pass"),
        ("f 0.21 % high", outcome(agree, "agree", stand_in({"lock_pre_f_ghz": 2.0 * 1.0021})), "['lock f_ghz']"),
        ("f 0.19 % low", outcome(agree, "agree", stand_in({"vdd_pre_f_ghz": 2.5 * 0.9981})), "pass"),
        ("f 0.21 % low", outcome(agree, "agree", stand_in({"vdd_pre_f_ghz": 2.5 * 0.9979})), "['vdd f_ghz']"),
        ("f of the other file", outcome(agree, "agree", stand_in({"lock_pre_f_ghz": 2.5, "vdd_pre_f_ghz": 2.0})), "['lock f_ghz', 'vdd f_ghz']"),
        ("f at half", outcome(agree, "agree", stand_in({"lock_pre_f_ghz": 1.0})), "['lock f_ghz']"),

        # spacings, 1 degree
        ("spacing_min 0.9 deg low", outcome(agree, "agree", stand_in({"lock_pre_spacing_min_deg": 44.1})), "pass"),
        ("spacing_min 1.1 deg low", outcome(agree, "agree", stand_in({"lock_pre_spacing_min_deg": 43.9})), "['lock spacing_min_deg']"),
        ("spacing_min 0.9 deg high", outcome(agree, "agree", stand_in({"vdd_pre_spacing_min_deg": 45.9})), "pass"),
        ("spacing_min 1.1 deg high", outcome(agree, "agree", stand_in({"vdd_pre_spacing_min_deg": 46.1})), "['vdd spacing_min_deg']"),
        ("spacing_max 0.9 deg high", outcome(agree, "agree", stand_in({"lock_pre_spacing_max_deg": 45.9})), "pass"),
        ("spacing_max 1.1 deg high", outcome(agree, "agree", stand_in({"lock_pre_spacing_max_deg": 46.1})), "['lock spacing_max_deg']"),
        ("spacing_max 1.1 deg low", outcome(agree, "agree", stand_in({"vdd_pre_spacing_max_deg": 43.9})), "['vdd spacing_max_deg']"),
        # a classifier that read p1 and p5 the wrong way round: 225, 225, 45 .. degrees
        ("classifier with stage 1's p and n swapped", outcome(agree, "agree", stand_in({"lock_pre_spacing_max_deg": 225.0})), "['lock spacing_max_deg']"),

        # settle, one and a half cycles: 0.75 ns on lock, 0.6 ns on vdd
        ("lock settle 0.74 ns late", outcome(agree, "agree", stand_in({"lock_settle_ns": 5.24})), "pass"),
        ("lock settle 0.76 ns late", outcome(agree, "agree", stand_in({"lock_settle_ns": 5.26})), "['lock settle_ns']"),
        ("lock settle 0.74 ns early", outcome(agree, "agree", stand_in({"lock_settle_ns": 3.76})), "pass"),
        ("lock settle 0.76 ns early", outcome(agree, "agree", stand_in({"lock_settle_ns": 3.74})), "['lock settle_ns']"),
        ("lock settle one window late", outcome(agree, "agree", stand_in({"lock_settle_ns": 5.0})), "pass"),
        ("lock settle two windows late", outcome(agree, "agree", stand_in({"lock_settle_ns": 5.5})), "['lock settle_ns']"),
        ("vdd settle 0.59 ns late", outcome(agree, "agree", stand_in({"vdd_settle_ns": 6.79, "settle_ns": 6.79})), "pass"),
        ("vdd settle 0.61 ns late", outcome(agree, "agree", stand_in({"vdd_settle_ns": 6.81, "settle_ns": 6.81})), "['vdd settle_ns', 'both settle_ns']"),
        ("vdd settle 0.61 ns early", outcome(agree, "agree", stand_in({"vdd_settle_ns": 5.59})), "['vdd settle_ns']"),
        ("settle of the other file", outcome(agree, "agree", stand_in({"lock_settle_ns": 6.2, "vdd_settle_ns": 4.5})), "['lock settle_ns', 'vdd settle_ns']"),
        ("settle at twice", outcome(agree, "agree", stand_in({"lock_settle_ns": 9.0})), "['lock settle_ns']"),
        ("run settle the lesser, vdd later", outcome(agree, "agree", stand_in({"settle_ns": 4.5})), "['both settle_ns']"),
        ("run settle the lesser, lock later", outcome(lock_later, "lock_later", stand_in({**lock_later_truth, "settle_ns": 6.2})), "['both settle_ns']"),

        # The swing creeps from 70 % at 4.5 ns to 100 % at 16.5 ns, so no four-cycle window
        # spreads by more than 5 % and both readings settle at 3.5 ns.
        ("swing creeping 1.25 % a cycle, the readings agree", outcome(write_run("creep", lock=CREEP), "creep"), "pass"),

        # the waveform itself
        ("stage 1's p and n swapped in the lock file", outcome(write_run("swapped", lock=dict(swap=(1, 5))), "swapped", stand_in()), "is not settled"),
        ("missing vdd file", outcome(write_run("no_vdd", drop="vdd"), "no_vdd", stand_in()), "startup_vdd.txt: no such file"),
        ("missing folder", outcome(WORK / "none" / "startup", "none", stand_in()), "no such run folder"),
        ("letter in a row", outcome(write_run("letter", edit=("lock", lambda rows: rows[:900] + [rows[900].replace("e", "x", 2)] + rows[901:])), "letter", stand_in()), "line 901: not numbers"),
        ("row of eight columns", outcome(write_run("short_row", edit=("vdd", lambda rows: rows[:50] + [rows[50].rsplit(" ", 1)[0]] + rows[51:])), "short_row", stand_in()), "line 51: 8 columns"),
        ("nan in a row", outcome(write_run("nan", edit=("lock", lambda rows: rows[:10] + [rows[10].rsplit(" ", 1)[0] + " nan"] + rows[11:])), "nan", stand_in()), "not finite"),
        ("time going back", outcome(write_run("back", edit=("lock", lambda rows: rows[:20] + [rows[21], rows[20]] + rows[22:])), "back", stand_in()), "line 22: time does not rise"),
        ("file cut before the kick", outcome(write_run("cut", edit=("vdd", lambda rows: rows[:2000])), "cut", stand_in()), "before the kick"),
        ("empty file", outcome(write_run("empty", edit=("lock", lambda rows: [])), "empty", stand_in()), "no waveform"),

        # the classifier's output
        ("missing lock_settle_ns", outcome(agree, "agree", stand_in(drop=["lock_settle_ns"])), "no figure lock_settle_ns"),
        ("missing settle_ns", outcome(agree, "agree", stand_in(drop=["settle_ns"])), "no figure settle_ns"),
        ("missing vdd_pre_spacing_max_deg", outcome(agree, "agree", stand_in(drop=["vdd_pre_spacing_max_deg"])), "no figure vdd_pre_spacing_max_deg"),
        ("settle nan", outcome(agree, "agree", stand_in({"vdd_settle_ns": float("nan")})), "vdd_settle_ns = nan"),
        ("no tool", outcome(agree, "no_tool", veering=WORK / "none" / "veering"), "no such tool"),
        ("tool exits 3", outcome(agree, "exit", veering=failing_tool("exit", 3)), "exited 3: stand-in failure"),
        ("unparsed line", parsed("lock_pre_f_ghz = 2.0\nlock_pre_mode wanted\n"), "text line 2: not 'name = number'"),
        ("word for a number", parsed("lock_pre_f_ghz = 2.0\nlock_pre_cycles = four\n"), "'four' is not a number"),
        ("figures parsed", parsed("lock_pre_f_ghz = 2.0\n\nsettle_ns = 4.5\n"), "pass {'lock_pre_f_ghz': 2.0, 'settle_ns': 4.5}"),

        # our settle reading against the hand figures
        ("own settle, lock", settle_of(LOCK), "4.5000"),
        ("own settle, vdd", settle_of(VDD), "6.2000"),
        ("own settle, lock settles later", settle_of({**LOCK, "full_at": 8.5e-9}), "7.5000"),
        ("own settle, stage 2 20 deg late to 6.5 ns", settle_of({**LOCK, "offsets": {2: 20.0}, "offsets_until": 6.5e-9}), "5.5000"),
        ("own settle, lags 59 and 31 deg", settle_of({**LOCK, "offsets": {2: 14.0}, "offsets_until": 6.5e-9}), "4.5000"),
        ("own settle, lags 61 and 29 deg", settle_of({**LOCK, "offsets": {2: 16.0}, "offsets_until": 6.5e-9}), "5.5000"),
        # The window from 4.5 ns holds the two plateau cycles and two whole ones. Its band is
        # 1 - plateau for a plateau below the whole swing and (plateau - 1) / plateau above it.
        ("own settle, plateau 9 % low, band 9 %", settle_of({**LOCK, "plateau": 0.91}), "3.5000"),
        ("own settle, plateau 11 % low, band 11 %", settle_of({**LOCK, "plateau": 0.89}), "4.5000"),
        ("own settle, plateau 10.5 % high, band 9.5 %", settle_of({**LOCK, "plateau": 1.105}), "3.5000"),
        ("own settle, plateau 11.5 % high, band 10.3 %", settle_of({**LOCK, "plateau": 1.115}), "4.5000"),
        ("own settle, stage 0 alone 9 % low", settle_of({**LOCK, "plateau": 0.91, "plateau_stages": (0,)}), "3.5000"),
        ("own settle, stage 0 alone 11 % low", settle_of({**LOCK, "plateau": 0.89, "plateau_stages": (0,)}), "4.5000"),
        ("own settle, stage 3 alone 9 % low", settle_of({**LOCK, "plateau": 0.91, "plateau_stages": (3,)}), "3.5000"),
        ("own settle, stage 3 alone 11 % low", settle_of({**LOCK, "plateau": 0.89, "plateau_stages": (3,)}), "4.5000"),
        ("own settle, swing creeping, band 5 %", settle_of({**LOCK, **CREEP}), "3.5000"),
        ("own settle, stage 3 late up to the kick", settle_of({**LOCK, "offsets": {3: 20.0}, "offsets_until": END}), "is not settled"),
        # the last window before the kick runs from 17.5 to 19.5 ns
        ("own settle, stage 2 late in the third cycle of the last window", settle_of({**LOCK, "offsets": {2: 20.0}, "offsets_from": 18.5e-9, "offsets_until": 19e-9}), "is not settled"),
        ("own settle, stage 2 late in the last cycle", settle_of({**LOCK, "offsets": {2: 20.0}, "offsets_from": 19e-9, "offsets_until": 19.5e-9}), "is not settled"),
        ("own settle, last cycle 9 % low", settle_of({**LOCK, "dip": (19e-9, 19.5e-9, 0.91)}), "4.5000"),
        ("own settle, last cycle 11 % low", settle_of({**LOCK, "dip": (19e-9, 19.5e-9, 0.89)}), "is not settled"),
        ("own settle, stage 2 late in the cycle before the last window", settle_of({**LOCK, "offsets": {2: 20.0}, "offsets_from": 17e-9, "offsets_until": 17.5e-9}), "16.5000"),
        # at 1.6 GHz p0 - p4 rises through zero at 0.625 ns, in the ramp, and then at 1.25 ns
        ("own settle, whole swing before the ramp ends", settle_of(dict(f_ghz=1.6, full_at=1 / 1.6e9, plateau_cycles=1)), "0.2500"),
        # At 0.27 GHz p0 - p4 rises through zero at 3.7, 7.4, 11.1, 14.8 and 18.5 ns, one window
        # that holds the plateau cycle unless the swing is whole from 3.7 ns. At 0.22 GHz it
        # rises at 4.5, 9.1, 13.6 and 18.2 ns.
        ("own settle, four cycles before the kick", settle_of(dict(f_ghz=0.27, full_at=2 / 0.27e9)), "is not settled"),
        ("own settle, four whole cycles before the kick", settle_of(dict(f_ghz=0.27, full_at=1 / 0.27e9)), "2.7037"),
        ("own settle, three cycles before the kick", settle_of(dict(f_ghz=0.22, full_at=1 / 0.22e9)), "3 cycles of p0 - p4"),
    ]
    failed = 0
    for name, got, want in cases:
        if want.startswith("pass") or SETTLE.match(want):
            ok = got == want
        else:
            ok = got.startswith("fail") and want in got
        failed += not ok
        print(f"{'ok  ' if ok else 'MISS'} {name}: {got}")
    print(f"startup_check_test: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
