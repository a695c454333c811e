#!/usr/bin/env python3
"""The routes' load on each phase node in the wanted mode, and the equal-load check of the phase nets."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

BLOCK = "mpro4"
STAGE = "mpro_stage"
RING = "mpro4"
STAGES = 4
PHASES = tuple(f"p{k}" for k in range(8))
FF = 1e-15
KIT_PREFIX = "sky130_fd_pr__"

# greatest deviation of a phase net's load from the mean of the eight
PHASE_LOAD_LIMIT = 0.02

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A trailing "f" after the scale is taken as the farad unit (1ff, 2pf) and anything else is
# refused, although ngspice would ignore it, because a stray letter usually means a garbled line.
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")

INLINE_COMMENT = re.compile(r"\s[$;].*$")
ESTIMATE = re.compile(r"^tile: (p\d+) route estimate (\d+\.\d+) fF \(")


class RouteLoadError(Exception):
    pass


class UsageError(RouteLoadError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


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
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    return value if math.isfinite(value) else None


def read_text(path):
    """The text of a file that must exist and hold something."""
    path = Path(path)
    if not path.is_file():
        raise RouteLoadError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise RouteLoadError(f"{path}: empty file")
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
                raise RouteLoadError(f"{path}:{number}: continuation line with nothing to continue")
            start, joined = lines[-1]
            lines[-1] = (start, joined + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_subckt(path, name, flat=True):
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
                raise RouteLoadError(f"{path}:{number}: .subckt inside {inside.name}")
            if len(fields) < 2:
                raise RouteLoadError(f"{path}:{number}: .subckt without a name")
            inside = Subckt(fields[1], path, number)
            inside.ports = [port for port in fields[2:] if "=" not in port]
            continue
        if keyword == ".ends":
            if not inside:
                raise RouteLoadError(f"{path}:{number}: .ends outside a subckt")
            if inside.name == name:
                if found:
                    raise RouteLoadError(f"{path}:{number}: subckt {name} defined twice")
                found = inside
            inside = None
            continue
        if not inside or inside.name != name:
            continue
        if keyword.startswith("c"):
            value = value_of(fields[3]) if len(fields) == 4 else None
            if value is None:
                raise RouteLoadError(f"{path}:{number}: cannot read capacitor line: {line}")
            inside.capacitors.append((fields[0], fields[1], fields[2], value, number))
        elif keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise RouteLoadError(f"{path}:{number}: cannot read instance line: {line}")
            inside.instances.append((fields[0], nodes[:-1], nodes[-1], number))
    if inside:
        raise RouteLoadError(f"{path}:{inside.line}: subckt {inside.name} has no .ends")
    if not found:
        raise RouteLoadError(f"{path}: no subckt {name}")

    # Capacitors inside a subckt instance would be missed, so an extracted cell must be flat.
    # Every instance must also be a kit device, because a leaf defined in another file would
    # otherwise pass for one.
    if flat:
        for instance, _, cell, number in found.instances:
            if cell in defined:
                raise RouteLoadError(f"{path}:{number}: {instance} instantiates subckt {cell}, so {name} is not flat")
            if not cell.startswith(KIT_PREFIX):
                raise RouteLoadError(f"{path}:{number}: {instance} instantiates {cell}, not a kit device, so {name} is not flat")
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
            raise RouteLoadError(f"{block.path}:{block.line}: phase net {net} is not a port of {block.name}")
        if net not in reached:
            raise RouteLoadError(f"{block.path}:{block.line}: phase net {net} has no capacitor in {block.name}")
    return [(a, b, value) for _, a, b, value, _ in block.capacitors]


def ring_capacitors(stage, ring):
    """(instance, name, a, b, value) for every stage capacitor in every stage of the ring, on the
    ring's nets. Stage nets that are not ports become instance-local nets."""
    instances = [entry for entry in ring.instances if entry[2] == stage.name]
    if len(instances) != STAGES:
        raise RouteLoadError(f"{ring.path}:{ring.line}: {ring.name} has {len(instances)} {stage.name} instances, not {STAGES}")
    reached = set()
    renamed = []
    for instance, nodes, _, number in instances:
        if len(nodes) != len(stage.ports):
            raise RouteLoadError(f"{ring.path}:{number}: {instance} has {len(nodes)} nets, {stage.name} has {len(stage.ports)} ports")
        net_of = dict(zip(stage.ports, nodes))
        reached.update(nodes)
        for name, a, b, value, _ in stage.capacitors:
            ring_a = net_of.get(a, f"{instance}/{a}")
            ring_b = net_of.get(b, f"{instance}/{b}")
            if ring_a != ring_b:
                renamed.append((instance, name, ring_a, ring_b, value))
    for net in PHASES:
        if net not in reached:
            raise RouteLoadError(f"{ring.path}:{ring.line}: phase net {net} reaches no {stage.name} instance")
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
            raise RouteLoadError(f"{path}:{number}: cannot read route estimate line: {line}")
        net = match.group(1)
        if net in estimates:
            raise RouteLoadError(f"{path}:{number}: second route estimate for {net}")
        estimates[net] = float(match.group(2))
    missing = [net for net in PHASES if net not in estimates]
    if missing:
        raise RouteLoadError(f"{path}: no route estimate for {' '.join(missing)}")
    return estimates


def spread(values):
    """Mean, then (net, value) of the least and of the greatest."""
    mean = sum(values.values()) / len(values)
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return mean, (least, values[least]), (greatest, values[greatest])


def deviations(values, source):
    """Each net's deviation from the mean as a fraction, and the nets past the limit."""
    mean = sum(values.values()) / len(values)
    if not mean > 0:
        raise RouteLoadError(f"{source}: mean phase load {mean:.3f} fF is not positive")
    deviation = {net: (value - mean) / mean for net, value in values.items()}
    outside = [net for net in values if abs(deviation[net]) > PHASE_LOAD_LIMIT]
    return deviation, outside


def phase_loads(block_path):
    """Weighted load of every phase net in the flat block, in fF."""
    block = read_subckt(block_path, BLOCK)
    return {net: value / FF for net, value in loads(block_capacitors(block)).items()}


# ---------------------------------------------------------------- report

def compare(block_path, stage_path, ring_path, log_path=None):
    """Rows per phase net in fF: leaf ring, block, c_route and, with a log, estimate and ratio."""
    block = read_subckt(block_path, BLOCK)
    stage = read_subckt(stage_path, STAGE)
    ring = read_subckt(ring_path, RING, flat=False)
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


def write_route_load(path, rows, block_path, stage_path, ring_path):
    """The mean and per-net route load as TOML for the sizer."""
    routes = {net: row["route"] for net, row in rows.items()}
    mean = sum(routes.values()) / len(routes)
    lines = [
        f"# generated by layout/route_load.py from {block_path} against {stage_path} joined as {ring_path}; do not edit",
        f"c_route_ff = {mean:.3f}",
        "",
        "[per_net]",
    ] + [f"{net} = {value:.3f}" for net, value in routes.items()]

    # Written beside the target and renamed, so an interrupted run leaves no half file.
    path = Path(path)
    temporary = path.with_name(f".{path.name}.part")
    try:
        temporary.write_text("\n".join(lines) + "\n")
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise RouteLoadError(f"{path}: cannot write: {error.strerror or error}")


def print_rows(rows):
    with_log = "estimate" in rows[PHASES[0]]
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


def route_load(netlists, write_path, mean_only):
    rows = compare(*netlists)
    if not mean_only:
        print_rows(rows)

    # A block that loads a phase node no more than the leaves do means the extraction lost
    # capacitance or the wrong netlists were given, so there is no route figure to hold.
    short = [net for net, row in rows.items() if row["route"] <= 0]
    if short:
        raise RouteLoadError(f"c_route is not positive on {' '.join(short)}")

    if write_path:
        write_route_load(write_path, rows, *netlists[:3])
        if not mean_only:
            print(f"wrote {write_path}")
    if mean_only:
        print(f"{sum(row['route'] for row in rows.values()) / len(rows):.3f}")
    return 0


def check_phase_loads(block_path):
    values = phase_loads(block_path)
    deviation, outside = deviations(values, block_path)
    print(f"{'net':4} {'block fF':>9} {'deviation %':>11}")
    for net, value in values.items():
        print(f"{net:4} {value:9.3f} {100 * deviation[net]:+11.2f}")
    mean, (least_net, least), (greatest_net, greatest) = spread(values)
    print(f"phase loads mean {mean:.3f} fF, least {least:.3f} fF ({least_net}, {100 * deviation[least_net]:+.2f} %), "
          f"greatest {greatest:.3f} fF ({greatest_net}, {100 * deviation[greatest_net]:+.2f} %)")
    limit = f"{100 * PHASE_LOAD_LIMIT:g} %"
    if outside:
        print(f"phase loads: outside {limit} of the mean on {' '.join(outside)}")
        return 1
    print(f"phase loads: within {limit} of the mean")
    return 0


def main(argv):
    parser = Parser(prog="route_load.py", add_help=False, usage=(
        "route_load.py BLOCK.spice STAGE.spice cells/mpro4.spice [TILE.log] [--write FILE] [--c-route]\n"
        "       route_load.py --loads BLOCK.spice"))
    parser.add_argument("netlists", nargs="*")
    parser.add_argument("--write", metavar="FILE")
    parser.add_argument("--c-route", action="store_true")
    parser.add_argument("--loads", action="store_true")
    try:
        options = parser.parse_args(argv[1:])
        if options.loads:
            if options.write or options.c_route or len(options.netlists) != 1:
                raise UsageError("--loads takes the block netlist alone")
            return check_phase_loads(options.netlists[0])
        if len(options.netlists) not in (3, 4):
            raise UsageError("give the block, stage and ring netlists and at most a tile log")
        return route_load(options.netlists, options.write, options.c_route)
    except UsageError as error:
        print(parser.format_usage().rstrip(), file=sys.stderr)
        print(f"route_load: error: {error}", file=sys.stderr)
        return 1
    except RouteLoadError as error:
        print(f"route_load: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
