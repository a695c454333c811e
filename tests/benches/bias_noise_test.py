#!/usr/bin/env python3
"""Tests of the bias_noise deck's vref noise figure, on stand-in cells.

benches/bias_noise.sp runs unchanged (tt, 27 C, 1.8 V, grid_corner 0 unless a
case says otherwise) with tests/cases/bias_cells.sp in place of the cells and
tests/cases/bias_lock.inc in place of the ring4 lock include. The stand-in's
vref noise is the thermal noise of one resistor R, sqrt(4 k T R), times a
gain of 1 or of vctl, and rolls off above 1 / (2 pi R C) when C is set.
"""
import math
import sys

from deckrun import CASES, Cases, want

DECK, CELLS = "bias_noise", "bias_cells.sp"
OWN_LOCK = {".include benches/ring4_lock.inc": f".include {CASES / 'bias_lock.inc'}"}
TT = [".param grid_corner=0"]
BOLTZMANN = 1.380649e-23


def thermal_nv(resistance, temp=27, gain=1.0, pole=None):
    """sqrt(4 k T R) in nV/rtHz at 1 MHz, through the gain and a single pole."""
    density = 4 * BOLTZMANN * (temp + 273.15) * resistance
    if pole is not None:
        density /= 1 + (1e6 / pole) ** 2
    return gain * math.sqrt(density) * 1e9


def noise(value):
    return lambda f: want(f, "vref_noise_nv", value, rel=0.01)


def no_figures(f):
    return ["vref_noise_nv printed"] if "vref_noise_nv" in f else []


def main():
    t = Cases("bias_noise_deck", jobs=3)

    def check(case, expect, params, swap=None, header=TT, **kw):
        t.check(DECK, case, CELLS, expect, params=params, swap={**OWN_LOCK, **(swap or {})}, header=header, **kw)

    # 10 kOhm gives 12.87 nV/rtHz, four times that R twice the figure
    check("thermal_10k", noise(thermal_nv(10e3)), {"fx_rn": "10k"})
    check("thermal_40k", noise(thermal_nv(40e3)), {"fx_rn": "40k"})

    # a gain of vctl: 0.9 at the test table's lock point, where the deck's default 1.1 would give 22 % more
    check("gain_at_lock_vctl", noise(thermal_nv(10e3, gain=0.9)), {"fx_ngain": 1})

    # A pole at 1 MHz halves the density there. The points either side of index 60 are 12 %
    # apart in frequency, which moves the figure by 6 %, so only 1 MHz passes.
    resistance = 30e3
    check("pole_at_1mhz", noise(thermal_nv(resistance, pole=1e6)),
          {"fx_rn": "30k", "fx_cn": f"{1 / (2 * math.pi * resistance * 1e6):.6e}"})

    # another grid point: ss, 85 C, 1.62 V locks at 0.7 V, and R is at 358 K
    check("lock_point_ss_85_1v62", noise(thermal_nv(10e3, temp=85, gain=0.7)), {"fx_ngain": 1, "fx_vlock": 0.7},
          header=[".param grid_corner=1"], temp=85, vdd=1.62)

    # a sweep whose index 60 is not 1 MHz, no lock point, no grid_corner, no cells: an error and no figure
    check("index_60_not_1mhz", no_figures, {}, error=r"Error: bias_noise: point 60 .* not 1 MHz",
          swap={"noise v(vref) Vdd dec 20 1e3 1e9": "noise v(vref) Vdd dec 10 1e3 1e9"})
    lock_error = r"Error: bias_noise: .*no lock point"
    check("point_not_in_table", no_figures, {}, error=lock_error, header=[".param grid_corner=2"], temp=-40, vdd=1.98)
    check("point_off_grid_supply", no_figures, {}, error=lock_error, vdd=1.7)
    check("no_grid_corner", no_figures, {}, error=r".", header=())
    t.check(DECK, "missing_cells", CELLS, no_figures, error=r".", swap=OWN_LOCK, header=TT, with_cells=False)
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
