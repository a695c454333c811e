#!/usr/bin/env python3
"""The sizer's figures against the stage sign-off's benches: f0 and gain against
stage_ac at tt, 27 C, 1.8 V and at ss, 85 C, 1.62 V within 5 %, the swing
estimate against ring4 at tt, 27 C, 1.8 V within 15 %, and the sizer's wiring
share of C_par against the extracted stage's outputs within 10 %."""
import re
import sys
import tomllib
from pathlib import Path

VALUE = re.compile(r"^([a-z_][a-z0-9_]*) *= +(\S+)", re.M)

# (bench, point folder, bench figure, design point, design figure, limit)
CHECKS = [
    ("stage_ac", "tt_temp_27_vdd_1.8", "f0_a0_ghz", ("tt", 27, 1.8), "f0_a_lo_ghz", 0.05),
    ("stage_ac", "tt_temp_27_vdd_1.8", "f0_ahi_ghz", ("tt", 27, 1.8), "f0_a_hi_ghz", 0.05),
    ("stage_ac", "tt_temp_27_vdd_1.8", "gain_a0", ("tt", 27, 1.8), "gain_a_lo", 0.05),
    ("stage_ac", "tt_temp_27_vdd_1.8", "gain_ahi", ("tt", 27, 1.8), "gain_a_hi", 0.05),
    ("stage_ac", "ss_temp_85_vdd_1.62", "f0_a0_ghz", ("ss", 85, 1.62), "f0_a_lo_ghz", 0.05),
    ("stage_ac", "ss_temp_85_vdd_1.62", "f0_ahi_ghz", ("ss", 85, 1.62), "f0_a_hi_ghz", 0.05),
    ("stage_ac", "ss_temp_85_vdd_1.62", "gain_a0", ("ss", 85, 1.62), "gain_a_lo", 0.05),
    ("stage_ac", "ss_temp_85_vdd_1.62", "gain_ahi", ("ss", 85, 1.62), "gain_a_hi", 0.05),
    ("ring4", "tt_temp_27_vdd_1.8", "swing_mvpp", ("tt", 27, 1.8), "swing_mvpp", 0.15),
]


class CheckError(Exception):
    pass


def bench_figure(run_root, bench, folder, name):
    log = Path(run_root) / bench / folder / "run.log"
    if not log.is_file():
        raise CheckError(f"{log}: no such log")
    values = [v for n, v in VALUE.findall(log.read_text()) if n == name]
    if not values:
        raise CheckError(f"{log}: no line '{name} = ...'")
    try:
        return float(values[-1])
    except ValueError:
        raise CheckError(f"{log}: '{name} = {values[-1]}' is not a number")


def design_figure(design, point, name):
    corner, temp, vdd = point
    rows = [p for p in design.get("point", []) if p.get("corner") == corner and p.get("temp") == temp and abs(p.get("vdd", -1) - vdd) < 1e-9]
    if len(rows) != 1:
        raise CheckError(f"design file: {len(rows)} points at {corner}, {temp} C, {vdd} V")
    value = rows[0].get(name)
    if not isinstance(value, (int, float)) or value != value:
        raise CheckError(f"design file: {name} at {corner}, {temp} C, {vdd} V is not a number")
    return float(value)


WIRING_LIMIT = 0.10
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def extracted_wiring(netlist):
    """Mean of the extracted capacitance on outp and on outn, fF."""
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"{path}: no extracted netlist")
    total = {"outp": 0.0, "outn": 0.0}
    for a, b, value in CAPACITOR.findall(path.read_text()):
        try:
            farad = float(value)
        except ValueError:
            raise CheckError(f"{path}: capacitor value '{value}' is not a number")
        for node in total:
            if node in (a, b):
                total[node] += farad
    if not all(total.values()):
        raise CheckError(f"{path}: no capacitance on outp or outn")
    return 1e15 * (total["outp"] + total["outn"]) / 2


def check(design_path, run_root, checks=CHECKS):
    try:
        design = tomllib.loads(Path(design_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{design_path}: {error}")
    rows, failed = [], []

    wiring = design.get("figures", {}).get("c_wiring_ff")
    if not isinstance(wiring, (int, float)):
        raise CheckError(f"{design_path}: no figures.c_wiring_ff")
    measured = extracted_wiring(Path(run_root).parent / "netlists" / "mpro_stage.spice")
    error = (wiring - measured) / measured
    ok = abs(error) <= WIRING_LIMIT
    rows.append(f"{'pex':9} {'outp and outn':22} {'wiring_ff':11} sizer {wiring:10.4f}  bench {measured:10.4f}  {100 * error:+6.2f} %  (limit 10 %)  {'ok' if ok else 'FAIL'}")
    if not ok:
        failed.append("wiring of the outputs")
    for bench, folder, figure, point, name, limit in checks:
        measured = bench_figure(run_root, bench, folder, figure)
        predicted = design_figure(design, point, name)
        error = (predicted - measured) / measured
        ok = abs(error) <= limit
        rows.append(f"{bench:9} {folder:22} {figure:11} sizer {predicted:10.4f}  bench {measured:10.4f}  {100 * error:+6.2f} %  (limit {100 * limit:.0f} %)  {'ok' if ok else 'FAIL'}")
        if not ok:
            failed.append(f"{bench} {figure} at {folder}")
    return rows, failed


def main(argv):
    if len(argv) != 3:
        print("usage: sizer_bench.py DESIGN_TOML SIGNOFF_SPEC_FOLDER")
        return 2
    try:
        rows, failed = check(argv[1], argv[2])
    except CheckError as error:
        print(f"sizer_bench: FAIL: {error}")
        return 1
    print("\n".join(rows))
    if failed:
        print(f"sizer_bench: FAIL: {', '.join(failed)}")
        return 1
    print(f"sizer_bench: pass, {len(rows)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
