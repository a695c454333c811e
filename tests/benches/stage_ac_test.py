#!/usr/bin/env python3
"""Tests of the stage_ac deck's measurements, on a linear stand-in stage.

benches/stage_ac.sp runs unchanged (tt, 27 C, 1.8 V) with the stand-in
tests/cases/stage_ac_cells.sp: gain 2 gm R and pole 1/(2 pi R (C + 10 fF))
in closed form (the hand calculation), and the model frequency x(a) f0 with
x(a) = 1 + sqrt(2) a/(1 - a).
"""
import math
import sys
from deckrun import Cases, run_deck, want

DECK, CELLS = "stage_ac", "stage_ac_cells.sp"


def x(a):
    return 1 + math.sqrt(2) * a / (1 - a)


def main():
    t = Cases("stage_ac_deck")
    for gm, rl, cl in ((1.5e-3, 1.2e3, 90e-15), (2.0e-3, 0.9e3, 40e-15)):
        gain = 2 * gm * rl
        f0 = 1 / (2 * math.pi * rl * (cl + 10e-15)) / 1e9
        def expect(f, gain=gain, f0=f0):
            out = []
            for tag, a in (("a0", 0.0), ("a20", 0.2), ("ahi", 14 / 28)):
                out += want(f, f"gain_{tag}", gain, 0.001)
                out += want(f, f"f0_{tag}_ghz", f0, 0.01)
                out += want(f, f"fmodel_{tag}_ghz", x(a) * f0, 0.01)
            return out
        t.check(DECK, f"linear_gain{gain:.2f}_f0{f0:.2f}", CELLS, expect,
                params={"fx_gm": f"{gm:g}", "fx_rl": f"{rl:g}", "fx_cl": f"{cl:g}"})
    figures, errors = run_deck(DECK, "missing_cell", CELLS, with_cells=False)
    t.record("missing_cell", bool(errors) and "gain_a0" not in figures, "the deck ran without its cell and showed no error")
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
