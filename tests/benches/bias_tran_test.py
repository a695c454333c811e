#!/usr/bin/env python3
"""Tests of the bias_tran deck's settling, level and current figures, on stand-in cells.

benches/bias_tran.sp runs unchanged (tt, 27 C, 1.8 V, grid_corner 0 unless a
case says otherwise) with tests/cases/bias_cells.sp in place of the cells and
tests/cases/bias_lock.inc in place of the ring4 lock include. The stand-in
bias holds an error E on vtail or vref until tf before a set end time and then
takes it linearly to zero, so against a band b it is out of band until
t_end - tf b/|E|, and the deck's figure is that time less the 1 ns ramp.
"""
import os
import re
import subprocess
import sys
import tomllib

from deckrun import CASES, ROOT, Cases, want

DECK, CELLS = "bias_tran", "bias_cells.sp"
OWN_LOCK = {".include benches/ring4_lock.inc": f".include {CASES / 'bias_lock.inc'}"}
BODY = (ROOT / "benches" / "bias_tran.sp").read_text()
TT = [".param grid_corner=0"]
VT, VR, IDD = 0.8, 1.1, 150e-6
REF_BAND = 0.005
DT = 0.005
FIGURES = ("vtail_settle_ns", "vref_settle_ns", "vtail_v", "vref_v", "iunit_ua", "idd_bias_ua", "vctl_lock")
RUN = re.compile(r"^run vctl \S+: vtail settles (\S+) ns, vref (\S+) ns", re.M)


def row_limits():
    config = tomllib.loads((ROOT / "signoff" / "mpro_stage.toml").read_text())
    limits = {}
    for figure in ("vtail_settle_ns", "vref_settle_ns"):
        rows = [row for row in config["spec"] if row["figure"] == f"bias_tran.{figure}"]
        if len(rows) != 1 or "max" not in rows[0]:
            raise SystemExit(f"bias_tran_test: signoff/mpro_stage.toml has no single {figure} row with a max")
        limits[figure] = rows[0]["max"]
    return limits


def last_out(t_end, error, band, fall=0.02):
    """The time (ns) the error last leaves the band, or None when it never does after the ramp."""
    if abs(error) <= band:
        return None
    crossing = t_end - fall * band / abs(error)
    return crossing if crossing > 1 else None


def settle(figures, name, t_last):
    """The last 5 ps sample under t_last, less the ramp, with 1 ps for the simulation."""
    if t_last is None:
        return want(figures, name, 0, absolute=1e-9)
    return want(figures, name, t_last - 1 - DT / 2, absolute=DT / 2 + 0.001)


def run_figures(case):
    """Each run's vtail and vref settle figures, from the case's log."""
    log = ROOT / "build" / "tests" / DECK / case / "deck.log"
    rows = RUN.findall(log.read_text()) if log.is_file() else []
    return [(float(tail), float(ref)) for tail, ref in rows]


def per_run(case, tail_lasts, ref_lasts):
    """Complaints unless every run and both greatest figures match their last out-of-band times."""
    def expect(f):
        rows = run_figures(case)
        if len(rows) != 3:
            return [f"{len(rows)} run lines in the log, want 3"]
        out = []
        for index, ((tail, ref), tail_last, ref_last) in enumerate(zip(rows, tail_lasts, ref_lasts)):
            out += [f"run {index}: {line}" for line in settle({"vtail": tail}, "vtail", tail_last) + settle({"vref": ref}, "vref", ref_last)]
        out += settle(f, "vtail_settle_ns", max(tail_lasts, key=lambda t: t or 0))
        out += settle(f, "vref_settle_ns", max(ref_lasts, key=lambda t: t or 0))
        return out
    return expect


def ends(prefix, times):
    return {f"fx_{prefix}{run}": f"{time}n" for run, time in zip(("lo", "lock", "hi"), times)}


def unit_current(case, vtail):
    """The tail unit's current (uA) at a vtail, from the deck's own unit lines in an op run."""
    lines = [line for line in BODY.splitlines() if re.match(r"(Vunit|XU) ", line)]
    if len(lines) != 2:
        raise AssertionError("the deck's Vunit and XU lines not found")
    folder = ROOT / "build" / "tests" / DECK / case / "unit_probe"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    text = (f"* tail unit probe\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
            f"Vg vtail 0 {vtail}\n" + "\n".join(lines) +
            "\n.control\nop\nlet iunit_probe = -i(Vunit) * 1e6\nprint iunit_probe\n.endc\n.end\n")
    (folder / "probe.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"^iunit_probe = (\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise AssertionError(f"unit probe at {vtail} V: no current printed")
    return float(found.group(1))


def no_figures(f):
    return [f"{name} printed" for name in FIGURES if name in f]


def main():
    limits = row_limits()
    t = Cases("bias_tran_deck", jobs=3)
    tail_band = 0.02 * VT

    def check(case, expect, params, swap=None, header=TT, **kw):
        t.check(DECK, case, CELLS, expect, params=params, swap={**OWN_LOCK, **(swap or {})}, header=header, **kw)

    # hand figures: each error twice its band, falling over 1 ns, so it leaves the band halfway down
    tail_ends, ref_ends = (4, 5, 6), (6.5, 3.5, 5)
    expect = per_run("hand_figures", [last_out(end, -2 * tail_band, tail_band, 1.0) for end in tail_ends],
                     [last_out(end, 2 * REF_BAND, REF_BAND, 1.0) for end in ref_ends])
    check("hand_figures", lambda f, expect=expect: expect(f) + want(f, "vctl_lock", 0.9, absolute=1e-6),
          {"fx_et": -2 * tail_band, "fx_er": 2 * REF_BAND, "fx_tf": "1n", **ends("t", tail_ends), **ends("r", ref_ends)})

    # the 2 % band of vtail, at two levels so that a fixed band shows, and the 5 mV band of vref
    for level in (0.8, 0.5):
        band = 0.02 * level
        for name, fraction, sign in (("just_past", 1.01, 1), ("just_inside", 0.99, 1), ("just_past_below", 1.01, -1)):
            error = sign * fraction * band
            last = last_out(4, error, band)
            case = f"vtail_{name}_2pct_at_{level}v"
            check(case, per_run(case, [last] * 3, [None] * 3),
                  {"fx_vt": level, "fx_et": f"{error:.6e}", **ends("t", (4, 4, 4))})
    for level in (1.1, 0.6):
        for name, fraction, sign in (("just_past", 1.01, 1), ("just_inside", 0.99, 1), ("just_past_below", 1.01, -1)):
            error = sign * fraction * REF_BAND
            last = last_out(4, error, REF_BAND)
            case = f"vref_{name}_5mv_at_{level}v"
            check(case, per_run(case, [None] * 3, [last] * 3),
                  {"fx_vr": level, "fx_er": f"{error:.6e}", **ends("r", (4, 4, 4))})

    # the greatest of the three runs, with the slow one in each place
    for slow, times in (("lo", (6, 3, 2)), ("lock", (2, 6, 3)), ("hi", (3, 2, 6))):
        tail_error, ref_error = 0.1 * VT, 0.02
        case = f"vtail_greatest_at_{slow}"
        check(case, per_run(case, [last_out(end, tail_error, tail_band) for end in times], [None] * 3),
              {"fx_et": tail_error, **ends("t", times)})
        case = f"vref_greatest_at_{slow}"
        check(case, per_run(case, [None] * 3, [last_out(end, ref_error, REF_BAND) for end in times]),
              {"fx_er": ref_error, **ends("r", times)})

    # vtail and vref slowest in different runs
    tail_ends, ref_ends = (5, 2.5, 3), (2, 3, 4.5)
    case = "slowest_in_different_runs"
    check(case, per_run(case, [last_out(end, 0.1 * VT, tail_band) for end in tail_ends],
                        [last_out(end, -0.02, REF_BAND) for end in ref_ends]),
          {"fx_et": 0.1 * VT, "fx_er": -0.02, **ends("t", tail_ends), **ends("r", ref_ends)})

    # never out of band after the ramp
    check("never_out_after_ramp", per_run("never_out_after_ramp", [None] * 3, [None] * 3), {})

    # An error that ends at 18.5 ns in the lock run only, inside the final 3 ns: the final mean
    # sits halfway between, so every sample to the end is out of band and the figure is 19 ns.
    def still_out(name):
        def expect(f):
            out = want(f, name, 19, absolute=1e-6)
            if name in f and not f[name] > limits[name]:
                out.append(f"{name} = {f[name]:g} passes the {limits[name]:g} ns row")
            return out
        return expect
    check("vtail_still_out_at_end", still_out("vtail_settle_ns"), {"fx_et": 0.1 * VT, **ends("t", (3, 18.5, 3))})
    check("vref_still_out_at_end", still_out("vref_settle_ns"), {"fx_er": 0.02, **ends("r", (3, 18.5, 3))})

    # levels and supply current from the lock run, where the other runs differ
    def levels(f, vtail=VT, vref=VR, idd=IDD):
        return (want(f, "vtail_v", vtail, absolute=1e-6) + want(f, "vref_v", vref, absolute=1e-6) +
                want(f, "idd_bias_ua", idd * 1e6, rel=0.01))
    check("levels_from_lock_run", lambda f: levels(f) + want(f, "iunit_ua", unit_current("levels_from_lock_run", VT), rel=0.001),
          {"fx_vtrun": 0.05, "fx_vrrun": -0.05, "fx_idrun": "30u"})
    check("levels_other_values", lambda f: levels(f, 0.65, 0.9, 80e-6),
          {"fx_vt": 0.65, "fx_vr": 0.9, "fx_idd": "80u", "fx_vtrun": -0.04, "fx_vrrun": 0.04, "fx_idrun": "20u"})

    # the tail unit's current follows vtail, against an op run of the deck's own unit lines
    for level in (0.8, 0.7):
        def unit(f, level=level):
            return want(f, "iunit_ua", unit_current(f"unit_current_at_{level}v", level), rel=0.001) + want(f, "vtail_v", level, absolute=1e-6)
        check(f"unit_current_at_{level}v", unit, {"fx_vt": level})

    # another grid point of the table (ss, 85 C, 1.62 V locks at 0.7 V in the test table)
    tail_ends = (2, 4, 3)
    case = "lock_point_ss_85_1v62"
    expect = per_run(case, [last_out(end, 0.1 * VT, tail_band) for end in tail_ends], [None] * 3)
    check(case, lambda f, expect=expect: expect(f) + want(f, "vctl_lock", 0.7, absolute=1e-6),
          {"fx_vlock": 0.7, "fx_et": 0.1 * VT, **ends("t", tail_ends)}, header=[".param grid_corner=1"], temp=85, vdd=1.62)

    # no lock point, no grid_corner, no lock table, no cells: an error and no figures
    lock_error = r"Error: bias_tran: .*no lock point"
    check("point_not_in_table", no_figures, {}, error=lock_error, header=[".param grid_corner=2"], temp=-40, vdd=1.98)
    check("point_off_grid_supply", no_figures, {}, error=lock_error, vdd=1.7)
    check("no_grid_corner", no_figures, {}, error=r".", header=())
    check("no_lock_include", no_figures, {}, error=r".",
          swap={".include benches/ring4_lock.inc": f".include {CASES / 'nolock.inc'}"})
    t.check(DECK, "missing_cells", CELLS, no_figures, error=r".", swap=OWN_LOCK, header=TT, with_cells=False)
    return t.close()


if __name__ == "__main__":
    sys.exit(main())
