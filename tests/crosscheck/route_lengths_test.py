#!/usr/bin/env python3
"""Cases for route_lengths.py on small layouts written here, and on mpro4 itself."""
import contextlib
import io
import sys
import tempfile
from pathlib import Path

import klayout.db as db

import route_lengths

ROOT = Path(__file__).resolve().parents[2]
REAL_GDS = ROOT / "build" / "gds" / "mpro4.gds"
REAL_LOG = ROOT / "build" / "gds" / "mpro4.log"

M2, M3, M4 = (69, 20), (70, 20), (71, 20)
LABEL = {M2: (69, 5), M3: (70, 5), M4: (71, 5)}

STAGE_PORTS = "vdd vss inp inn fp fn outp outn sm sf"
# stage X0 drives p0 (outp) and p4 (outn) into X1's main pair and X2's forward pair
NETLIST = """* small ring for the route checker
.subckt mpro4 vdd vss p0 p4
*  vdd vss inp inn fp fn outp outn sm sf
X0 vdd vss a0 a1 a2 a3 p0 p4 sm0 sf0 mpro_stage
X1 vdd vss p0 p4 b2 b3 b6 b7 sm1 sf1 mpro_stage
X2 vdd vss c0 c1 p0 p4 c6 c7 sm2 sf2 mpro_stage
X3 vdd vss d0 d1 d2 d3 d6 d7 sm3 sf3 mpro_stage
.ends mpro4
"""

# The stage is 10 x 20 um with full-width input tracks on metal 2 and output stubs on
# metal 3 at both sides, as the real leaf has them. The quad has a 20 um channel.
TRACKS = {"inp": 1220, "inn": 800, "fp": 9800, "fn": 9380}
PLACES = {
    "X0": db.Trans(db.Trans.R0, -20000, 200),
    "X1": db.Trans(db.Trans.M90, 20000, 200),
    "X2": db.Trans(db.Trans.R180, 20000, -200),
    "X3": db.Trans(db.Trans.M0, -20000, -200),
}

# Hand lengths of the small ring's routes, nm. p0 leaves X0's outer side on metal 4, down
# 4.08 um and 30.92 um across to a via stack over X1's inp track; its forward branch drops
# to metal 3 at x = -4 um and runs 11.42 um down and 14 um along metal 2 to X2. p4 leaves
# X0's inner side, 8.75 um of metal 4 to a metal 3 bus at x = -2 um, and metal 2 stubs of
# 12 um to X1 and X2.
LENGTHS = {"main_p0": 35000, "forward_p0": 44750, "main_p4": 25250, "forward_p4": 35830}


def wire(cell, layout, layer, width, points):
    """The tiler's wire: a rectangle per segment, half a width past each end point."""
    index = layout.layer(*layer)
    half = width // 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        cell.shapes(index).insert(db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))


def stage_cell(layout, extra_metal4=True):
    cell = layout.create_cell("mpro_stage")
    for pin, level in TRACKS.items():
        cell.shapes(layout.layer(*M2)).insert(db.Box(0, level - 130, 10000, level + 130))
        cell.shapes(layout.layer(*LABEL[M2])).insert(db.Text(pin, db.Trans(150, level)))
    cell.shapes(layout.layer(*M3)).insert(db.Box(0, 5100, 2000, 5500))
    cell.shapes(layout.layer(*LABEL[M3])).insert(db.Text("outp", db.Trans(150, 5300)))
    cell.shapes(layout.layer(*M3)).insert(db.Box(8000, 5100, 10000, 5500))
    cell.shapes(layout.layer(*LABEL[M3])).insert(db.Text("outn", db.Trans(9850, 5300)))
    if extra_metal4:
        # an unlabelled plate, as the MIM's strap
        cell.shapes(layout.layer(*M4)).insert(db.Box(3000, 14000, 7000, 16000))
    return cell


def via_cells(layout):
    cells = {}
    for name, (low, high, cut) in {"mpro_via2": (M2, M3, (69, 44)), "mpro_via3": (M3, M4, (70, 44))}.items():
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*low)).insert(db.Box(-200, -140, 200, 140) if low == M2 else db.Box(-250, -250, 250, 250))
        cell.shapes(layout.layer(*high)).insert(db.Box(-250, -250, 250, 250))
        cell.shapes(layout.layer(*cut)).insert(db.Box(-100, -100, 100, 100))
        cells[name] = cell
    return cells


class Ring:
    """The small ring's layout, with switches for the cases."""

    def __init__(self, **change):
        self.change = change
        self.layout = db.Layout()
        self.layout.dbu = change.get("dbu", 0.001)
        self.top = self.layout.create_cell(change.get("top", "mpro4"))
        self.stage = stage_cell(self.layout)
        self.vias = via_cells(self.layout)
        for name in ["X0", "X1", "X2", "X3"][: change.get("stages", 4)]:
            self.top.insert(db.CellInstArray(self.stage.cell_index(), PLACES[name]))
        self.draw()

    def via(self, name, x, y):
        self.top.insert(db.CellInstArray(self.vias[name].cell_index(), db.Trans(x, y)))

    def wire(self, layer, width, points):
        wire(self.top, self.layout, layer, width, points)

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(x, y)))

    def draw(self):
        change = self.change

        # p0: X0 outp, metal 4 to a stack over X1 inp, and a branch to X2 fp
        self.via("mpro_via3", -19250, 5500)
        if change.get("second_start"):
            self.via("mpro_via3", -18500, 5300)
        self.wire(M4, 300, [(-19250, 5500), (-19250, 1420), (11670, 1420)])
        self.via("mpro_via3", 11670, 1420)
        self.via("mpro_via2", 11670, 1420)
        self.via("mpro_via3", -4000, 1420)
        if not change.get("cut_p0"):
            self.wire(M3, 300, [(-4000, 1420), (-4000, -10000)])
        self.via("mpro_via2", -4000, -10000)
        self.wire(M2, 260, [(-4000, -10000), (10000, -10000)])
        self.label(change.get("p0_label", "p0"), M4, -19250, 3000)

        # p4: X0 outn, metal 4 to the bus at x = -2 um, stubs to X1 inn and X2 fn
        self.via("mpro_via3", -10750, 5500)
        self.wire(M4, 300, [(-10750, 5500), (-2000, 5500)])
        self.via("mpro_via3", -2000, 5500)
        loop = change.get("loop")
        if loop is None:
            self.wire(M3, 300, [(-2000, 5500), (-2000, -9580)])
        else:
            # two branches between y = 4 and 2 um, a bump of 1.5 um on one of them
            self.wire(M3, 300, [(-2000, 5500), (-2000, 4000)])
            left = [(-2000, 4000), (-2000, 3500), (-3500, 3500), (-3500, 2500), (-2000, 2500), (-2000, 2000)] if loop == "bump left" else [(-2000, 4000), (-2000, 2000)]
            right = [(-2000, 4000), (-1000, 4000), (-1000, 2000), (-2000, 2000)]
            if loop == "bump right":
                right = [(-2000, 4000), (-1000, 4000), (-1000, 3500), (500, 3500), (500, 2500), (-1000, 2500), (-1000, 2000), (-2000, 2000)]
            self.wire(M3, 300, left)
            self.wire(M3, 300, right)
            self.wire(M3, 300, [(-2000, 2000), (-2000, -9580)])
        self.via("mpro_via2", -2000, 1000)
        self.wire(M2, 260, [(-2000, 1000), (change.get("p4_main_end", 10000), 1000)])
        self.via("mpro_via2", -2000, -9580)
        self.wire(M2, 260, [(-2000, -9580), (10000, -9580)])
        self.label("p4", M4, -6000, 5500)

        if change.get("bridge"):
            self.wire(M3, 300, [(-4000, -5000), (-2000, -5000)])
        if change.get("on_plate"):
            # X0's plate lies at x -17 to -13 um, y 14.2 to 16.2 um
            self.wire(M4, 300, [(-10750, 5500), (-10750, 15000), (-14000, 15000)])
        if change.get("via_array"):
            array = db.CellInstArray(self.vias["mpro_via2"].cell_index(), db.Trans(-6000, -6000), db.Vector(1000, 0), db.Vector(0, 1000), 2, 1)
            self.top.insert(array)
        if change.get("polygon"):
            points = [db.Point(x, y) for x, y in [(-8000, -3000), (-7000, -3000), (-7000, -2000), (-7500, -2000), (-7500, -2500), (-8000, -2500)]]
            self.top.shapes(self.layout.layer(*M3)).insert(db.Polygon(points))

    def write(self, path):
        self.layout.write(str(path))


def printed(lengths, skip=(), extra=None, twice=None, scale=None):
    out = ["tile: reading the leaves"]
    for name, nm in lengths.items():
        if name in skip:
            continue
        value = nm * (scale or {}).get(name, 1.0)
        out.append(f"tile: route {name} {value / 1000:.3f} um")
        if name == twice:
            out.append(out[-1])
    if extra:
        out.append(extra)
    out.append("tile: wrote mpro4.gds")
    return "\n".join(out) + "\n"


def run(*argv):
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        code = route_lengths.main([str(a) for a in argv])
    return code, text.getvalue()


class Case:
    def __init__(self, folder, name):
        self.folder = Path(folder) / name.replace(" ", "_").replace("%", "pc").replace(",", "")
        self.folder.mkdir(parents=True)
        self.gds = self.folder / "mpro4.gds"
        self.log = self.folder / "mpro4.log"
        self.netlist = self.folder / "mpro4.spice"
        (self.folder / "mpro_stage.spice").write_text(f".subckt mpro_stage {STAGE_PORTS}\n.ends\n")
        self.netlist.write_text(NETLIST)

    def check(self):
        return run(self.gds, self.log, "--netlist", self.netlist)


def small(folder, name, ring=None, log=None, netlist=None, gds_bytes=None, no_gds=False, no_log=False):
    case = Case(folder, name)
    if gds_bytes is not None:
        case.gds.write_bytes(gds_bytes)
    elif not no_gds:
        (ring or Ring()).write(case.gds)
    if not no_log:
        case.log.write_text(printed(LENGTHS) if log is None else log)
    if netlist is not None:
        case.netlist.write_text(netlist)
    return case.check()


def measured(folder, name, ring):
    case = Case(folder, name)
    ring.write(case.gds)
    lengths, problems = route_lengths.measure(case.gds, case.netlist, case.folder / "mpro_stage.spice")
    return {n: v[0] / 2 if v[0] is not None else None for n, v in lengths.items()}, problems


# ---------------------------------------------------------------- mpro4 and copies of it

def real(folder, name, gds, log, edit_gds=None, edit_log=None):
    for path in (gds, log):
        if not Path(path).is_file():
            return 1, f"{path}: no such file (run make layout)"
    folder = Path(folder) / name.replace(" ", "_")
    folder.mkdir(parents=True)
    copy_gds, copy_log = folder / "mpro4.gds", folder / "mpro4.log"
    layout = db.Layout()
    layout.read(str(gds))
    if edit_gds:
        edit_gds(layout)
    layout.write(str(copy_gds))
    text = Path(log).read_text()
    copy_log.write_text(edit_log(text) if edit_log else text)
    return run(copy_gds, copy_log)


def buses(layout):
    """The metal 3 rectangles of the channel between the stage columns."""
    top = layout.cell("mpro4")
    stage = layout.cell("mpro_stage").cell_index()
    boxes = [i.bbox() for i in top.each_inst() if i.cell_index == stage]
    middle = sum(b.center().x for b in boxes) / len(boxes)
    left = max(b.right for b in boxes if b.center().x < middle)
    right = min(b.left for b in boxes if b.center().x > middle)
    index = layout.find_layer(*M3)
    return [s for s in top.shapes(index).each() if left < s.bbox().left and s.bbox().right < right and s.bbox().height() > 5 * s.bbox().width()]


def drop_longest_bus(layout):
    longest = max(buses(layout), key=lambda s: s.bbox().height())
    layout.cell("mpro4").shapes(layout.find_layer(*M3)).erase(longest)


def bridge_buses(layout):
    """Metal 3 across the two closest buses that overlap in height."""
    boxes = [s.bbox() for s in buses(layout)]
    pairs = [(b.left - a.right, a, b) for a in boxes for b in boxes
             if b.left > a.right and min(a.top, b.top) - max(a.bottom, b.bottom) > 1000]
    _, a, b = min(pairs, key=lambda p: p[0])
    y = (max(a.bottom, b.bottom) + min(a.top, b.top)) // 2
    layout.cell("mpro4").shapes(layout.find_layer(*M3)).insert(db.Box(a.left, y - 150, b.right, y + 150))


def forward_long(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("tile: route forward_"):
            name, value = line.split()[2:4]
            lines[index] = f"tile: route {name} {float(value) * 1.011:.3f} um"
            break
    return "\n".join(lines) + "\n"


def drop_first_main(text):
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("tile: route main_"))
    return "\n".join(lines[:first] + lines[first + 1:]) + "\n"


def main():
    real_gds = Path(sys.argv[1]) if len(sys.argv) > 1 else REAL_GDS
    real_log = Path(sys.argv[2]) if len(sys.argv) > 2 else REAL_LOG
    results = []
    with tempfile.TemporaryDirectory(prefix="route_lengths_test_") as folder:
        def expect(name, outcome, want_code, want_text, absent=None):
            code, text = outcome
            ok = code == want_code and want_text in text and not (absent and absent in text)
            detail = next((line for line in text.splitlines() if "FAIL" in line), text.strip().splitlines()[-1] if text.strip() else "no output")
            wanted = f"exit {want_code} with {want_text!r}" + (f" and without {absent!r}" if absent else "")
            results.append((ok, name, detail if ok else f"{wanted}, got exit {code}:\n{text}"))

        def expect_lengths(name, ring, want):
            got, problems = measured(folder, name, ring)
            ok = got == want and not problems
            results.append((ok, name, f"{got}" if ok else f"got {got} and {problems}, wanted {want}"))

        # lengths measured
        expect_lengths("two-segment route and its branches at their hand lengths", Ring(), LENGTHS)
        expect_lengths("stub running 0.5 um into its track, measured to the track's edge", Ring(p4_main_end=10500), LENGTHS)
        expect_lengths("two branches, bump on the first drawn: the other is shorter", Ring(loop="bump left"),
                       {**LENGTHS, "main_p4": 25250 + 2000, "forward_p4": 35830 + 2000})
        expect_lengths("two branches, bump on the second drawn: the first is shorter", Ring(loop="bump right"), LENGTHS)
        expect("small ring as printed", small(folder, "as printed"), 0, "pass, 4 routes")

        # the 1 % limit, main_p0 of 35 um: 350 nm is exactly 1 %
        for label, value, code in [("1.0 % long", 35350, 0), ("1.0 % short", 34650, 0), ("1 nm past 1 % long", 35351, 1),
                                   ("1 nm past 1 % short", 34649, 1), ("1.1 % long", 35385, 1), ("1.1 % short", 34615, 1)]:
            log = printed(LENGTHS, scale={"main_p0": value / 35000})
            expect(f"main_p0 printed {label}", small(folder, f"main_p0 {label}", log=log), code,
                   "pass, 4 routes" if code == 0 else "main_p0: the tiler's")
        one_off = printed(LENGTHS, scale={"forward_p4": 0.989})
        expect("one forward route 1.1 % off, the other agreeing", small(folder, "one forward off", log=one_off), 1,
               "forward_p4: the tiler's", absent="no forward route agrees")
        off = {"forward_p0": 1.011, "forward_p4": 0.989}
        expect("every forward route 1.1 % off", small(folder, "forward off", log=printed(LENGTHS, scale=off)), 1, "no forward route agrees")

        # inputs missing or garbled
        expect("missing GDS", small(folder, "missing gds", no_gds=True), 1, "mpro4.gds: no such file")
        expect("empty GDS", small(folder, "empty gds", gds_bytes=b""), 1, "empty file")
        expect("GDS of text", small(folder, "text gds", gds_bytes=b"not a layout\n" * 20), 1, "not a readable layout")
        expect("no top cell mpro4", small(folder, "no top", ring=Ring(top="mpro4_old")), 1, "no cell mpro4")
        expect("three stages placed", small(folder, "three stages", ring=Ring(stages=3)), 1, "3 instances of mpro_stage")
        expect("missing tiler output", small(folder, "missing log", no_log=True), 1, "mpro4.log: no such file")
        expect("tiler output without route lines", small(folder, "no routes", log="tile: wrote mpro4.gds\n"), 1, "no 'tile: route' lines")
        garbled = printed(LENGTHS).replace("tile: route main_p4 25.250 um", "tile: route main_p4 25.25 um")
        expect("route line with two decimals", small(folder, "two decimals", log=garbled), 1, "cannot read the route line")
        garbled = printed(LENGTHS).replace("tile: route main_p4 25.250 um", "tile: route main_p4 25.250")
        expect("route line without its unit", small(folder, "no unit", log=garbled), 1, "cannot read the route line")
        expect("route printed twice", small(folder, "twice", log=printed(LENGTHS, twice="main_p0")), 1, "route main_p0 printed twice")
        expect("route missing from the print", small(folder, "unprinted", log=printed(LENGTHS, skip=("forward_p4",))), 1, "forward_p4 (X0 outn to X2 fn): on the GDS")
        extra = "tile: route forward_p3 44.750 um"
        expect("route printed that the GDS lacks", small(folder, "extra", log=printed(LENGTHS, extra=extra)), 1, "forward_p3: printed by the tiler")
        expect("missing netlist", run_missing_netlist(folder), 1, "no such file")
        short_node = NETLIST.replace("X1 vdd vss p0 p4 b2 b3 b6 b7 sm1 sf1", "X1 vdd vss p0 p4 b2 b3 b6 b7 sm1")
        expect("netlist stage with a node missing", small(folder, "short node", netlist=short_node), 1, "X1 has 9 nodes")
        two_drivers = NETLIST.replace("c6 c7 sm2", "p0 c7 sm2")
        expect("netlist net with two drivers", small(folder, "two drivers", netlist=two_drivers), 1, "net p0 is driven by")
        two_mains = NETLIST.replace("X3 vdd vss d0 d1", "X3 vdd vss p0 d1")
        expect("netlist net into two main inputs", small(folder, "two mains", netlist=two_mains), 1, "net p0 drives two main inputs")
        renamed = NETLIST.replace("X3 vdd", "X4 vdd")
        expect("netlist without stage X3", small(folder, "renamed", netlist=renamed), 1, "holds stages X0 X1 X2 X4")
        expect("stage netlist without fn", run_stage_ports(folder, "vdd vss inp inn fp outp outn sm sf"), 1, "mpro_stage has no port fn")
        expect("layout in 5 nm units", small(folder, "dbu", ring=Ring(dbu=0.005)), 1, "database unit 0.005 um")
        expect("via placed as an array", small(folder, "array", ring=Ring(via_array=True)), 1, "an array instance")
        expect("polygon on metal 3", small(folder, "polygon", ring=Ring(polygon=True)), 1, "a polygon on metal 3")

        # layouts that are wrong
        expect("forward branch of p0 cut", small(folder, "cut", ring=Ring(cut_p0=True)), 1, "forward_p0 (X0 outp to X2 fp): no path")
        expect("second via on X0 outp", small(folder, "second start", ring=Ring(second_start=True)), 1, "2 vias on X0 outp")
        expect("p0 and p4 joined on metal 3", small(folder, "bridge", ring=Ring(bridge=True)), 1, "touching metal joins p0 and p4")
        expect("p4 on the stage's unlabelled metal 4", small(folder, "plate", ring=Ring(on_plate=True)), 1, "X0 unlabelled metal 4")
        expect("p0's route labelled p4", small(folder, "label", ring=Ring(p0_label="p4")), 1, "touching metal joins p0 and p4")

        # mpro4 itself and copies with planted faults
        expect("mpro4 as tiled", real(folder, "mpro4", real_gds, real_log), 0, "pass, 16 routes")
        expect("mpro4 with its longest bus segment removed", real(folder, "mpro4 no bus", real_gds, real_log, edit_gds=drop_longest_bus), 1, "no path")
        expect("mpro4 with two buses bridged", real(folder, "mpro4 bridged", real_gds, real_log, edit_gds=bridge_buses), 1, "touching metal joins")
        expect("mpro4 with a forward route printed 1.1 % long", real(folder, "mpro4 long", real_gds, real_log, edit_log=forward_long), 1, "differ by more than 1 %")
        expect("mpro4 with a main route missing from the print", real(folder, "mpro4 unprinted", real_gds, real_log, edit_log=drop_first_main), 1, "not printed by the tiler")

    failed = 0
    for ok, name, detail in results:
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
    print(f"route_lengths_test: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


def run_stage_ports(folder, ports):
    case = Case(folder, "stage ports")
    Ring().write(case.gds)
    case.log.write_text(printed(LENGTHS))
    (case.folder / "mpro_stage.spice").write_text(f".subckt mpro_stage {ports}\n.ends\n")
    return case.check()


def run_missing_netlist(folder):
    case = Case(folder, "missing netlist")
    Ring().write(case.gds)
    case.log.write_text(printed(LENGTHS))
    case.netlist.unlink()
    return case.check()


if __name__ == "__main__":
    sys.exit(main())
