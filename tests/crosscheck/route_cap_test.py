#!/usr/bin/env python3
"""Cases for route_cap.py on the hand-written netlists in tests/cases/route_cap."""
import contextlib
import io
import math
import sys
from pathlib import Path

import route_cap

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "route_cap"

# in fF, tight enough to tell 0.293 from 0.586 or from 1.707
TOLERANCE = 1e-3

W45 = 1 - math.cos(math.radians(45))
W135 = 1 - math.cos(math.radians(135))


def case(name):
    return str(CASES / name)


def run(*names, log=None):
    """route_cap's main on case files: exit code, stdout and stderr."""
    argv = ["route_cap.py"] + [case(name) for name in names] + ([case(log)] if log else [])
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = route_cap.main(argv)
    return code, out.getvalue(), err.getvalue()


def block_caps(name):
    block = route_cap.read_subckt(case(name), route_cap.BLOCK)
    return {cap[0]: cap[1:4] for cap in block.capacitors}


def block_capacitors(name):
    return route_cap.block_capacitors(route_cap.read_subckt(case(name), route_cap.BLOCK))


def load_ff(capacitors, net):
    return route_cap.loads(capacitors)[net] / route_cap.FF


def ring(ring_name):
    stage = route_cap.read_subckt(case("stage_case.spice"), route_cap.STAGE)
    return route_cap.ring_capacitors(stage, route_cap.read_subckt(case(ring_name), route_cap.RING))


def ring_load_ff(ring_name, net):
    return load_ff([(a, b, value) for _, _, a, b, value in ring(ring_name)], net)


def copy_of(ring_name, instance, name):
    return [{a, b} for x, c, a, b, _ in ring(ring_name) if (x, c) == (instance, name)]


def rows(block, log=None):
    args = [case(block), case("stage_case.spice"), case("ring_case.spice")] + ([case(log)] if log else [])
    return route_cap.compare(*args)


# ---------------------------------------------------------------- checks

def figure(got, want):
    return abs(got - want) <= TOLERANCE, f"{got:.4f}, want {want:.4f}"


def same(got, want):
    return got == want, f"{got}, want {want}"


def fails(want, *names, log=None):
    code, _, err = run(*names, log=log)
    return code == 1 and want in err, f"exit {code}: {err.strip() or '(no message)'}"


def passes(want, *names, log=None):
    code, out, err = run(*names, log=log)
    return code == 0 and want in out, f"exit {code}: {(err or out).strip().splitlines()[-1]}"


def odd_one(position, odd):
    """spread over eight nets of 5 fF but one at odd fF."""
    values = {net: (odd if k == position else 5.0) for k, net in enumerate(route_cap.PHASES)}
    return route_cap.spread(values)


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
        ("p0-p0 inside one net loads nothing", lambda: figure(sum(route_cap.loads([weights()["cw5"]]).values()) / route_cap.FF, 0.0)),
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

    for position, net in enumerate(route_cap.PHASES):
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
    ]

    failed = 0
    for name, check in cases:
        try:
            ok, detail = check()
        except Exception as error:  # a crash is a failure of the case, not of the run
            ok, detail = False, f"{type(error).__name__}: {error}"
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
    print(f"route_cap_test: {len(cases) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
