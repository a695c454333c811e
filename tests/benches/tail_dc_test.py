#!/usr/bin/env python3
"""Tests of the tail_dc deck's measurements, on a behavioural mpro_tail.

benches/tail_dc.sp runs unchanged (tt, 27 C, 1.8 V) with the stand-in
tests/cases/tail_dc_cells.sp, whose split alpha(vctl) and total current are
known in closed form; the expected figures are computed here from the same
formulas (the hand calculation) on the deck's 10 mV grid.
"""
import math
import sys
from deckrun import Cases, run_deck, want

DECK, CELLS = "tail_dc", "tail_dc_cells.sp"
VDD = 1.8
GRID = [round(0.01 * i, 2) for i in range(int(round(VDD / 0.01)) + 1)]


def alpha(v, ahi=0.46, dip=0.0):
    return ahi * (1 + math.tanh((v - 1.2) / 0.15)) / 2 - dip * math.exp(-((v - 0.3) / 0.05) ** 2)


def least_step(dip):
    values = [alpha(v, dip=dip) for v in GRID]
    return min(b - a for a, b in zip(values, values[1:]))


def dip_for(step):
    """The dip depth whose least grid step is `step`, by bisection (the step falls as the dip deepens)."""
    low, high = 0.0, 1e-2
    for _ in range(100):
        mid = (low + high) / 2
        low, high = (mid, high) if least_step(mid) > step else (low, mid)
    return (low + high) / 2


def main():
    t = Cases("tail_dc_deck")
    # the split at both ends, against the closed form
    t.check(DECK, "ends", CELLS, lambda f: (
        want(f, "alpha_hi", alpha(VDD), 1e-4) + want(f, "alpha_lo", alpha(0.0), absolute=1e-9)
        + want(f, "mono", 1) + want(f, "itot_var_pct", 0, absolute=1e-6)))
    # the monotonic test's threshold is a step of -1e-5: just past it and just inside
    t.check(DECK, "dip_just_past", CELLS, lambda f: want(f, "mono", 0), params={"fx_dip": f"{dip_for(-1.2e-5):.6e}"})
    t.check(DECK, "dip_just_inside", CELLS, lambda f: want(f, "mono", 1), params={"fx_dip": f"{dip_for(-0.8e-5):.6e}"})
    # the total current's spread: greatest less least over the mean, against the
    # closed form (greatest 1 + var, least 1, mean over the grid)
    var = 0.04
    total = [1 + var * (1 + math.tanh((v - 0.9) / 0.1)) / 2 for v in GRID]
    pct = (max(total) - min(total)) / (sum(total) / len(total)) * 100
    t.check(DECK, "current_spread", CELLS, lambda f: want(f, "itot_var_pct", pct, 0.002), params={"fx_var": var})
    # the deck without the cell must show an error
    figures, errors = run_deck(DECK, "missing_cell", CELLS, with_cells=False)
    t.record("missing_cell", bool(errors) and "alpha_hi" not in figures, "the deck ran without its cell and showed no error")
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
