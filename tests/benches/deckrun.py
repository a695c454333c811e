"""Runs a bench deck of benches/ unchanged under ngspice with fixture cells.

Shared by the deck tests in this folder. The deck gets the tt models, 27 C and
vdd = 1.8 V (the header signoff would write), the fixture file's subcircuits in
place of the cells, one run folder per case under build/tests/<deck>/. Returns
the figures the log prints as 'name = number' and the lines that show an
ngspice error; a non-zero exit without such a line is an error too.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|no such vector", re.M)
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) *= +(\S+)", re.M)


def run_deck(deck, case, fixture, params=None, swap=None, with_cells=True):
    folder = ROOT / "build" / "tests" / deck / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    body = (ROOT / "benches" / f"{deck}.sp").read_text().split("\n", 1)[1]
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
    text = (f"* {deck} test {case}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp 27\n.param vdd=1.8\n{body}\n{cells}\n.end\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    figures = {}
    for name, value in VALUE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 and not errors:
        errors.append(f"ngspice exit code {done.returncode}")
    return figures, errors


def want(figures, name, value, rel=0.0, absolute=0.0):
    """Complaints (a list) unless figure name is value within rel (relative) or absolute."""
    if name not in figures:
        return [f"{name} not printed"]
    if abs(figures[name] - value) <= max(rel * abs(value), absolute):
        return []
    return [f"{name} = {figures[name]:.6g}, want {value:.6g}" + (f" within {rel:.2%}" if rel else f" within {absolute:g}")]


class Cases:
    """Collects case results and prints one line each and 'N passed, N failed'."""

    def __init__(self, title):
        self.title, self.results = title, []

    def check(self, deck, case, fixture, expect, **kw):
        try:
            figures, errors = run_deck(deck, case, fixture, **kw)
            complaints = [f"ngspice: {line.strip()[:120]}" for line in errors[:3]]
            if not errors:
                complaints += expect(figures)
        except (AssertionError, KeyError, subprocess.TimeoutExpired) as error:
            complaints = [f"{type(error).__name__}: {error}"]
        self.record(case, not complaints, "; ".join(complaints))

    def record(self, case, ok, detail=""):
        self.results.append(ok)
        print(f"{'ok  ' if ok else 'FAIL'} {case}" + ("" if ok else ": " + detail))

    def close(self):
        passed = sum(self.results)
        print(f"{self.title}: {passed} passed, {len(self.results) - passed} failed")
        return 0 if self.results and passed == len(self.results) else 1
