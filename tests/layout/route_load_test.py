#!/usr/bin/env python3
"""Cases for layout/route_load.py on the hand-written netlists in tests/cases/route_load."""
import contextlib
import io
import math
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "route_load"

sys.path.insert(0, str(ROOT / "layout"))
import route_load  # noqa: E402

# in fF, tight enough to tell 0.293 from 0.586 or from 1.707
TOLERANCE = 1e-3

W45 = 1 - math.cos(math.radians(45))
W135 = 1 - math.cos(math.radians(135))


def case(name):
    return str(CASES / name)


def run(*names, log=None, options=()):
    """route_load's main on case files: exit code, stdout and stderr."""
    argv = ["route_load.py", *options] + [case(name) for name in names] + ([case(log)] if log else [])
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = route_load.main(argv)
    return code, out.getvalue(), err.getvalue()


def block_caps(name):
    block = route_load.read_subckt(case(name), route_load.BLOCK)
    return {cap[0]: cap[1:4] for cap in block.capacitors}


def block_capacitors(name):
    return route_load.block_capacitors(route_load.read_subckt(case(name), route_load.BLOCK))


def load_ff(capacitors, net):
    return route_load.loads(capacitors)[net] / route_load.FF


def ring(ring_name):
    stage = route_load.read_subckt(case("stage_case.spice"), route_load.STAGE)
    return route_load.ring_capacitors(stage, route_load.read_subckt(case(ring_name), route_load.RING, flat=False))


def ring_load_ff(ring_name, net):
    return load_ff([(a, b, value) for _, _, a, b, value in ring(ring_name)], net)


def copy_of(ring_name, instance, name):
    return [{a, b} for x, c, a, b, _ in ring(ring_name) if (x, c) == (instance, name)]


def rows(block, log=None):
    args = [case(block), case("stage_case.spice"), case("ring_case.spice")] + ([case(log)] if log else [])
    return route_load.compare(*args)


# ---------------------------------------------------------------- checks

def figure(got, want):
    return abs(got - want) <= TOLERANCE, f"{got:.4f}, want {want:.4f}"


def same(got, want):
    return got == want, f"{got}, want {want}"


def fails(want, *names, log=None, options=()):
    code, _, err = run(*names, log=log, options=options)
    return code == 1 and want in err, f"exit {code}: {' | '.join(err.strip().splitlines()) or '(no message)'}"


def passes(want, *names, log=None):
    code, out, err = run(*names, log=log)
    return code == 0 and want in out, f"exit {code}: {(err or out).strip().splitlines()[-1]}"


def odd_one(position, odd):
    """spread over eight nets of 5 fF but one at odd fF."""
    values = {net: (odd if k == position else 5.0) for k, net in enumerate(route_load.PHASES)}
    return route_load.spread(values)


def hand_load(net):
    block = route_load.read_subckt(case("block_hand.spice"), route_load.BLOCK)
    return load_ff([(a, b, value) for _, a, b, value, _ in block.capacitors], net)


# ---------------------------------------------------------------- route-load file and mean

def written(*names, log=None, before=None, into="route.toml"):
    """main with --write into a fresh folder: exit code, stderr, the file's text or None, and
    any other file left in the folder."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / into
        if before is not None:
            path.write_text(before)
        code, _, err = run(*names, log=log, options=["--write", str(path)])
        text = path.read_text() if path.is_file() else None
        others = sorted(str(other.relative_to(folder)) for other in Path(folder).rglob("*") if other != path)
    return code, err, text, others


def written_toml(*names, log=None):
    code, err, text, _ = written(*names, log=log)
    if code != 0 or text is None:
        raise AssertionError(f"exit {code}, no file: {err.strip()}")
    return tomllib.loads(text)


def writes(*names, log=None):
    code, err, text, others = written(*names, log=log)
    return code == 0 and text is not None and not others, f"exit {code}, others {others}: {err.strip()}"


def writes_nothing(want, *names, log=None, before=None):
    code, err, text, others = written(*names, log=log, before=before)
    ok = code == 1 and want in err and text == before and not others
    return ok, f"exit {code}, file {'left as it was' if text == before else 'changed'}, others {others}: {err.strip()}"


def mean_only(*names):
    return run(*names, options=["--c-route"])


# ---------------------------------------------------------------- phase loads

def check_loads(name):
    return run(name, options=["--loads"])


def verdict(name, code, want):
    got, out, err = check_loads(name)
    return got == code and want in out, f"exit {got}: {(err or out).strip().splitlines()[-1]}"


def row_of(name, net):
    out = check_loads(name)[1]
    return next((line.split() for line in out.splitlines() if line.split()[:1] == [net]), None)


def loads_fail(want, name):
    code, out, err = check_loads(name)
    ok = code == 1 and want in err and "phase loads:" not in out
    return ok, f"exit {code}: {' | '.join(err.strip().splitlines()) or '(no message)'}"


def outside_with(position, odd):
    """Nets outside the limit among eight of 100 fF but one at odd fF."""
    values = {net: (odd if k == position else 100.0) for k, net in enumerate(route_load.PHASES)}
    return route_load.deviations(values, "case")[1]


def main():
    weights = lambda: block_caps("block_weights.spice")
    cases = [
        # the wanted mode's weights, 1 fF each
        ("p0-p4 loads p0 twice", lambda: figure(load_ff([weights()["cw0"]], "p0"), 2.0)),
        ("p0-p4 loads p4 twice", lambda: figure(load_ff([weights()["cw0"]], "p4"), 2.0)),
        ("p0-p1 loads p0 0.293 times", lambda: figure(load_ff([weights()["cw1"]], "p0"), W45)),
        ("p0-p1 loads p1 0.293 times", lambda: figure(load_ff([weights()["cw1"]], "p1"), W45)),
        ("p0-p2 loads p0 once", lambda: figure(load_ff([weights()["cw2"]], "p0"), 1.0)),
        ("p0-vss loads p0 once", lambda: figure(load_ff([weights()["cw3"]], "p0"), 1.0)),
        ("p0-p3 loads p0 1.707 times", lambda: figure(load_ff([weights()["cw4"]], "p0"), W135)),
        ("p0-p0 inside one net loads nothing", lambda: figure(sum(route_load.loads([weights()["cw5"]]).values()) / route_load.FF, 0.0)),
        ("block p0, all of them", lambda: figure(load_ff(block_capacitors("block_weights.spice"), "p0"), 2 + W45 + 1 + 1 + W135)),
        ("block p2, 0.001p", lambda: figure(load_ff(block_capacitors("block_weights.spice"), "p2"), 1.0)),
        ("block p5, 5e-16", lambda: figure(load_ff(block_capacitors("block_weights.spice"), "p5"), 0.5)),
        ("block p6, across a continuation line", lambda: figure(load_ff(block_capacitors("block_weights.spice"), "p6"), 0.25)),
        ("block p7, to a tail node", lambda: figure(load_ff(block_capacitors("block_weights.spice"), "p7"), 0.3)),

        # the ring of leaves on the ring's nets
        ("X1 outp-inp becomes p1-p0", lambda: same(copy_of("ring_case.spice", "x1", "c1"), [{"p1", "p0"}])),
        ("X0 outp-inp becomes p0-p7", lambda: same(copy_of("ring_case.spice", "x0", "c1"), [{"p0", "p7"}])),
        ("X3 inn-vss becomes p6-vss", lambda: same(copy_of("ring_case.spice", "x3", "c3"), [{"p6", "vss"}])),
        ("X2 fp to a stage-local net", lambda: same(copy_of("ring_case.spice", "x2", "c5"), [{"p0", "x2/a_internal"}])),
        ("four copies of five capacitors", lambda: same(len(ring("ring_case.spice")), 20)),
        ("leaf ring p0", lambda: figure(ring_load_ff("ring_case.spice", "p0"), 2 * W45 + 2 + 1)),
        ("leaf ring p2", lambda: figure(ring_load_ff("ring_case.spice", "p2"), 2 * W45 + 2)),
        ("leaf ring p3", lambda: figure(ring_load_ff("ring_case.spice", "p3"), W45 + 2 + 1)),
        ("leaf ring p4", lambda: figure(ring_load_ff("ring_case.spice", "p4"), 3.0)),
        ("leaf ring p6", lambda: figure(ring_load_ff("ring_case.spice", "p6"), 4.0)),
        ("ring joins X0 inp and outp, its copy is dropped", lambda: same(copy_of("ring_joined.spice", "x0", "c1"), [])),
        ("ring joins X0 inp and outp, 19 copies left", lambda: same(len(ring("ring_joined.spice")), 19)),
        ("ring joins X0 inp and outp, p0", lambda: figure(ring_load_ff("ring_joined.spice", "p0"), W45 + 2 + 1)),

        # block against the leaf ring
        ("p0 leaf ring", lambda: figure(rows("block_case.spice")["p0"]["leaf"], 2 * W45 + 3)),
        ("p0 block", lambda: figure(rows("block_case.spice")["p0"]["block"], 2 * W45 + 4)),
        ("c_route p0, half a p-n pair", lambda: figure(rows("block_case.spice")["p0"]["route"], 1.0)),
        ("c_route p1, to vss", lambda: figure(rows("block_case.spice")["p1"]["route"], 2.0)),
        ("c_route p2, 45 degrees", lambda: figure(rows("block_case.spice")["p2"]["route"], W45)),
        ("c_route p3, 45 degrees and vdd", lambda: figure(rows("block_case.spice")["p3"]["route"], W45 + 1.5)),
        ("c_route p5, 90 degrees and vss", lambda: figure(rows("block_case.spice")["p5"]["route"], 1.5)),
        ("c_route p6, to sm2", lambda: figure(rows("block_case.spice")["p6"]["route"], 0.8)),
        ("estimate p3 read", lambda: figure(rows("block_case.spice", "tile_case.log")["p3"]["estimate"], 2.0)),
        ("ratio p0, estimate above", lambda: figure(rows("block_case.spice", "tile_case.log")["p0"]["ratio"], 1.1)),
        ("ratio p1, estimate below", lambda: figure(rows("block_case.spice", "tile_case.log")["p1"]["ratio"], 0.9)),
        ("ratio p2", lambda: figure(rows("block_case.spice", "tile_case.log")["p2"]["ratio"], 0.3 / W45)),
        ("summary line", lambda: passes("c_route mean 1.204 fF, least 0.293 fF (p2), greatest 2.000 fF (p1)",
                                        "block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_case.log")),
        ("no log, no estimate column", lambda: same("estimate" in run("block_case.spice", "stage_case.spice", "ring_case.spice")[1], False)),
        ("c_route p6 0.001 fF passes", lambda: passes("least 0.001 fF (p6)", "block_edge.spice", "stage_case.spice", "ring_case.spice")),
        ("c_route p6 -0.001 fF fails", lambda: fails("c_route is not positive on p6", "block_short.spice", "stage_case.spice", "ring_case.spice")),
    ]

    for position, net in enumerate(route_load.PHASES):
        cases += [
            (f"greatest, {net} larger", lambda p=position, n=net: same(odd_one(p, 7.0)[2], (n, 7.0))),
            (f"least, {net} smaller", lambda p=position, n=net: same(odd_one(p, 3.0)[1], (n, 3.0))),
        ]
    cases += [
        ("mean", lambda: figure(odd_one(2, 13.0)[0], (7 * 5 + 13) / 8)),

        # inputs that must fail
        ("block missing", lambda: fails("no_such_block.spice: no such file", "no_such_block.spice", "stage_case.spice", "ring_case.spice")),
        ("stage missing", lambda: fails("no_such_stage.spice: no such file", "block_case.spice", "no_such_stage.spice", "ring_case.spice")),
        ("ring missing", lambda: fails("no_such_ring.spice: no such file", "block_case.spice", "stage_case.spice", "no_such_ring.spice")),
        ("log missing", lambda: fails("no_such.log: no such file", "block_case.spice", "stage_case.spice", "ring_case.spice", log="no_such.log")),
        ("block empty", lambda: fails("empty.txt: empty file", "empty.txt", "stage_case.spice", "ring_case.spice")),
        ("stage empty", lambda: fails("empty.txt: empty file", "block_case.spice", "empty.txt", "ring_case.spice")),
        ("log empty", lambda: fails("empty.txt: empty file", "block_case.spice", "stage_case.spice", "ring_case.spice", log="empty.txt")),
        ("no mpro4 in the block", lambda: fails("stage_case.spice: no subckt mpro4", "stage_case.spice", "stage_case.spice", "ring_case.spice")),
        ("no mpro_stage in the stage", lambda: fails("block_case.spice: no subckt mpro_stage", "block_case.spice", "block_case.spice", "ring_case.spice")),
        ("capacitor value unreadable", lambda: fails("block_bad_value.spice:4: cannot read capacitor line", "block_bad_value.spice", "stage_case.spice", "ring_case.spice")),
        ("capacitor with two values", lambda: fails("block_bad_fields.spice:4: cannot read capacitor line", "block_bad_fields.spice", "stage_case.spice", "ring_case.spice")),
        ("block without a .ends", lambda: fails("block_unterminated.spice:2: subckt mpro4 has no .ends", "block_unterminated.spice", "stage_case.spice", "ring_case.spice")),
        ("block not flat", lambda: fails("block_hier.spice:6: x0 instantiates subckt mpro_stage", "block_hier.spice", "stage_case.spice", "ring_case.spice")),
        ("p7 not a port of the block", lambda: fails("block_no_p7.spice:2: phase net p7 is not a port", "block_no_p7.spice", "stage_case.spice", "ring_case.spice")),
        ("p7 without a capacitor in the block", lambda: fails("block_p7_no_cap.spice:2: phase net p7 has no capacitor", "block_p7_no_cap.spice", "stage_case.spice", "ring_case.spice")),
        ("ring of three stages", lambda: fails("ring_three.spice:2: mpro4 has 3 mpro_stage instances", "block_case.spice", "stage_case.spice", "ring_three.spice")),
        ("ring instance short of a net", lambda: fails("ring_short_instance.spice:6: x3 has 9 nets", "block_case.spice", "stage_case.spice", "ring_short_instance.spice")),
        ("p7 not in the ring", lambda: fails("ring_no_p7.spice:2: phase net p7 reaches no mpro_stage", "block_case.spice", "stage_case.spice", "ring_no_p7.spice")),
        ("log without p7", lambda: fails("tile_seven.log: no route estimate for p7", "block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_seven.log")),
        ("log estimate unreadable", lambda: fails("tile_garbled.log:5: cannot read route estimate", "block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_garbled.log")),
        ("log estimate twice", lambda: fails("tile_twice.log:11: second route estimate for p3", "block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_twice.log")),
        ("too few arguments", lambda: fails("usage", "block_case.spice", "stage_case.spice")),
        ("block with a cell from another file", lambda: fails("block_outside_cell.spice:5: x1 instantiates mpro_stage, not a kit device",
                                                               "block_outside_cell.spice", "stage_case.spice", "ring_case.spice")),
        ("capacitor value past the float range", lambda: fails("block_infinite.spice:4: cannot read capacitor line",
                                                                "block_infinite.spice", "stage_case.spice", "ring_case.spice")),

        # the weights against a hand calculation
        ("hand: p0 = 2 x 1 + 0.2929 x 2 + 1 x 4 fF", lambda: figure(hand_load("p0"), 6.5858)),
        ("hand: p4, the p-n pair's other end, 2 x 1 fF", lambda: figure(hand_load("p4"), 2.0)),
        ("hand: p7, 45 degrees across the wrap, 0.2929 x 2 fF", lambda: figure(hand_load("p7"), 0.5858)),
        ("hand: p2, 90 degrees, 1 x 4 fF", lambda: figure(hand_load("p2"), 4.0)),

        # the route-load file
        ("write: c_route_ff is the mean", lambda: figure(written_toml("block_case.spice", "stage_case.spice", "ring_case.spice")["c_route_ff"], 1.204)),
        ("write: per_net p1", lambda: figure(written_toml("block_case.spice", "stage_case.spice", "ring_case.spice")["per_net"]["p1"], 2.0)),
        ("write: per_net p2", lambda: figure(written_toml("block_case.spice", "stage_case.spice", "ring_case.spice")["per_net"]["p2"], W45)),
        ("write: per_net holds the eight nets", lambda: same(sorted(written_toml("block_case.spice", "stage_case.spice", "ring_case.spice")["per_net"]),
                                                             list(route_load.PHASES))),
        ("write: three decimals", lambda: same([line for line in written("block_case.spice", "stage_case.spice", "ring_case.spice")[2].splitlines()
                                                if line.startswith(("c_route_ff", "p2 "))], ["c_route_ff = 1.204", "p2 = 0.293"])),
        ("write: header names the generator and both netlists", lambda: same(
            (lambda first: first.startswith("# generated by layout/route_load.py from ") and "block_case.spice" in first
             and "stage_case.spice" in first and first.endswith("do not edit"))(
                written("block_case.spice", "stage_case.spice", "ring_case.spice")[2].splitlines()[0]), True)),
        ("write: with the tile log, no other file left", lambda: writes("block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_case.log")),
        ("write: block missing writes nothing", lambda: writes_nothing("no such file", "no_such_block.spice", "stage_case.spice", "ring_case.spice")),
        ("write: stage garbled writes nothing", lambda: writes_nothing("stage_bad_value.spice:4: cannot read capacitor line", "block_case.spice", "stage_bad_value.spice", "ring_case.spice")),
        ("write: log garbled writes nothing", lambda: writes_nothing("tile_garbled.log:5", "block_case.spice", "stage_case.spice", "ring_case.spice", log="tile_garbled.log")),
        ("write: c_route not positive writes nothing", lambda: writes_nothing("c_route is not positive on p6", "block_short.spice", "stage_case.spice", "ring_case.spice")),
        ("write: a failing run leaves the earlier file as it was", lambda: writes_nothing(
            "c_route is not positive", "block_short.spice", "stage_case.spice", "ring_case.spice", before="c_route_ff = 5.000\n")),
        ("write: into a missing folder fails", lambda: (lambda result: (result[0] == 1 and "cannot write" in result[1] and result[2] is None,
                                                                        f"exit {result[0]}: {result[1].strip()}"))(
            written("block_case.spice", "stage_case.spice", "ring_case.spice", into="missing/route.toml"))),
        ("c-route: the mean alone", lambda: same(mean_only("block_case.spice", "stage_case.spice", "ring_case.spice")[:2], (0, "1.204\n"))),
        ("c-route: block missing prints nothing", lambda: same(mean_only("no_such_block.spice", "stage_case.spice", "ring_case.spice")[:2], (1, ""))),
        ("c-route: c_route not positive prints nothing", lambda: same(mean_only("block_short.spice", "stage_case.spice", "ring_case.spice")[:2], (1, ""))),

        # phase loads, equal within 2 % of their mean
        ("loads: p3 2.007 % above fails", lambda: verdict("loads_high_past.spice", 1, "phase loads: outside 2 % of the mean on p3")),
        ("loads: p3 1.998 % above passes", lambda: verdict("loads_high_inside.spice", 0, "phase loads: within 2 % of the mean")),
        ("loads: p5 2.001 % below fails", lambda: verdict("loads_low_past.spice", 1, "phase loads: outside 2 % of the mean on p5")),
        ("loads: p5 1.992 % below passes", lambda: verdict("loads_low_inside.spice", 0, "phase loads: within 2 % of the mean")),
        ("loads: p0 and p4 3 % either side, both named", lambda: verdict("loads_two_past.spice", 1, "outside 2 % of the mean on p0 p4")),
        ("loads: p3 row", lambda: same(row_of("loads_high_past.spice", "p3"), ["p3", "102.300", "+2.01"])),
        ("loads: p0 row, p-n coupling counted twice", lambda: same(row_of("loads_high_past.spice", "p0"), ["p0", "100.000", "-0.29"])),
        ("loads: p5 row below", lambda: same(row_of("loads_low_past.spice", "p5"), ["p5", "97.720", "-2.00"])),
        ("loads: least p1, greatest p6", lambda: verdict("loads_order_a.spice", 0, "least 99.000 fF (p1, -1.00 %), greatest 101.000 fF (p6, +1.00 %)")),
        ("loads: least p6, greatest p1", lambda: verdict("loads_order_b.spice", 0, "least 99.000 fF (p6, -1.00 %), greatest 101.000 fF (p1, +1.00 %)")),
        ("loads: mean", lambda: verdict("loads_order_a.spice", 0, "phase loads mean 100.000 fF")),
        ("loads: p7 not a port", lambda: loads_fail("block_no_p7.spice:2: phase net p7 is not a port", "block_no_p7.spice")),
        ("loads: p7 without a capacitor", lambda: loads_fail("block_p7_no_cap.spice:2: phase net p7 has no capacitor", "block_p7_no_cap.spice")),
        ("loads: capacitor value unreadable", lambda: loads_fail("block_bad_value.spice:4: cannot read capacitor line", "block_bad_value.spice")),
        ("loads: capacitor with two values", lambda: loads_fail("block_bad_fields.spice:4: cannot read capacitor line", "block_bad_fields.spice")),
        ("loads: capacitor value past the float range", lambda: loads_fail("block_infinite.spice:4: cannot read capacitor line", "block_infinite.spice")),
        ("loads: no .ends", lambda: loads_fail("block_unterminated.spice:2: subckt mpro4 has no .ends", "block_unterminated.spice")),
        ("loads: not flat", lambda: loads_fail("block_hier.spice:6: x0 instantiates subckt mpro_stage", "block_hier.spice")),
        ("loads: a cell from another file", lambda: loads_fail("block_outside_cell.spice:5: x1 instantiates mpro_stage, not a kit device", "block_outside_cell.spice")),
        ("loads: no mpro4", lambda: loads_fail("stage_case.spice: no subckt mpro4", "stage_case.spice")),
        ("loads: block missing", lambda: loads_fail("no_such_block.spice: no such file", "no_such_block.spice")),
        ("loads: block empty", lambda: loads_fail("empty.txt: empty file", "empty.txt")),
        ("loads: capacitors of no value", lambda: loads_fail("loads_zero.spice: mean phase load 0.000 fF is not positive", "loads_zero.spice")),
        ("loads: with a stage netlist too", lambda: fails("usage", "block_case.spice", "stage_case.spice", options=["--loads"])),
        ("loads: with --write", lambda: fails("usage", "block_case.spice", options=["--loads", "--write", "unused.toml"])),
        ("loads: with --c-route", lambda: fails("usage", "block_case.spice", options=["--loads", "--c-route"])),
    ]

    for position, net in enumerate(route_load.PHASES):
        cases += [
            (f"loads: {net} 2.007 % above fails", lambda p=position, n=net: same(outside_with(p, 102.30), [n])),
            (f"loads: {net} 1.998 % above passes", lambda p=position: same(outside_with(p, 102.29), [])),
            (f"loads: {net} 2.001 % below fails", lambda p=position, n=net: same(outside_with(p, 97.72), [n])),
            (f"loads: {net} 1.992 % below passes", lambda p=position: same(outside_with(p, 97.73), [])),
        ]

    failed = 0
    for name, check in cases:
        try:
            ok, detail = check()
        except Exception as error:  # a crash is a failure of the case, not of the run
            ok, detail = False, f"{type(error).__name__}: {error}"
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
    print(f"route_load_test: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
