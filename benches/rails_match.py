#!/usr/bin/env python3
"""rails_match: extracted mpro4's tuning rails against ring4's at one grid point.

Usage: python3 benches/rails_match.py TUNE_RUN RING4_RUN

Each argument is a run folder whose run.log prints f_lo_ghz and f_hi_ghz: tune on
extracted mpro4 and ring4 (the stage configuration's ring with the route load of
cells/route_load.inc) at the same corner, temperature and supply. Both rails must
agree within 2 %; otherwise, or when a figure is missing or unreadable, exit 1.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring4_table import figures  # noqa: E402

TOLERANCE = 0.02
RAILS = ("f_lo_ghz", "f_hi_ghz")


def rails(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    found = figures(log.read_text(errors="replace"), log, RAILS)
    for name in RAILS:
        if not found[name] > 0:
            raise ValueError(f"{log}: {name} = {found[name]:g} is not a running ring's frequency")
    return found


def compare(block, ring):
    lines, apart = [], []
    for name in RAILS:
        ratio = block[name] / ring[name] - 1
        lines.append(f"rails_match: {name} mpro4 {block[name]:.4f} GHz, ring4 {ring[name]:.4f} GHz, {ratio:+.2%}")
        if abs(ratio) > TOLERANCE:
            apart.append(name)
    return lines, apart


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    lines, apart = compare(rails(argv[0]), rails(argv[1]))
    print("\n".join(lines))
    if apart:
        raise ValueError(f"{', '.join(apart)} of extracted mpro4 and ring4 differ by more than {TOLERANCE:.0%}")
    print(f"rails_match: both rails within {TOLERANCE:.0%}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"rails_match: {error}")
