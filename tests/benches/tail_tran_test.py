#!/usr/bin/env python3
"""Tests of the tail_tran deck's settling figures, on stand-in cells.

benches/tail_tran.sp runs unchanged (tt, 27 C, 1.8 V, grid_corner 0 unless a
case says otherwise) with tests/cases/tail_tran_cells.sp in place of the cells
and tests/cases/tail_tran_lock.inc in place of the ring4 lock include. The
stand-in tail's currents are their final values plus steps that end at a time
set by the run's vctl, so every settle figure is a hand calculation: a step of
height dI ending at t_end, seen by centred means over a window W against a band
b, is out of band until the centre reaches t_end + W/2 - W b/dI.
"""
import math
import re
import sys
import tomllib

from deckrun import CASES, ROOT, Cases, run_deck, want

DECK, CELLS = "tail_tran", "tail_tran_cells.sp"
LOCK = CASES / "tail_tran_lock.inc"
PROBE = CASES / "tail_tran_window_probe.sp"
BODY = (ROOT / "benches" / "tail_tran.sp").read_text()
OWN_LOCK = {".include benches/ring4_lock.inc": f".include {LOCK}"}
RING = {line: line + "_ring" for line in BODY.splitlines() if re.match(r"X[0-3] .* mpro_stage$", line)}
CONTROL = BODY[BODY.index(".control"):BODY.index(".endc") + len(".endc")]
TT = [".param grid_corner=0"]
IT, FWD = 600e-6, 0.4
DT = 0.005
RUNS = ("settle_lo_ns", "settle_lock_ns", "settle_hi_ns")


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "mpro_stage.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "tail_tran.tail_settle_ns"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SystemExit("tail_tran_test: signoff/mpro_stage.toml has no single tail_settle_ns row with a max")
    return rows[0]["max"]


def last_out(t_end, step, band, window=1.0):
    """The last centre (ns) out of band, or None when the step never leaves the band."""
    if step <= band:
        return None
    return t_end + window / 2 - window * band / step


def settle(f, name, t_last, window=None, ripple_shift=0.0):
    """Complaints unless figure name is the deck's figure for a last out-of-band centre t_last.

    Centres lie on the deck's 5 ps grid, the last one under t_last, so a 1 ns window
    gives a figure up to one step under t_last - 1 ns. A window of whole periods
    (window given) is rounded to the grid in length, and its centre to the step
    below, which moves t_last by -0.75 to +0.25 steps: the figure is then -1.75 to
    +0.25 steps from t_last - 1 ns. Both get 1 ps for the simulation.
    """
    if t_last is None or t_last <= 1:
        return want(f, name, 0, absolute=1e-9)
    if window is None:
        return want(f, name, t_last - 1 - DT / 2, absolute=DT / 2 + 0.001)
    return want(f, name, t_last - 1 - 0.75 * DT, absolute=DT + 0.001 + ripple_shift)


def per_run(value):
    return tuple(value) if isinstance(value, (tuple, list)) else (value,) * len(RUNS)


def forward_bands(fwd=FWD):
    """The deck's forward bands: 2 % of the total at vctl = 0, 2 % of the forward current in the others."""
    return (0.02 * IT, 0.02 * fwd * IT, 0.02 * fwd * IT)


def runs_settle(t_ends, step, band, window=None, ripple_shift=0.0):
    def expect(f):
        out = []
        for name, t_end, run_band in zip(RUNS, t_ends, per_run(band)):
            out += settle(f, name, last_out(t_end, step, run_band, window or 1.0), window, ripple_shift)
        if not out:
            out += want(f, "tail_settle_ns", max(f[name] for name in RUNS), absolute=1e-9)
        return out
    return expect


def steps(t_ends, **params):
    lo, lock, hi = t_ends
    values = {"fx_tlo": f"{lo}n", "fx_tlock": f"{lock}n", "fx_thi": f"{hi}n"}
    values.update({name: f"{value:.6e}" if isinstance(value, float) else value for name, value in params.items()})
    return values


def no_figures(f):
    return [f"{name} printed" for name in RUNS + ("tail_settle_ns", "vctl_lock") if name in f]


def main():
    limit = row_limit()
    t = Cases("tail_tran_deck", jobs=4)
    band_total = 0.02 * IT
    band_forward = forward_bands()

    def check(case, expect, params, swap=None, header=TT, **kw):
        t.check(DECK, case, CELLS, expect, params=params, swap={**OWN_LOCK, **(swap or {})}, header=header, **kw)

    # each run's figure against its hand figure, and the lock vctl read from the table
    ends = (3.0, 4.5, 6.0)
    expect = runs_settle(ends, 0.05 * IT, band_total)
    check("total_hand_figures", lambda f, expect=expect: expect(f) + want(f, "vctl_lock", 0.9, absolute=1e-6),
          steps(ends, fx_dt=0.05 * IT))
    ends_forward = (2.5, 3.5, 4.2)
    check("forward_hand_figures", runs_settle(ends_forward, 0.25 * FWD * IT, band_forward),
          steps(ends_forward, fx_df=0.25 * FWD * IT))

    # the 2 % bands just past and just inside, on the total and on the forward current
    for name, fraction in (("just_past", 1.01), ("just_inside", 0.99)):
        check(f"total_{name}_2pct", runs_settle((4, 4, 4), fraction * band_total, band_total),
              steps((4, 4, 4), fx_dt=fraction * band_total))
        check(f"forward_{name}_2pct", runs_settle((4, 4, 4), fraction * 0.02 * FWD * IT, band_forward),
              steps((4, 4, 4), fx_df=fraction * 0.02 * FWD * IT))

    # a forward current of 5 % of the total: at vctl = 0 its band is 2 % of the total,
    # in the other runs 2 % of itself
    low_forward = 0.05
    window_lo = 0.02 * IT
    for name, fraction in (("just_past", 1.01), ("just_inside", 0.99)):
        check(f"forward_lo_window_{name}", runs_settle((4, 4, 4), fraction * window_lo, forward_bands(low_forward)),
              steps((4, 4, 4), fx_fwd=low_forward, fx_df=fraction * window_lo))

    # the greatest of the three runs, with the slow one in each place
    for slow, ends in (("lo", (6, 3, 2)), ("lock", (2, 6, 3)), ("hi", (3, 2, 6))):
        expect = runs_settle(ends, 0.1 * IT, band_total)
        slowest = last_out(6, 0.1 * IT, band_total)
        check(f"greatest_at_{slow}", lambda f, expect=expect: expect(f) + settle(f, "tail_settle_ns", slowest),
              steps(ends, fx_dt=0.1 * IT))

    # inside a run the greater of total and forward, either one slower
    for name, shift in (("forward_slower", 2.0), ("total_slower", -1.0)):
        def expect(f, shift=shift):
            total = last_out(3, 0.1 * IT, band_total)
            out = []
            for run, run_band in zip(RUNS, band_forward):
                forward = last_out(3 + shift, 0.1 * FWD * IT, run_band)
                out += settle(f, run, max(total, forward if forward is not None else 0))
            return out
        check(f"run_{name}", expect, steps((3, 3, 3), fx_dt=0.1 * IT, fx_df=0.1 * FWD * IT, fx_shift=f"{shift}n"))

    # a current out of band inside the final window never settles: 19 ns, which fails the row
    def never(t_lo=None, t_hi=None):
        """All three runs never settle, or only the lock run when t_lo and t_hi (last centres) are given."""
        def expect(f):
            out = [f"{name} missing" for name in RUNS + ("tail_settle_ns",) if name not in f]
            if out:
                return out
            if t_lo is None:
                out += sum((want(f, name, 19, absolute=1e-6) for name in RUNS), [])
            else:
                out += settle(f, "settle_lo_ns", t_lo) + want(f, "settle_lock_ns", 19, absolute=1e-6) + settle(f, "settle_hi_ns", t_hi)
            out += want(f, "tail_settle_ns", 19, absolute=1e-6)
            if not f["tail_settle_ns"] > limit:
                out.append(f"tail_settle_ns = {f['tail_settle_ns']:g} passes the {limit:g} ns row")
            return out
        return expect
    # the total rises 5 % of fx_it a ns: the 1 ns mean at 19.5 ns is 30 uA off the final
    # mean (at 18.5 ns), whose band is 2 % of 1155 uA, 23 uA
    check("never_settles_ramp", never(), steps((3, 3, 3), fx_slope=0.05 * IT / 1e-9))
    # the lock run's step ends at 17.5 ns, inside the final window
    check("never_settles_lock_run", never(last_out(3, 0.1 * IT, band_total), last_out(4, 0.1 * IT, band_total)),
          steps((3, 17.5, 4), fx_dt=0.1 * IT))
    # the final window's edge: a last centre out of band after 16.5 ns reaches into the last 3 ns
    check("final_window_edge_inside", runs_settle((16.18,) * 3, 0.1 * IT, band_total), steps((16.18,) * 3, fx_dt=0.1 * IT))
    check("final_window_edge_past", never(), steps((16.22,) * 3, fx_dt=0.1 * IT))

    # a dead ring (under 50 mV) takes 1 ns windows; a live one whole periods, at least 1 ns
    period = 1 / 1.7
    check("dead_just_under_50mv", runs_settle((3, 3, 3), 0.1 * IT, band_total),
          steps((3, 3, 3), fx_dt=0.1 * IT, fx_a=0.049))
    check("alive_just_over_50mv", runs_settle((3, 3, 3), 0.1 * IT, band_total, window=2 * period),
          steps((3, 3, 3), fx_dt=0.1 * IT, fx_a=0.051))
    # at 1.2 GHz 1 ns holds 1.2 periods: two periods (1.667 ns), where one (0.833 ns) would be under 1 ns
    check("window_at_least_1ns", runs_settle((3, 3, 3), 0.1 * IT, band_total, window=2 / 1.2),
          steps((3, 3, 3), fx_dt=0.1 * IT, fx_a=0.3, fx_f="1.2e9"))

    # A ripple of 200 uA at twice 1.7 GHz: a fixed 1 ns mean would keep A |sin x| / x of it
    # (x = pi 3.4 GHz 1 ns), 18 uA against the 12 uA band, so only whole periods hold it out.
    # Rounding the windows to the grid leaves up to A dt/2 of charge, each window and the
    # final one, which moves the figure by (A dt/2)/dI (1 + W/W_final).
    ripple = 200e-6
    x = math.pi * 3.4
    window, final = 2 * period, 5 * period
    shift = ripple * DT / 2 / (0.1 * IT) * (1 + window / final)
    expect = runs_settle((3, 4, 5), 0.1 * IT, band_total, window=window, ripple_shift=shift)
    check("forced_ripple_held_out", lambda f, expect=expect: expect(f) + ([] if ripple * abs(math.sin(x)) / x > band_total else
                                                          ["stand-in: a 1 ns window would hold the ripple out"]),
          steps((3, 4, 5), fx_dt=0.1 * IT, fx_a=0.3, fx_rip=ripple))

    # The exponential-pair ring of ring4_macro, its tail node capacitance (200 fF) drawing a
    # ripple at twice the ring's frequency. Loads of 125 fF put about 4.5 ripple periods in
    # 1 ns, where a fixed window keeps the most of it. The probe (the same cells and
    # sources, one run) gives the ring's period, the ripple and what a fixed 1 ns window
    # would leave; the ripple's full spread bounds the rounding charge.
    ring = {"fx_cl": "125f", "fx_ct": "200f"}
    ends = (4, 5, 6)

    def ring_expect(f, ends=ends):
        probe, errors = run_deck(DECK, "ring_window_probe", CELLS, params=ring, swap={**OWN_LOCK, **RING, CONTROL: PROBE.read_text()},
                                 header=TT)
        if errors:
            return [f"probe: {errors[0].strip()[:120]}"]
        names = ("ring_period_ns", "total_ripple_ua", "total_fixed_dev_ua", "forward_fixed_dev_ua", "total_band_ua", "forward_band_ua")
        out = [f"probe: {name} not printed" for name in names if name not in probe]
        if out:
            return out
        if not probe["total_fixed_dev_ua"] > probe["total_band_ua"] or not probe["forward_fixed_dev_ua"] > probe["forward_band_ua"]:
            out.append("stand-in: a fixed 1 ns window holds the ripple in band, the case shows nothing")
        period = probe["ring_period_ns"]
        window, final = period * math.ceil(1 / period), period * math.floor(3 / period)
        spread = probe["total_ripple_ua"] * 1e-6
        shift = spread * DT / 2 / (0.2 * IT) * (1 + window / final)
        return out + runs_settle(ends, 0.2 * IT, band_total, window=window, ripple_shift=shift)(f)
    check("ring_ripple_held_out", ring_expect, steps(ends, fx_dt=0.2 * IT, **ring), swap=RING)

    # another grid point of the table (ss, 85 C, 1.62 V locks at 0.7 V in the test table)
    ends = (3, 4, 5)
    expect = runs_settle(ends, 0.1 * IT, band_total)
    check("lock_point_ss_85_1v62", lambda f, expect=expect: expect(f) + want(f, "vctl_lock", 0.7, absolute=1e-6),
          steps(ends, fx_dt=0.1 * IT, fx_vlock=0.7), header=[".param grid_corner=1"], temp=85, vdd=1.62)

    # no lock point, no lock table, no grid_corner, no cells: an error and no figures
    lock_error = r"Error: tail_tran: .*no lock point"
    check("point_not_in_table", no_figures, steps(ends), error=lock_error,
          header=[".param grid_corner=2"], temp=-40, vdd=1.98)
    check("point_off_grid_supply", no_figures, steps(ends), error=lock_error, vdd=1.7)
    check("no_grid_corner", no_figures, steps(ends), error=r".", header=())
    check("no_lock_include", no_figures, steps(ends), error=r".",
          swap={".include benches/ring4_lock.inc": f".include {CASES / 'nolock.inc'}"})
    t.check(DECK, "missing_cells", CELLS, no_figures, error=r".", swap=OWN_LOCK, header=TT, with_cells=False)
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
