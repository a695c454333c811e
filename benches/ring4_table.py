#!/usr/bin/env python3
"""ring4_table: the Markdown table of the ring4 bench's figures, one row per run.

Usage: python3 benches/ring4_table.py SPEC_DIR   (e.g. build/signoff/mpro_stage/spec/ring4)

Reads run.log in each run folder (named CORNER_temp_T_vdd_V by signoff) and
prints corner, temperature, supply, f_lo_ghz, f_hi_ghz, vctl_lock, f_lock_ghz,
swing_mvpp, idd_ma and n_tran. A folder whose log lacks one of these figures,
or prints one that is not a number, is an error (exit 1): no row is skipped.
"""
import re
import sys
from pathlib import Path

FIGURES = ("f_lo_ghz", "f_hi_ghz", "vctl_lock", "f_lock_ghz", "swing_mvpp", "idd_ma", "n_tran")
FOLDER = re.compile(r"(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)")
LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def figures(log_text, where, names=FIGURES):
    found = {}
    for name, value in LINE.findall(log_text):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{where}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    return found


def runs(spec_dir, names=FIGURES, logs=("run.log",)):
    """The runs of spec_dir as (corner, temp, vdd, figures), sorted. The figures named are
    read from the logs of each run folder (a bench's post script writes post.log)."""
    folders = sorted(p for p in Path(spec_dir).iterdir() if p.is_dir()) if Path(spec_dir).is_dir() else []
    if not folders:
        raise ValueError(f"{spec_dir}: no run folders")
    rows = []
    for folder in folders:
        match = FOLDER.fullmatch(folder.name)
        if not match:
            raise ValueError(f"{folder}: not a run folder name (CORNER_temp_T_vdd_V)")
        text = ""
        for name in logs:
            log = folder / name
            if not log.is_file():
                raise ValueError(f"{log}: missing")
            text += log.read_text(errors="replace") + "\n"
        f = figures(text, folder / logs[0] if len(logs) == 1 else folder, names)
        rows.append((match["corner"], float(match["temp"]), float(match["vdd"]), f))
    rows.sort(key=lambda r: (r[0], r[1], r[2]))
    return rows


def table(spec_dir):
    rows = runs(spec_dir)
    out = ["| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) | idd (mA) | transients |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, temp, vdd, f in rows:
        out.append(f"| {corner} | {temp:g} | {vdd:g} | {f['f_lo_ghz']:.3f} | {f['f_hi_ghz']:.3f} | {f['vctl_lock']:.3f} | "
                   f"{f['f_lock_ghz']:.4f} | {f['swing_mvpp']:.0f} | {f['idd_ma']:.2f} | {f['n_tran']:.0f} |")
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        print(table(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"ring4_table: {error}")
