#!/usr/bin/env python3
"""tune_table: the Markdown table of the tune bench's figures, one row per run.

Usage: python3 benches/tune_table.py SPEC_DIR   (e.g. build/signoff/tune_schematic/spec/tune)

Reads run.log (the deck's figures) and post.log (veering measure's) in each run
folder and prints corner, temperature, supply, f_lo_ghz, f_hi_ghz, vctl_lock,
f_lock_ghz, swing_mvpp, spacing_min_deg, spacing_max_deg, idd_ma and n_tran. A
folder that lacks a log or a figure is an error (exit 1): no row is skipped.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring4_table import runs  # noqa: E402

FIGURES = ("f_lo_ghz", "f_hi_ghz", "vctl_lock", "f_lock_ghz", "swing_mvpp", "spacing_min_deg",
           "spacing_max_deg", "idd_ma", "n_tran")


def table(spec_dir):
    rows = runs(spec_dir, FIGURES, ("run.log", "post.log"))
    out = ["| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) "
           "| spacing (deg) | idd (mA) | transients |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, temp, vdd, f in rows:
        out.append(f"| {corner} | {temp:g} | {vdd:g} | {f['f_lo_ghz']:.3f} | {f['f_hi_ghz']:.3f} | {f['vctl_lock']:.3f} | "
                   f"{f['f_lock_ghz']:.4f} | {f['swing_mvpp']:.0f} | {f['spacing_min_deg']:.2f} .. {f['spacing_max_deg']:.2f} "
                   f"| {f['idd_ma']:.2f} | {f['n_tran']:.0f} |")
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        print(table(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"tune_table: {error}")
