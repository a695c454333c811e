#!/usr/bin/env python3
"""Tests of the ring4 deck's measurements and search, on stand-in cells.

benches/ring4.sp runs unchanged (tt, 27 C, 1.8 V) with test cells in place of
mpro_stage and mpro_tail (tests/cases/ring4_forced.sp, ring4_macro.sp).
Each case states what the deck must print.
"""
import sys
from deckrun import Cases, run_deck, want

DECK = "ring4"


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
