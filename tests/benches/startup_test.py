#!/usr/bin/env python3
"""Tests of the startup deck and of veering measure mode, on behavioural mpro4 rings."""
import math
import random
import re
import subprocess
import sys

from deckrun import ROOT, Cases, want

DECK, RING, MARGINAL = "startup", "startup_ring.sp", "startup_marginal.sp"
VEERING = ROOT / "target" / "release" / "veering"
SEEDS = ROOT / "benches" / "tune_seed.inc"
COMMITTED = {".include benches/tune_seed.inc": f".include {SEEDS}"}
VDD = 1.62
# The header is the one signoff writes. The deck's own corner line comes after it and
# reads tt from deckrun's models, so the lock run takes the tt entry of the table.
POINT = dict(header=[".param grid_corner=1"], temp=85, vdd=VDD, swap=COMMITTED)
LOCK_VCTL = float(re.search(r"^\* seed tt 85 1\.62 (\S+)$", SEEDS.read_text(), re.M).group(1))
KICKS = [line for line in (ROOT / "benches" / f"{DECK}.sp").read_text().splitlines() if line.startswith("Ik")]
SQRT2 = math.sqrt(2)
WINDOWS = ("lock_pre", "lock_post", "vdd_pre", "vdd_post")
PRE = ("lock_pre", "vdd_pre")


# hand figures of startup_ring, a the forward weight and f0 the pole
def cm_gain_min(a):
    """Common-mode loop: every stage 90 degrees ahead of the one before it (no p/n swap)."""
    x = (1 - a) / a
    return abs(1 + 1j * x) / abs(a + 1j * (1 - a))


def cm_f(f0, a):
    return f0 * (1 - a) / a


# The wanted ring and the crossed ring both need a differential gain of sqrt(2) / (1 - a).
def wanted_f(f0, a):
    return f0 * (1 + SQRT2 * a / (1 - a))


def crossed_f(f0, a):
    """Both inputs of every stage crossed: pk+1 lags pk by 135 degrees (a above 0.414)."""
    return f0 * (SQRT2 * a / (1 - a) - 1)


def ramp_error_mv(volts, tau, start=16e-9, end=20e-9, ramp=1e-9):
    """A node charged through tau from a supply ramped 0 -> volts in ramp: its mean from start to end
    against its final value."""
    scale = (tau / ramp) * (math.exp(ramp / tau) - 1)
    return -1e3 * volts * scale * tau * (math.exp(-start / tau) - math.exp(-end / tau)) / (end - start)


def offsets(seed):
    draw = random.Random(seed)
    return {f"sx_o{k}": f"{draw.uniform(-3e-3, 3e-3):.6f}" for k in range(4)}


def folder(case):
    return ROOT / "build" / "tests" / DECK / case


def fresh(case):
    """Removes waveform files of an earlier test run, so that only this run's can be classified."""
    for run in ("lock", "vdd"):
        (folder(case) / f"startup_{run}.txt").unlink(missing_ok=True)
    return case


def veering(*args):
    """Figures of a veering command, or None and complaints."""
    if not VEERING.is_file():
        return None, [f"{VEERING} missing (make veering)"]
    done = subprocess.run([str(VEERING), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        return None, [f"veering {args[0]} {args[1]} failed: {done.stderr.strip()[:160]}"]
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            return None, [f"veering {args[0]} {args[1]}: unparsed line '{line[:80]}'"]
    if not figures:
        return None, [f"veering {args[0]} {args[1]} printed nothing"]
    return figures, []


def classify(case):
    return veering("measure", "mode", *(folder(case) / f"startup_{run}.txt" for run in ("lock", "vdd")))


def swept_vctl(f):
    return want(f, "lock_vctl_v", LOCK_VCTL, absolute=1e-4) + want(f, "vdd_vctl_v", VDD, absolute=1e-6)


def modes(case, codes, check=None):
    """Complaints unless the deck ran at both vctl values and the classifier gives codes (name: value)."""
    def expect(f):
        out = swept_vctl(f)
        figures, failed = classify(case)
        if figures is None:
            return out + failed
        for name, value in codes.items():
            out += want(figures, name, value)
        return out + (check(figures) if check else [])
    return expect


def each(windows, code):
    return {f"{window}_mode": code for window in windows}


def kick(old, new):
    return {line: line.replace(old, new) for line in KICKS}


def reversed_kick():
    """The kick's sources with their nodes swapped, so that they drive current into the pins."""
    out = {}
    for line in KICKS:
        name, plus, minus, *rest = line.split()
        out[line] = " ".join([name, minus, plus, *rest])
    return out


def main():
    t = Cases("startup_deck", jobs=3)

    # Common-mode rings: a = 0.5 and f0 = 2 GHz give a threshold of exactly 2.0 at
    # 2.000 GHz. The differential path (1.5) is below its own 2.83.
    cm = {"sx_a": 0.5, "sx_f0": "2g", "sx_gd": 1.5}
    gc_min = cm_gain_min(0.5)
    for gain in (1.05, 1.2, 1.5, 2.0, 3.0):
        for seed in (1, 2, 3):
            case = fresh(f"cm_gain_{gain:g}x_seed{seed}")
            # The kick pins every stage at once and leaves the ring just over threshold
            # a few millivolts to regrow, so its end window is judged from 1.2 x up.
            windows = WINDOWS if gain >= 1.2 else PRE
            t.check(DECK, case, RING, modes(case, {**each(windows, 3), "mode": 3, "diff_mode": 0}),
                    params={**cm, "sx_gc": f"{gain * gc_min:.4f}", **offsets(seed)}, **POINT)
    case = fresh("cm_gain_0.95x")
    t.check(DECK, case, RING, modes(case, {**each(WINDOWS, 0), "mode": 0, "diff_mode": 0}),
            params={**cm, "sx_gc": f"{0.95 * gc_min:.4f}", **offsets(1)}, **POINT)

    # The common-mode frequency over 30 cycles with the kick taken out, just over threshold.
    case = fresh("cm_frequency")

    def cm_frequency(f, case=case):
        figures, failed = veering("measure", folder(case) / "startup_lock.txt", "--from", "10e-9")
        if figures is None:
            return failed
        return (want(figures, "f_ghz", cm_f(2.0, 0.5), 0.005) + want(figures, "spacing_min_deg", 270, absolute=1)
                + want(figures, "spacing_max_deg", 270, absolute=1))
    t.check(DECK, case, RING, cm_frequency, params={**cm, "sx_gc": f"{1.05 * gc_min:.4f}", **offsets(1)},
            **{**POINT, "swap": {**COMMITTED, **kick("1.5m", "0")}})

    # the same with the differential loop oscillating too (4.0 against 2.83, at 4.83 GHz)
    for gain in (1.05, 1.2, 1.5, 2.0, 3.0):
        for seed in (1, 2, 3):
            case = fresh(f"cm_and_diff_gain_{gain:g}x_seed{seed}")
            windows = WINDOWS if gain >= 1.2 else PRE
            t.check(DECK, case, RING, modes(case, {**each(windows, 3), "mode": 3, "diff_mode": 0}),
                    params={**cm, "sx_gd": 4, "sx_gc": f"{gain * gc_min:.4f}", **offsets(seed)}, **POINT)

    # A common-mode ring of 85 mVpp at 0.5 GHz, with its differential outputs flat.
    for seed in (1, 2, 3):
        case = fresh(f"cm_slow_seed{seed}")
        t.check(DECK, case, RING, modes(case, {**each(PRE, 3), "mode": 3, "diff_mode": 0}),
                params={**cm, "sx_f0": "0.5g", "sx_gc": 3, "sx_lc": 0.06, **offsets(seed)}, **POINT)

    # The limiting adds harmonics, which move a ring's frequency by up to 2 % from the hand figure.
    def ring_figures(spacing, f_ghz):
        def check(figures):
            out = []
            for window in WINDOWS:
                out += want(figures, f"{window}_spacing_min_deg", spacing, absolute=2)
                out += want(figures, f"{window}_spacing_max_deg", spacing, absolute=2)
                out += want(figures, f"{window}_f_ghz", f_ghz, 0.03)
            return out
        return check

    # 135 degrees a stage: a = 0.6 crossed, gain 5.0 against 3.54, f0 for 2.0 GHz
    a = 0.6
    case = fresh("other_135deg")
    t.check(DECK, case, RING, modes(case, {**each(WINDOWS, 2), "mode": 2, "diff_mode": 0}, ring_figures(135, 2.0)),
            params={"sx_a": a, "sx_sign": -1, "sx_gd": 5, "sx_f0": f"{2.0 / crossed_f(1, a):.6f}g", **offsets(1)},
            **POINT)

    # dead: gain 1.5 against 2.02, common mode 0.5 against 3.33
    case = fresh("dead")

    def flat(figures):
        return sum((want(figures, f"{window}_{kind}_mvpp", 0, absolute=1) for window in WINDOWS
                    for kind in ("diff", "cm")), [])
    t.check(DECK, case, RING, modes(case, {**each(WINDOWS, 0), "mode": 0, "diff_mode": 0}, flat),
            params={"sx_gd": 1.5, **offsets(1)}, **POINT)

    # wanted: a = 0.3, gain 3.0 against 2.02, 2.0 GHz (the stand-in's defaults)
    wanted = ring_figures(45, wanted_f(1.24525, 0.3))

    def settled(figures):
        out = wanted(figures)
        if not figures.get("settle_ns", math.inf) < 5:
            out.append(f"settle_ns = {figures.get('settle_ns')}, want under 5")
        return out
    for seed in (1, 2):
        case = fresh(f"wanted_seed{seed}")
        t.check(DECK, case, RING, modes(case, {**each(WINDOWS, 1), "mode": 1, "diff_mode": 1}, settled),
                params=offsets(seed), **POINT)

    # One run wanted and the other dead, in both orders: the stand-in's gain drops to 1.5
    # above vctl = 1.4 V (the vdd run) or below it (the lock run).
    case = fresh("vdd_run_dead")
    t.check(DECK, case, RING, modes(case, {**each(("lock_pre", "lock_post"), 1), **each(("vdd_pre", "vdd_post"), 0),
                                           "diff_mode": 0}), params={"sx_gdv": 1.5, **offsets(1)}, **POINT)
    case = fresh("lock_run_dead")
    t.check(DECK, case, RING, modes(case, {**each(("lock_pre", "lock_post"), 0), **each(("vdd_pre", "vdd_post"), 1),
                                           "diff_mode": 0}), params={"sx_gd": 1.5, "sx_gdv": 3, **offsets(1)}, **POINT)

    # The marginal ring: wanted (gains 4 and 1 against 2.83 and 2.0) until the deck's kick
    # starves its tails (0 and 12), after which the common-mode oscillation holds. The
    # same ring takes the kick reversed (into the pins) and a 0.2 mA kick in the wanted mode.
    for seed in (1, 2, 3):
        case = fresh(f"marginal_kick_seed{seed}")
        t.check(DECK, case, MARGINAL, modes(case, {**each(PRE, 1), "lock_post_mode": 3, "vdd_post_mode": 3,
                                                   "mode": 3, "diff_mode": 0}), params=offsets(seed), **POINT)
        case = fresh(f"marginal_kick_up_seed{seed}")
        t.check(DECK, case, MARGINAL, modes(case, {**each(WINDOWS, 1), "diff_mode": 1}), params=offsets(seed),
                **{**POINT, "swap": {**COMMITTED, **reversed_kick()}})
        case = fresh(f"marginal_kick_0.2ma_seed{seed}")
        t.check(DECK, case, MARGINAL, modes(case, {**each(WINDOWS, 1), "diff_mode": 1}), params=offsets(seed),
                **{**POINT, "swap": {**COMMITTED, **kick("1.5m", "0.2m")}})

    # vref and dm charged through 10 ns from the ramp: the deck's errors over 16 to 20 ns
    case = fresh("slow_references")

    def references(f):
        out = []
        for run in ("lock", "vdd"):
            out += want(f, f"{run}_vref_op_v", 0.675 * VDD, absolute=1e-4)
            out += want(f, f"{run}_vref_err_mv", ramp_error_mv(0.675 * VDD, 10e-9), 0.005)
            out += want(f, f"{run}_dm0_err_mv", ramp_error_mv(0.4 * VDD, 10e-9), 0.005)
            out += want(f, f"{run}_df0_err_mv", 0, absolute=0.01)
        return out + swept_vctl(f)
    t.check(DECK, case, RING, references, params={"sx_cref": "12.5p", "sx_cdm": f"{10e-9 / 24e3:.6e}"}, **POINT)

    # A point outside the seed table's span and missing cells: an error line, no figures and no waveforms to classify.
    def voided(case):
        def expect(f):
            out = [f"{name} printed" for name in ("lock_vctl_v", "lock_vref_v") if name in f]
            figures, _ = classify(case)
            return out + ([] if figures is None else ["veering measure mode gave figures without waveform files"])
        return expect
    case = fresh("no_seed_86c")
    t.check(DECK, case, RING, voided(case), error=r"no seed for this corner", **{**POINT, "temp": 86})
    case = fresh("missing_cells")
    t.check(DECK, case, RING, voided(case), error=r".", with_cells=False, **POINT)
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
