"""Runs a bench deck of benches/ unchanged under ngspice with stand-in cells.

Shared by the deck tests in this folder. The deck gets the tt models, a
temperature and supply (27 C and 1.8 V unless the case gives others), the
2.0 GHz target (.param ftarget, which ring4 reads), no route load (.param
c_route=0) and the
case's extra header lines, such as .param grid_corner=0 (the header signoff
would write), the subcircuits of a stand-in file of tests/cases/ in place of
the cells, one run folder per case under
build/tests/<deck>/. Returns the figures the log prints as 'name = number' and
the lines that show an ngspice error; a non-zero exit without such a line is an
error too.
"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|no such vector", re.M)
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) *= +(\S+)", re.M)


def run_deck(deck, case, cells, params=None, swap=None, with_cells=True, header=(), temp=27, vdd=1.8):
    folder = ROOT / "build" / "tests" / deck / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    body = (ROOT / "benches" / f"{deck}.sp").read_text().split("\n", 1)[1]
    for old, new in (swap or {}).items():
        if old not in body:
            raise AssertionError(f"{case}: the deck has no line '{old}' to swap")
        body = body.replace(old, new)
    path = CASES / cells
    if not path.is_file():
        raise AssertionError(f"{cells}: not found in tests/cases/")
    netlist = path.read_text() if with_cells else ""
    for name, value in (params or {}).items():
        netlist, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", netlist)
        if count != 1:
            raise AssertionError(f"{case}: stand-in parameter {name} not found once")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    lines = "".join(f"{line}\n" for line in header)
    # no route load on the stand-ins: signoff supplies c_route from cells/route_load.inc
    text = (f"* {deck} test {case}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp {temp}\n.param vdd={vdd}\n.param ftarget=2.0\n.param c_route=0\n{lines}{body}\n{netlist}\n.end\n")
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
    """Collects case results and prints one line each and 'N passed, N failed'.

    With jobs above 1 the deck runs of check() go to that many threads, one
    ngspice run each, and the lines are printed at close() in the order the
    cases were given.
    """

    def __init__(self, title, jobs=1):
        self.title, self.results, self.pending = title, [], []
        self.pool = ThreadPoolExecutor(jobs) if jobs > 1 else None

    def check(self, deck, case, cells, expect, error=None, **kw):
        """Runs the deck; expect(figures) gives complaints. With error (a regex) the
        run must show an ngspice or deck error line matching it, and expect still applies."""
        if self.pool:
            self.pending.append((case, self.pool.submit(self.judge, deck, case, cells, expect, error, kw)))
        else:
            self.record(case, *self.judge(deck, case, cells, expect, error, kw))

    def judge(self, deck, case, cells, expect, error, kw):
        try:
            figures, errors = run_deck(deck, case, cells, **kw)
            if error is None:
                complaints = [f"ngspice: {line.strip()[:120]}" for line in errors[:3]]
                if not errors:
                    complaints += expect(figures)
            else:
                complaints = [] if any(re.search(error, line) for line in errors) else \
                    [f"no error line matching '{error}'" + (f" (first: {errors[0].strip()[:100]})" if errors else "")]
                complaints += expect(figures)
        except Exception as failure:
            complaints = [f"{type(failure).__name__}: {failure}"]
        return not complaints, "; ".join(complaints)

    def record(self, case, ok, detail=""):
        if self.pool:
            self.pending.append((case, (ok, detail)))
            return
        self.results.append(ok)
        print(f"{'ok  ' if ok else 'FAIL'} {case}" + ("" if ok else ": " + detail), flush=True)

    def close(self):
        if self.pool:
            pool, self.pool = self.pool, None
            for case, outcome in self.pending:
                self.record(case, *(outcome.result() if hasattr(outcome, "result") else outcome))
            pool.shutdown()
        passed = sum(self.results)
        print(f"{self.title}: {passed} passed, {len(self.results) - passed} failed")
        return 0 if self.results and passed == len(self.results) else 1
