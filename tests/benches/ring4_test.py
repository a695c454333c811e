#!/usr/bin/env python3
"""Tests of the ring4 deck's measurements and search, on stand-in cells.

benches/ring4.sp runs unchanged (tt, 27 C, 1.8 V) with test cells in place of
mpro_stage and mpro_tail (tests/cases/ring4_forced.sp, ring4_macro.sp).
Each case states what the deck must print.
"""
import math
import re
import sys
from deckrun import ROOT, Cases, run_deck, want

DECK = "ring4"
RUN = re.compile(r"^run (\d+): vctl (\S+) f_ghz (\S+) ", re.M)
SEARCH_F = 1.25


def split(vctl):
    return 0.4583 * (1 + math.tanh((vctl - 1.2) / 0.15)) / 2


def x(a):
    return 1 + math.sqrt(2) * a / (1 - a)


def six(value):
    return float(f"{value:.6g}")


def landing(power, vdd=1.8):
    """vctl and frequency (GHz) of the search's first run on ring4_forced at fx_f = SEARCH_F GHz, fx_p = power.

    The stand-in runs at F x(a)^p, so the rails give f_lo = F x(a(0))^p and
    f_hi = F x(a(vdd))^p. The deck draws the line through (u0, f_lo) and
    (u1, f_hi) in u = x(a), takes its u at 2 GHz, finds that u on its 10 mV DC
    grid of x(a(vctl)) and interpolates vctl linearly there. It hands u0, u1,
    the rail frequencies and vctl on as six-digit strings, so we round them too.
    """
    grid = [0.01 * step for step in range(int(round(vdd / 0.01)) + 1)]
    u = [x(split(v)) for v in grid]

    def frequency(v):
        return SEARCH_F * x(split(v)) ** power

    u0, u1 = six(u[0]), six(u[-1])
    f_lo, f_hi = six(frequency(0)), six(frequency(vdd))
    target = u0 + (2.0 - f_lo) * (u1 - u0) / (f_hi - f_lo)
    k = next((index for index, value in enumerate(u) if value >= target), len(u) - 1)
    vctl = six(grid[k - 1] + (target - u[k - 1]) / (u[k] - u[k - 1]) * (grid[k] - grid[k - 1]))
    return vctl, frequency(vctl)


def runs(case):
    """The log's 'run N: vctl V f_ghz F' lines as {N: (V, F)}."""
    log = (ROOT / "build" / "tests" / DECK / case / "deck.log").read_text()
    return {int(n): (float(v), float(f)) for n, v, f in RUN.findall(log)}


def main():
    t = Cases("ring4_deck")
    forced = "ring4_forced.sp"
    # A sine of 1.7 GHz and 300 mVpp on every output: the frequency and swing are
    # the source's own (the hand figures); both rails agree, so the search stops
    # after the two rail runs and the nearer rail is the figure.
    t.check(DECK, "forced_figures", forced, lambda f: (
        want(f, "f_lo_ghz", 1.7, 0.001) + want(f, "f_hi_ghz", 1.7, 0.001) + want(f, "f_lock_ghz", 1.7, 0.001)
        + want(f, "swing_mvpp", 300, 0.01) + want(f, "n_tran", 2)))
    # The dead-ring threshold is 50 mV of differential swing: just under it f = 0,
    # just over it the frequency is measured.
    t.check(DECK, "forced_dead_just_under", forced, lambda f: want(f, "swing_mvpp", 49, 0.01) + want(f, "f_lock_ghz", 0),
            params={"fx_a": 0.049})
    t.check(DECK, "forced_alive_just_over", forced, lambda f: want(f, "f_lock_ghz", 1.7, 0.001), params={"fx_a": 0.051})
    # The least swing of the four outputs, with the small one in either place.
    lines = {"X0": "X0 vdd 0 p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage",
             "X1": "X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage",
             "X3": "X3 vdd 0 p2 p6 p1 p5 p3 p7 sm3 sf3 mpro_stage"}
    for stage, line in lines.items():
        t.check(DECK, f"forced_least_at_{stage}", forced, lambda f: want(f, "swing_mvpp", 200, 0.01),
                swap={line: line + "_small"})
    # The same with the odd one larger than the others: the least is still 300 mVpp.
    t.check(DECK, "forced_least_other_order", forced, lambda f: want(f, "swing_mvpp", 300, 0.01),
            params={"fx_small": 0.4}, swap={lines["X1"]: lines["X1"] + "_small"})

    # The stop test after the first search run (|f - 2 GHz| under 0.2 %), with that run
    # landed just past and just inside it on either side of 2 GHz. For p = 1 the line in
    # u is exact and the run lands on 2 GHz; p under 1 bends f(u) down, so the run lands
    # above, and p over 1 lands it below. The hand figures of landing():
    #   p      f_hi (GHz)  u at 2 GHz  vctl (V)  run 3 (GHz)
    #   0.969  2.67856     1.62777     1.25340   2.00427 (+0.213 %)
    #   0.972  2.68489     1.62500     1.25270   2.00386 (+0.193 %)
    #   1.028  2.80579     1.57643     1.24051   1.99583 (-0.209 %)
    #   1.025  2.79918     1.57889     1.24112   1.99625 (-0.187 %)
    # f_lo is 1.25 GHz and u runs from 1 to 2.19574 in every case.
    def searched(case, vctl, f_run, inside):
        def expect(f):
            out = [f"{name} not printed" for name in ("f_lock_ghz", "vctl_lock", "n_tran") if name not in f]
            if out:
                return out
            first = runs(case).get(3)
            if first is None:
                return ["no run 3 line in the log"]
            if abs(first[0] - vctl) > 2e-5 or abs(first[1] - f_run) > 2e-5:
                out.append(f"run 3 at {first[0]:.6g} V, {first[1]:.6g} GHz, want {vctl:.6g} V, {f_run:.6g} GHz")
            if inside:
                out += want(f, "n_tran", 3) + want(f, "f_lock_ghz", f_run, absolute=2e-5) + want(f, "vctl_lock", vctl, absolute=2e-5)
            elif not 3 < f["n_tran"] <= 5:
                out.append(f"n_tran = {f['n_tran']:.0f}, want 4 or 5")
            elif not abs(f["f_lock_ghz"] - 2.0) < min(0.004, abs(first[1] - 2.0)):
                out.append(f"f_lock_ghz = {f['f_lock_ghz']:.6g}, want nearer 2 GHz than run 3 and within 0.2 %")
            return out
        return expect

    for case, power, inside in (("search_above_past", 0.969, False), ("search_above_inside", 0.972, True),
                                ("search_below_past", 1.028, False), ("search_below_inside", 1.025, True)):
        vctl, f_run = landing(power)
        if (abs(f_run - 2.0) < 0.004) != inside or not 0.0036 < abs(f_run - 2.0) < 0.0044:
            t.record(case, False, f"stand-in lands at {f_run:.6g} GHz, not just {'inside' if inside else 'past'} 0.2 %")
            continue
        t.check(DECK, case, forced, searched(case, vctl, f_run, inside), params={"fx_f": f"{SEARCH_F}e9", "fx_p": power})

    macro = "ring4_macro.sp"

    def locked(f):
        out = [f"{name} not printed" for name in ("f_lo_ghz", "f_hi_ghz", "f_lock_ghz", "n_tran", "vctl_lock") if name not in f]
        if out:
            return out
        if not f["f_lo_ghz"] < 2.0 < f["f_hi_ghz"]:
            out.append(f"stand-in does not bracket 2 GHz: {f['f_lo_ghz']:.4g} .. {f['f_hi_ghz']:.4g}")
        if not 1.99 <= f["f_lock_ghz"] <= 2.01:
            out.append(f"f_lock_ghz = {f['f_lock_ghz']:.5g} outside 1.99 .. 2.01")
        if not 3 <= f["n_tran"] <= 5:
            out.append(f"n_tran = {f['n_tran']:.0f}, want 3 .. 5")
        if not 0 < f["vctl_lock"] < 1.8:
            out.append(f"vctl_lock = {f['vctl_lock']}")
        return out
    # A behavioural ring that runs below 2 GHz at vctl = 0 and above at vdd:
    # the search must end inside 2.000 GHz +- 0.5 % within five transients.
    t.check(DECK, "macro_lock", macro, locked)

    def rail(which, side):
        def expect(f):
            out = want(f, "n_tran", 2)
            if not out:
                out += want(f, "f_lock_ghz", f[which], 1e-9)
                if not (f[which] > 2.0 if side == "above" else f[which] < 2.0):
                    out.append(f"stand-in {which} = {f[which]:.4g} not {side} 2 GHz")
            return out
        return expect
    # Out of range on either side: two rail runs only, the nearer rail's frequency.
    t.check(DECK, "macro_too_fast", macro, rail("f_lo_ghz", "above"), params={"fx_cl": "30f"})
    t.check(DECK, "macro_too_slow", macro, rail("f_hi_ghz", "below"), params={"fx_cl": "250f"})
    # A dead ring is a figure (f = 0), never an ngspice error.
    t.check(DECK, "macro_dead", macro, lambda f: want(f, "f_lock_ghz", 0) + want(f, "f_lo_ghz", 0) + want(f, "f_hi_ghz", 0),
            params={"fx_it": 0})
    # Missing cells: the run must show an error, never figures.
    figures, errors = run_deck(DECK, "missing_cells", forced, with_cells=False)
    t.record("missing_cells", bool(errors) and "f_lock_ghz" not in figures, "the deck ran without its cells and showed no error")
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
