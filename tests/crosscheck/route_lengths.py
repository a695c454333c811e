#!/usr/bin/env python3
"""veering tile's printed route lengths against our own measurement of mpro4's GDS."""
import argparse
import heapq
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "mpro4.spice"

TOP = "mpro4"
STAGE = "mpro_stage"
VIAS = ("mpro_via1", "mpro_via2", "mpro_via3")
DBU_UM = 0.001

# metal n: (drawing, label)
METALS = {1: ((68, 20), (68, 5)), 2: ((69, 20), (69, 5)), 3: ((70, 20), (70, 5)), 4: ((71, 20), (71, 5))}
ROUTE_METALS = (2, 3, 4)
TRACK_METAL = 2

KINDS = {"inp": "main", "inn": "main", "fp": "forward", "fn": "forward"}
OUTPUTS = ("outp", "outn")

# the floorplan's quad: S0 top left, S1 top right, S2 bottom right, S3 bottom left
QUAD = {"X0": ("left", "top"), "X1": ("right", "top"), "X2": ("right", "bottom"), "X3": ("left", "bottom")}

# a route of the tiler's and our measurement of it must agree within 1 %
LIMIT_PERCENT = 1

ROUTE_LINE = re.compile(r"^tile: route (\S+) (\d+\.\d{3}) um$")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_printed(path):
    """The tiler's 'tile: route NAME LENGTH um' lines, as name -> nm."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    printed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("tile: route "):
            continue
        match = ROUTE_LINE.match(line)
        if not match:
            raise CheckError(f"{path} line {number}: cannot read the route line {line!r}")
        name, length = match.group(1), match.group(2)
        if name in printed:
            raise CheckError(f"{path} line {number}: route {name} printed twice")
        whole, fraction = length.split(".")
        printed[name] = int(whole) * 1000 + int(fraction)
    if not printed:
        raise CheckError(f"{path}: no 'tile: route' lines")
    return printed


def spice_lines(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def stage_ports(path):
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == STAGE:
            ports = words[2:]
            missing = [p for p in list(KINDS) + list(OUTPUTS) if p not in ports]
            if missing:
                raise CheckError(f"{path}: {STAGE} has no port {' '.join(missing)}")
            return ports
    raise CheckError(f"{path}: no .subckt {STAGE}")


def read_routes(netlist, stage_netlist):
    """Every stage input driven by a stage output: (name, net, source, output, destination, input)."""
    ports = stage_ports(stage_netlist)
    stages = {}
    inside = False
    for line in spice_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == TOP:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and words[-1] == STAGE:
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise CheckError(f"{netlist}: {words[0]} has {len(nodes)} nodes, {STAGE} has {len(ports)} ports")
            stages[words[0]] = dict(zip(ports, nodes))
    if sorted(stages) != sorted(QUAD):
        raise CheckError(f"{netlist}: {TOP} holds stages {' '.join(sorted(stages)) or 'none'}, the floorplan places {' '.join(sorted(QUAD))}")

    drivers = {}
    for name, pins in sorted(stages.items()):
        for output in OUTPUTS:
            net = pins[output]
            if net in drivers:
                raise CheckError(f"{netlist}: net {net} is driven by {drivers[net][0]} {drivers[net][1]} and {name} {output}")
            drivers[net] = (name, output)
    routes = []
    for name, pins in sorted(stages.items()):
        for pin, kind in KINDS.items():
            net = pins[pin]
            if net in drivers:
                routes.append((f"{kind}_{net}", net, *drivers[net], name, pin))
    names = [r[0] for r in routes]
    for route in names:
        if names.count(route) > 1:
            raise CheckError(f"{netlist}: net {route.split('_', 1)[1]} drives two {route.split('_')[0]} inputs")
    return routes, stages


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, the tiler draws in {DBU_UM} um")
    top = layout.cell(TOP)
    if top is None:
        raise CheckError(f"{path}: no cell {TOP}")
    return layout, top


# ---------------------------------------------------------------- geometry
# Every coordinate is doubled (half-nm), so that centrelines of rectangles of any width
# stay on integers.

DOUBLE = db.ICplxTrans(2.0)


def layer_index(layout, pair):
    return layout.find_layer(*pair)


def instance_trans(instance, what):
    if instance.is_regular_array():
        raise CheckError(f"{what}: an array instance, the tiler places single instances")
    trans = instance.cplx_trans
    if abs(trans.mag - 1.0) > 1e-12 or not trans.is_ortho():
        raise CheckError(f"{what}: placed with {trans}, the tiler only mirrors")
    return DOUBLE * db.ICplxTrans(trans)


def top_rectangles(layout, top, metal):
    """The top cell's own rectangles on one metal, doubled."""
    index = layer_index(layout, METALS[metal][0])
    boxes = []
    if index is None:
        return boxes
    for shape in top.shapes(index).each():
        if shape.is_box():
            box = shape.box
        elif shape.is_polygon() and shape.polygon.is_box():
            box = shape.polygon.bbox()
        elif shape.is_text():
            continue
        else:
            raise CheckError(f"{TOP}: a {'path' if shape.is_path() else 'polygon'} on metal {metal} ({shape}), the tiler draws rectangles")
        boxes.append(box.transformed(DOUBLE))
    return boxes


def centreline(box):
    """A rectangle shrunk by half its width at both ends of its long axis: (axis, fixed, low, high)."""
    if box.width() >= box.height():
        half = box.height() // 2
        return ("h", box.center().y, box.left + half, box.right - half)
    half = box.width() // 2
    return ("v", box.center().x, box.bottom + half, box.top - half)


def on_segment(segment, point):
    axis, fixed, low, high = segment
    x, y = point
    if axis == "h":
        return y == fixed and low <= x <= high
    return x == fixed and low <= y <= high


def crossing(a, b):
    """Where two centrelines meet, as a list of points."""
    if a[0] == b[0]:
        if a[1] != b[1] or a[3] < b[2] or b[3] < a[2]:
            return []
        ends = [max(a[2], b[2]), min(a[3], b[3])]
        return [(e, a[1]) if a[0] == "h" else (a[1], e) for e in ends]
    h, v = (a, b) if a[0] == "h" else (b, a)
    if h[2] <= v[1] <= h[3] and v[2] <= h[1] <= v[3]:
        return [(v[1], h[1])]
    return []


def polygon_edges(polygon):
    edges = []
    for edge in polygon.each_edge():
        if edge.dx() and edge.dy():
            raise CheckError(f"{polygon}: a track edge that is not Manhattan")
        low, high = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        if edge.dy() == 0:
            edges.append(("h", low[1], low[0], high[0]))
        else:
            edges.append(("v", low[0], low[1], high[1]))
    return edges


def leaf_polygon(layout, cell, pin):
    """The leaf's merged metal polygon under the label `pin`, in the leaf's frame."""
    for metal, (drawing, label) in METALS.items():
        label_index = layer_index(layout, label)
        if label_index is None:
            continue
        for shape in cell.shapes(label_index).each():
            if not shape.is_text() or shape.text.string != pin:
                continue
            at = shape.text.trans.disp
            index = layer_index(layout, drawing)
            if index is None:
                raise CheckError(f"{cell.name}: label {pin} on metal {metal}, which holds no shapes")
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
            for polygon in region.each():
                if polygon.inside(db.Point(at.x, at.y)):
                    return metal, polygon
            raise CheckError(f"{cell.name}: no metal {metal} under the label {pin} at {at}")
    raise CheckError(f"{cell.name}: no pin label {pin}")


def via_layers(layout, cell):
    metals = []
    for metal, (drawing, _) in METALS.items():
        index = layer_index(layout, drawing)
        if index is not None and not cell.bbox_per_layer(index).empty():
            metals.append(metal)
    if len(metals) != 2:
        raise CheckError(f"{cell.name}: a via cell on metals {metals}, a via joins two")
    return metals


# ---------------------------------------------------------------- the quad

def stage_instances(layout, top):
    stage = layout.cell(STAGE)
    if stage is None:
        raise CheckError(f"{TOP}: no cell {STAGE}")
    found = [i for i in top.each_inst() if i.cell_index == stage.cell_index()]
    if len(found) != len(QUAD):
        raise CheckError(f"{TOP}: {len(found)} instances of {STAGE}, the floorplan places {len(QUAD)}")
    centres = [i.bbox().center() for i in found]
    xs = sorted({c.x for c in centres})
    ys = sorted({c.y for c in centres})
    if len(xs) != 2 or len(ys) != 2:
        raise CheckError(f"{TOP}: the {STAGE} instances do not form a 2 x 2 quad ({', '.join(str(c) for c in centres)})")
    by_quadrant = {}
    for instance, centre in zip(found, centres):
        where = ("left" if centre.x == xs[0] else "right", "bottom" if centre.y == ys[0] else "top")
        if where in by_quadrant:
            raise CheckError(f"{TOP}: two {STAGE} instances at the {where[1]} {where[0]}")
        by_quadrant[where] = instance
    return {name: instance_trans(by_quadrant[where], f"{STAGE} {name}") for name, where in QUAD.items()}, stage


def vias(layout, top):
    """Every via instance: (centre, metals, pad boxes as (metal, box))."""
    out = []
    for name in VIAS:
        cell = layout.cell(name)
        if cell is None:
            continue
        metals = via_layers(layout, cell)
        for instance in top.each_inst():
            if instance.cell_index != cell.cell_index():
                continue
            trans = instance_trans(instance, name)
            centre = cell.bbox().transformed(trans).center()
            pads = []
            for metal in metals:
                shapes = cell.begin_shapes_rec(layer_index(layout, METALS[metal][0]))
                while not shapes.at_end():
                    pads.append((metal, shapes.shape().bbox().transformed(trans * db.ICplxTrans(shapes.trans()))))
                    shapes.next()
            out.append(((centre.x, centre.y), metals, pads))
    return out


# ---------------------------------------------------------------- length graph

class Graph:
    def __init__(self):
        self.edges = {}

    def join(self, a, b, length):
        self.edges.setdefault(a, []).append((b, length))
        self.edges.setdefault(b, []).append((a, length))

    def distances(self, starts):
        best = {s: 0 for s in starts}
        queue = [(0, s) for s in starts]
        heapq.heapify(queue)
        while queue:
            distance, node = heapq.heappop(queue)
            if distance > best.get(node, distance):
                continue
            for other, length in self.edges.get(node, []):
                if distance + length < best.get(other, distance + length + 1):
                    best[other] = distance + length
                    heapq.heappush(queue, (distance + length, other))
        return best


def build_graph(segments, via_list, tracks):
    """Nodes (metal, x, y) at every end, crossing, via centre and track boundary point."""
    graph = Graph()
    points = {metal: set() for metal in segments}
    for metal, lines in segments.items():
        for segment in lines:
            axis, fixed, low, high = segment
            points[metal].update([(low, fixed), (high, fixed)] if axis == "h" else [(fixed, low), (fixed, high)])
        for index, a in enumerate(lines):
            for b in lines[index + 1:]:
                points[metal].update(crossing(a, b))
    for centre, metals, _ in via_list:
        for metal in metals:
            if metal in points:
                points[metal].add(centre)
    for polygon in tracks:
        edges = polygon_edges(polygon)
        for segment in segments[TRACK_METAL]:
            for edge in edges:
                points[TRACK_METAL].update(crossing(segment, edge))

    for metal, lines in segments.items():
        for segment in lines:
            axis = 0 if segment[0] == "h" else 1
            along = sorted((p for p in points[metal] if on_segment(segment, p)), key=lambda p: p[axis])
            for a, b in zip(along, along[1:]):
                graph.join((metal, *a), (metal, *b), abs(b[axis] - a[axis]))
    for centre, metals, _ in via_list:
        for a, b in zip(metals, metals[1:]):
            graph.join((a, *centre), (b, *centre), 0)
    return graph, points


# ---------------------------------------------------------------- touching metal

class Groups:
    def __init__(self):
        self.parent = []
        self.names = []

    def add(self, name=None):
        self.parent.append(len(self.parent))
        self.names.append(name)
        return len(self.parent) - 1

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def touching_nets(layout, top, placed, stage_cell, stages, via_list, phase_nets):
    """Groups of touching top-cell metal, via pads and the stages' own metal, and the net names
    each group carries; returns a message for every group that joins a phase net to anything else."""
    groups = Groups()
    boxes = {metal: [] for metal in METALS}
    for metal in METALS:
        for box in top_rectangles(layout, top, metal):
            boxes[metal].append((box, groups.add()))
    for _, _, pads in via_list:
        item = groups.add()
        for metal, box in pads:
            boxes[metal].append((box, item))

    # each stage's metal, merged, named by the netlist where a pin label sits on it
    for name, trans in placed.items():
        for metal in ROUTE_METALS:
            drawing, label = METALS[metal]
            index = layer_index(layout, drawing)
            if index is None:
                continue
            region = db.Region(stage_cell.begin_shapes_rec(index))
            region.merge()
            label_index = layer_index(layout, label)
            labels = []
            if label_index is not None:
                labels = [(s.text.string, s.text.trans.disp) for s in stage_cell.shapes(label_index).each() if s.is_text()]
            for polygon in region.each():
                nets = sorted({stages[name].get(pin, f"{name} {pin}") for pin, at in labels if polygon.inside(db.Point(at.x, at.y))})
                item = groups.add(nets[0] if nets else f"{name} unlabelled metal {metal} at {polygon.bbox()}")
                for net in nets[1:]:
                    groups.union(groups.add(net), item)
                for piece in polygon.transformed(trans).decompose_trapezoids():
                    boxes[metal].append((piece.bbox(), item))

    for metal, (_, label) in METALS.items():
        label_index = layer_index(layout, label)
        if label_index is None:
            continue
        for shape in top.shapes(label_index).each():
            if not shape.is_text():
                continue
            at = shape.text.trans.disp * 2
            item = groups.add(shape.text.string)
            for box, other in boxes[metal]:
                if box.contains(db.Point(at.x, at.y)):
                    groups.union(item, other)

    for metal, items in boxes.items():
        items.sort(key=lambda entry: entry[0].left)
        for index, (box, item) in enumerate(items):
            for other_box, other in items[index + 1:]:
                if other_box.left > box.right:
                    break
                if box.touches(other_box):
                    groups.union(item, other)

    carried = {}
    for item, name in enumerate(groups.names):
        if name is not None:
            carried.setdefault(groups.find(item), set()).add(name)
    problems = []
    for names in carried.values():
        if len(names) > 1 and names & phase_nets:
            problems.append(f"touching metal joins {' and '.join(sorted(names))}")
    return sorted(problems)


# ---------------------------------------------------------------- the check

def measure(gds, netlist, stage_netlist):
    """Each route's length on the GDS in half-nm (None where no path joins its ends), and the
    touching-metal problems."""
    routes, stages = read_routes(netlist, stage_netlist)
    layout, top = read_layout(gds)
    placed, stage_cell = stage_instances(layout, top)
    via_list = vias(layout, top)

    segments = {metal: [centreline(box) for box in top_rectangles(layout, top, metal)] for metal in ROUTE_METALS}
    tracks = {}
    for name, trans in placed.items():
        for pin in list(KINDS) + list(OUTPUTS):
            metal, polygon = leaf_polygon(layout, stage_cell, pin)
            want = TRACK_METAL if pin in KINDS else None
            if want is not None and metal != want:
                raise CheckError(f"{STAGE}: input {pin} is labelled on metal {metal}, the routes end on metal {want}")
            tracks[(name, pin)] = (metal, polygon.transformed(trans))
    graph, points = build_graph(segments, via_list, [p for (_, pin), (_, p) in tracks.items() if pin in KINDS])

    measured = {}
    for name, net, source, output, destination, pin in routes:
        metal, stub = tracks[(source, output)]
        starts = [c for c, metals, _ in via_list if metal in metals and stub.inside(db.Point(*c))]
        if len(starts) != 1:
            raise CheckError(f"{name}: {len(starts)} vias on {source} {output}, the route starts at one")
        centre = starts[0]
        via_metals = next(m for c, m, _ in via_list if c == centre)
        distances = graph.distances([(m, *centre) for m in via_metals])
        _, track = tracks[(destination, pin)]
        reached = [distances[(TRACK_METAL, *p)] for p in points[TRACK_METAL]
                   if (TRACK_METAL, *p) in distances and track.inside(db.Point(*p))]
        measured[name] = (min(reached) if reached else None, source, output, destination, pin)

    phase_nets = {r[1] for r in routes}
    problems = touching_nets(layout, top, placed, stage_cell, stages, via_list, phase_nets)
    return measured, problems


def um(nm):
    return f"{nm / 1000:.3f}"


def compare(measured, printed, problems):
    """Report lines and failures."""
    lines, failures = [], []
    agreeing = {}
    for name in sorted(measured, key=lambda n: (n.split("_")[0] != "main", n)):
        half_nm, source, output, destination, pin = measured[name]
        kind = name.split("_")[0]
        agreeing.setdefault(kind, 0)
        what = f"{name} ({source} {output} to {destination} {pin})"
        if half_nm is None:
            failures.append(f"{what}: no path on the GDS's metal from the source via to the input track")
            continue
        if name not in printed:
            failures.append(f"{what}: on the GDS ({half_nm / 2000:.4f} um), not printed by the tiler")
            continue
        difference = 2 * printed[name] - half_nm
        percent = 100 * difference / half_nm
        lines.append(f"{what}: tiler {um(printed[name])} um, GDS {half_nm / 2000:.4f} um, tiler - GDS {difference / 2000:+.4f} um ({percent:+.3f} %)")
        if 100 * abs(difference) <= LIMIT_PERCENT * half_nm:
            agreeing[kind] += 1
        else:
            failures.append(f"{name}: the tiler's {um(printed[name])} um and the GDS's {half_nm / 2000:.4f} um differ by more than {LIMIT_PERCENT} %")
    for name in sorted(set(printed) - set(measured)):
        failures.append(f"{name}: printed by the tiler ({um(printed[name])} um), no such route on the GDS")
    for kind in ("main", "forward"):
        if agreeing.get(kind, 0) == 0:
            failures.append(f"no {kind} route agrees within {LIMIT_PERCENT} %")
    failures.extend(problems)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="mpro4 GDS written by veering tile")
    parser.add_argument("log", help="veering tile's output for that GDS")
    parser.add_argument("--netlist", default=str(NETLIST), help="mpro4's netlist")
    parser.add_argument("--stage-netlist", help="the stage's netlist (default: mpro_stage.spice beside --netlist)")
    args = parser.parse_args(argv)
    stage_netlist = args.stage_netlist or str(Path(args.netlist).with_name(f"{STAGE}.spice"))
    try:
        printed = read_printed(args.log)
        measured, problems = measure(args.gds, args.netlist, stage_netlist)
    except CheckError as error:
        print(f"route_lengths: FAIL {error}")
        return 1
    lines, failures = compare(measured, printed, problems)
    for line in lines:
        print(f"route_lengths: {line}")
    for failure in failures:
        print(f"route_lengths: FAIL {failure}")
    if failures:
        return 1
    print(f"route_lengths: pass, {len(lines)} routes within {LIMIT_PERCENT} % of the tiler's lengths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
