#!/usr/bin/env python3
"""The routes' load on each phase node in the wanted mode: extracted mpro4 against the ring of extracted leaves."""
import math
import re
import sys
from pathlib import Path

import numpy as np

BLOCK = "mpro4"
STAGE = "mpro_stage"
RING = "mpro4"
STAGES = 4
PHASES = tuple(f"p{k}" for k in range(8))
FF = 1e-15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A trailing "f" after the scale is taken as the farad unit (1ff, 2pf) and anything else is
# refused, although ngspice would ignore it, because a stray letter usually means a garbled line.
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")

INLINE_COMMENT = re.compile(r"\s[$;].*$")
ESTIMATE = re.compile(r"^tile: (p\d+) route estimate (\d+\.\d+) fF \(")


class RouteCapError(Exception):
    pass


class Subckt:
    def __init__(self, name, path, line):
        self.name = name
        self.path = path
        self.line = line
        self.ports = []
        self.capacitors = []
        self.instances = []


# ---------------------------------------------------------------- netlists

def value_of(text):
    """A SPICE number in farads: plain, with an exponent or with a scale suffix."""
    match = VALUE.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_text(path):
    """The text of a file that must exist and hold something."""
    path = Path(path)
    if not path.is_file():
        raise RouteCapError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise RouteCapError(f"{path}: empty file")
    return path, text


def logical_lines(path):
    """(line number, text) of every statement, continuation lines joined and comments dropped."""
    path, text = read_text(path)
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RouteCapError(f"{path}:{number}: continuation line with nothing to continue")
            start, joined = lines[-1]
            lines[-1] = (start, joined + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_subckt(path, name):
    """The named subckt of a netlist: its ports, capacitors and instances."""
    path = Path(path)
    lines = logical_lines(path)
    defined = set()
    for _, line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1:
            defined.add(fields[1])

    found = None
    inside = None
    for number, line in lines:
        fields = line.lower().split()
        keyword = fields[0]
        if keyword == ".subckt":
            if inside:
                raise RouteCapError(f"{path}:{number}: .subckt inside {inside.name}")
            if len(fields) < 2:
                raise RouteCapError(f"{path}:{number}: .subckt without a name")
            inside = Subckt(fields[1], path, number)
            inside.ports = [port for port in fields[2:] if "=" not in port]
            continue
        if keyword == ".ends":
            if not inside:
                raise RouteCapError(f"{path}:{number}: .ends outside a subckt")
            if inside.name == name:
                if found:
                    raise RouteCapError(f"{path}:{number}: subckt {name} defined twice")
                found = inside
            inside = None
            continue
        if not inside or inside.name != name:
            continue
        if keyword.startswith("c"):
            value = value_of(fields[3]) if len(fields) == 4 else None
            if value is None:
                raise RouteCapError(f"{path}:{number}: cannot read capacitor line: {line}")
            inside.capacitors.append((fields[0], fields[1], fields[2], value, number))
        elif keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise RouteCapError(f"{path}:{number}: cannot read instance line: {line}")
            inside.instances.append((fields[0], nodes[:-1], nodes[-1], number))
    if inside:
        raise RouteCapError(f"{path}:{inside.line}: subckt {inside.name} has no .ends")
    if not found:
        raise RouteCapError(f"{path}: no subckt {name}")

    # Capacitors inside a subckt instance would be missed, so the block must be flat.
    for instance, _, cell, number in found.instances:
        if cell in defined:
            raise RouteCapError(f"{path}:{number}: {instance} instantiates subckt {cell}, so {name} is not flat")
    return found


# ---------------------------------------------------------------- loads

def weight(node, other):
    """How many times a capacitor from node to other loads node in the wanted mode."""
    if other not in PHASES:
        return 1.0
    steps = PHASES.index(node) - PHASES.index(other)
    return 1.0 - math.cos(math.radians(45.0 * steps))


def loads(capacitors):
    """Load in farads on every phase net from (a, b, value) capacitors."""
    load = dict.fromkeys(PHASES, 0.0)
    for a, b, value in capacitors:
        if a == b:
            continue
        for node, other in ((a, b), (b, a)):
            if node in PHASES:
                load[node] += weight(node, other) * value
    return load


def block_capacitors(block):
    """The block's capacitors; every phase net must be a port and reach at least one."""
    reached = {net for _, a, b, _, _ in block.capacitors if a != b for net in (a, b)}
    for net in PHASES:
        if net not in block.ports:
            raise RouteCapError(f"{block.path}:{block.line}: phase net {net} is not a port of {block.name}")
        if net not in reached:
            raise RouteCapError(f"{block.path}:{block.line}: phase net {net} has no capacitor in {block.name}")
    return [(a, b, value) for _, a, b, value, _ in block.capacitors]


def ring_capacitors(stage, ring):
    """(instance, name, a, b, value) for every stage capacitor in every stage of the ring, on the
    ring's nets. Stage nets that are not ports become instance-local nets."""
    instances = [entry for entry in ring.instances if entry[2] == stage.name]
    if len(instances) != STAGES:
        raise RouteCapError(f"{ring.path}:{ring.line}: {ring.name} has {len(instances)} {stage.name} instances, not {STAGES}")
    reached = set()
    renamed = []
    for instance, nodes, _, number in instances:
        if len(nodes) != len(stage.ports):
            raise RouteCapError(f"{ring.path}:{number}: {instance} has {len(nodes)} nets, {stage.name} has {len(stage.ports)} ports")
        net_of = dict(zip(stage.ports, nodes))
        reached.update(nodes)
        for name, a, b, value, _ in stage.capacitors:
            ring_a = net_of.get(a, f"{instance}/{a}")
            ring_b = net_of.get(b, f"{instance}/{b}")
            if ring_a != ring_b:
                renamed.append((instance, name, ring_a, ring_b, value))
    for net in PHASES:
        if net not in reached:
            raise RouteCapError(f"{ring.path}:{ring.line}: phase net {net} reaches no {stage.name} instance")
    return renamed


def read_estimates(path):
    """The tiler's route estimate per phase net, in fF."""
    path, text = read_text(path)
    estimates = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "route estimate" not in line:
            continue
        match = ESTIMATE.match(line)
        if not match or match.group(1) not in PHASES:
            raise RouteCapError(f"{path}:{number}: cannot read route estimate line: {line}")
        net = match.group(1)
        if net in estimates:
            raise RouteCapError(f"{path}:{number}: second route estimate for {net}")
        estimates[net] = float(match.group(2))
    missing = [net for net in PHASES if net not in estimates]
    if missing:
        raise RouteCapError(f"{path}: no route estimate for {' '.join(missing)}")
    return estimates


def spread(values):
    """Mean, then (net, value) of the least and of the greatest."""
    nets = list(values)
    numbers = np.array([values[net] for net in nets])
    least = int(np.argmin(numbers))
    greatest = int(np.argmax(numbers))
    return float(numbers.mean()), (nets[least], float(numbers[least])), (nets[greatest], float(numbers[greatest]))


# ---------------------------------------------------------------- report

def compare(block_path, stage_path, ring_path, log_path=None):
    """Rows per phase net in fF: leaf ring, block, c_route and, with a log, estimate and ratio."""
    block = read_subckt(block_path, BLOCK)
    stage = read_subckt(stage_path, STAGE)
    ring = read_subckt(ring_path, RING)
    block_load = loads(block_capacitors(block))
    leaf_load = loads((a, b, value) for _, _, a, b, value in ring_capacitors(stage, ring))
    estimates = read_estimates(log_path) if log_path else None

    rows = {}
    for net in PHASES:
        row = {"leaf": leaf_load[net] / FF, "block": block_load[net] / FF}
        row["route"] = row["block"] - row["leaf"]
        if estimates:
            row["estimate"] = estimates[net]
            row["ratio"] = estimates[net] / row["route"] if row["route"] > 0 else None
        rows[net] = row
    return rows


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: route_cap.py BLOCK.spice STAGE.spice cells/mpro4.spice [TILE.log]", file=sys.stderr)
        return 1
    try:
        rows = compare(*argv[1:])
    except RouteCapError as error:
        print(f"route_cap: error: {error}", file=sys.stderr)
        return 1

    with_log = len(argv) == 5
    header = f"{'net':4} {'leaf ring fF':>12} {'block fF':>9} {'c_route fF':>10}"
    if with_log:
        header += f" {'estimate fF':>11} {'est/c_route':>11}"
    print(header)
    for net, row in rows.items():
        line = f"{net:4} {row['leaf']:12.3f} {row['block']:9.3f} {row['route']:10.3f}"
        if with_log:
            ratio = f"{row['ratio']:11.3f}" if row["ratio"] is not None else f"{'-':>11}"
            line += f" {row['estimate']:11.2f} {ratio}"
        print(line)
    mean, (least_net, least), (greatest_net, greatest) = spread({net: row["route"] for net, row in rows.items()})
    print(f"c_route mean {mean:.3f} fF, least {least:.3f} fF ({least_net}), greatest {greatest:.3f} fF ({greatest_net})")

    # A block that loads a phase node no more than the leaves do means the extraction lost
    # capacitance or the wrong netlists were given, so there is no route figure to hold.
    short = [net for net, row in rows.items() if row["route"] <= 0]
    if short:
        print(f"route_cap: error: c_route is not positive on {' '.join(short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
