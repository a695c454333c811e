#!/usr/bin/env python3
"""Tests of the ring4 deck's measurements and search, on fixture cells.

The deck benches/ring4.sp is run unchanged by ngspice (tt models, 27 C, 1.8 V)
with test cells in place of mpro_stage and mpro_tail (tests/fixtures/), one
run folder per case under build/tests/ring4/. Each case states what the deck
must print. A case whose run shows an ngspice error, or that lacks a figure it
checks, fails. Prints one line per case and 'N passed, N failed'.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring4.sp"
FIXTURES = ROOT / "tests" / "fixtures"
RUNS = ROOT / "build" / "tests" / "ring4"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|no such vector", re.M)
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)


def run_deck(case, fixture, params=None, swap=None, with_cells=True):
    """Run ring4.sp with a fixture; returns (figures, error lines)."""
    folder = RUNS / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    body = DECK.read_text().split("\n", 1)[1]
    for old, new in (swap or {}).items():
        if old not in body:
            raise AssertionError(f"{case}: the deck has no line '{old}' to swap")
        body = body.replace(old, new)
    cells = (FIXTURES / fixture).read_text() if with_cells else ""
    for name, value in (params or {}).items():
        cells, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cells)
        if count != 1:
            raise AssertionError(f"{case}: fixture parameter {name} not found once")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    deck = (f"* ring4 test {case}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp 27\n.param vdd=1.8\n{body}\n{cells}\n.end\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    figures = {name: float(value) for name, value in VALUE.findall(log) if re.fullmatch(r"[-+0-9.eE]+", value)}
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 and not errors:
        errors.append(f"ngspice exit code {done.returncode}")
    return figures, errors


def near(value, want, rel):
    return abs(value - want) <= rel * abs(want)


def check(case, fixture, expect, **kw):
    """expect: a function of the figures returning a list of complaints."""
    try:
        figures, errors = run_deck(case, fixture, **kw)
        complaints = [f"ngspice: {line.strip()[:120]}" for line in errors[:3]]
        if not errors:
            complaints += expect(figures)
    except (AssertionError, KeyError, subprocess.TimeoutExpired) as error:
        complaints = [f"{type(error).__name__}: {error}"]
    print(f"{'ok  ' if not complaints else 'FAIL'} {case}" + ("" if not complaints else ": " + "; ".join(complaints)))
    return not complaints


def want(figures, name, value, rel):
    if name not in figures:
        return [f"{name} not printed"]
    return [] if near(figures[name], value, rel) else [f"{name} = {figures[name]:.6g}, want {value:.6g} within {rel:.1%}"]


def cases():
    results = []
    forced = "ring4_forced.sp"
    # A sine of 1.7 GHz and 300 mVpp on every output: the frequency and swing are
    # the source's own (the hand figures); both rails agree, so the search stops
    # after the two rail runs and the nearer rail is the figure.
    results.append(check("forced_figures", forced, lambda f: (
        want(f, "f_lo_ghz", 1.7, 0.001) + want(f, "f_hi_ghz", 1.7, 0.001) + want(f, "f_lock_ghz", 1.7, 0.001)
        + want(f, "swing_mvpp", 300, 0.01) + want(f, "n_tran", 2, 0))))
    # The dead-ring threshold is 50 mV of differential swing: just under it f = 0,
    # just over it the frequency is measured.
    results.append(check("forced_dead_just_under", forced, lambda f: (
        want(f, "swing_mvpp", 49, 0.01) + ([] if f.get("f_lock_ghz") == 0 else [f"f_lock_ghz = {f.get('f_lock_ghz')}, want 0"])),
        params={"fx_a": 0.049}))
    results.append(check("forced_alive_just_over", forced, lambda f: want(f, "f_lock_ghz", 1.7, 0.001),
                         params={"fx_a": 0.051}))
    # The least swing of the four outputs, with the small one in either place.
    for stage in ("X1", "X3", "X0"):
        line = {"X0": "X0 vdd 0 p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage",
                "X1": "X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage",
                "X3": "X3 vdd 0 p2 p6 p1 p5 p3 p7 sm3 sf3 mpro_stage"}[stage]
        results.append(check(f"forced_least_at_{stage}", forced, lambda f: want(f, "swing_mvpp", 200, 0.01),
                             swap={line: line + "_small"}))
    # The same with the small swing larger than the others: the least is still 300 mVpp.
    results.append(check("forced_least_other_order", forced, lambda f: want(f, "swing_mvpp", 300, 0.01),
                         params={"fx_small": 0.4},
                         swap={"X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage": "X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage_small"}))
    macro = "ring4_macro.sp"
    # A behavioural ring that runs below 2 GHz at vctl = 0 and above at vdd:
    # the search must end inside 2.000 GHz +- 0.5 % within five transients.
    def locked(f):
        out = []
        for name in ("f_lo_ghz", "f_hi_ghz", "f_lock_ghz", "n_tran", "vctl_lock", "swing_mvpp"):
            if name not in f:
                out.append(f"{name} not printed")
        if out:
            return out
        if not f["f_lo_ghz"] < 2.0 < f["f_hi_ghz"]:
            out.append(f"fixture does not bracket 2 GHz: {f['f_lo_ghz']:.4g} .. {f['f_hi_ghz']:.4g}")
        if not 1.99 <= f["f_lock_ghz"] <= 2.01:
            out.append(f"f_lock_ghz = {f['f_lock_ghz']:.5g} outside 1.99 .. 2.01")
        if not 3 <= f["n_tran"] <= 5:
            out.append(f"n_tran = {f['n_tran']:.0f}, want 3 .. 5")
        if not 0 < f["vctl_lock"] < 1.8:
            out.append(f"vctl_lock = {f['vctl_lock']}")
        return out
    results.append(check("macro_lock", macro, locked))
    # Out of range on either side: two rail runs only, the nearer rail's frequency.
    def rail(which):
        def expect(f):
            out = want(f, "n_tran", 2, 0)
            if not out:
                out += want(f, "f_lock_ghz", f[which], 1e-9)
                low, high = f["f_lo_ghz"], f["f_hi_ghz"]
                if which == "f_lo_ghz" and not low > 2.0:
                    out.append(f"fixture f_lo_ghz = {low:.4g} not above 2 GHz")
                if which == "f_hi_ghz" and not high < 2.0:
                    out.append(f"fixture f_hi_ghz = {high:.4g} not below 2 GHz")
            return out
        return expect
    results.append(check("macro_too_fast", macro, rail("f_lo_ghz"), params={"fx_cl": "30f"}))
    results.append(check("macro_too_slow", macro, rail("f_hi_ghz"), params={"fx_cl": "250f"}))
    # A dead ring is a figure (f = 0), never an ngspice error.
    results.append(check("macro_dead", macro, lambda f: (
        [] if f.get("f_lock_ghz") == 0 and f.get("f_lo_ghz") == 0 and f.get("f_hi_ghz") == 0 else [f"f figures {f.get('f_lo_ghz')}, {f.get('f_hi_ghz')}, {f.get('f_lock_ghz')}, want 0"]),
        params={"fx_it": 0}))
    # Missing cells: the run must show an error, never figures.
    figures, errors = run_deck("missing_cells", forced, with_cells=False)
    ok = bool(errors) and "f_lock_ghz" not in figures
    print(f"{'ok  ' if ok else 'FAIL'} missing_cells" + ("" if ok else ": the deck ran without its cells and showed no error"))
    results.append(ok)
    return results


if __name__ == "__main__":
    results = cases()
    passed = sum(results)
    print(f"ring4 deck: {passed} passed, {len(results) - passed} failed")
    sys.exit(0 if passed == len(results) else 1)
