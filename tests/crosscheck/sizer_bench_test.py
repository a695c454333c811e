#!/usr/bin/env python3
"""Cases for sizer_bench.py: bench logs written here around the case design file."""
import shutil
import sys
from pathlib import Path

import sizer_bench

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "tests" / "cases" / "sizer" / "design.toml"
WORK = ROOT / "build" / "tests" / "sizer_bench"

# bench figures equal to the case design's
EXACT = {
    ("stage_ac", "tt_temp_27_vdd_1.8"): {"f0_a0_ghz": 1.0, "f0_ahi_ghz": 1.0, "gain_a0": 4.0, "gain_ahi": 5.0},
    ("stage_ac", "ss_temp_85_vdd_1.62"): {"f0_a0_ghz": 0.8, "f0_ahi_ghz": 0.8, "gain_a0": 4.0, "gain_ahi": 5.0},
    ("ring4", "tt_temp_27_vdd_1.8"): {"swing_mvpp": 1000.0},
}


def write_run(case, change=None, drop=None, garble=None, wiring=(10.0, 6.0, 16.0)):
    top = WORK / case
    shutil.rmtree(top, ignore_errors=True)
    root = top / "spec"
    # outp: 10 fF to vss and 6 fF to outn; outn: 6 fF to outp and 10 fF more
    if wiring is not None:
        (top / "netlists").mkdir(parents=True)
        to_vss, coupling, outn_total = wiring
        (top / "netlists" / "mpro_stage.spice").write_text(
            f"* extracted stand-in\nC0 outp vss {to_vss}e-15\nC1 outp outn {coupling}e-15\nC2 outn vss {outn_total - coupling}e-15\n")
    for (bench, folder), figures in EXACT.items():
        if drop == (bench, folder):
            continue
        path = root / bench / folder
        path.mkdir(parents=True)
        lines = []
        for name, value in figures.items():
            if change and change[:3] == (bench, folder, name):
                value = change[3]
            text = "x.yz" if garble == (bench, folder, name) else f"{value:.10e}"
            lines.append(f"{name} = {text}")
        (path / "run.log").write_text("\n".join(lines) + "\n")
    return root


def outcome(root, design=DESIGN):
    try:
        _, failed = sizer_bench.check(design, root)
    except sizer_bench.CheckError as error:
        return f"fail: {error}"
    return "pass" if not failed else f"fail: {failed}"


def main():
    # the sizer predicts 1.0 GHz; a bench of 1/1.051 makes the sizer 5.1 % high
    tt = ("stage_ac", "tt_temp_27_vdd_1.8")
    cases = [
        ("equal", write_run("equal"), "pass"),
        ("f0 sizer 4.9 % high", write_run("f0_in_hi", change=(*tt, "f0_a0_ghz", 1.0 / 1.049)), "pass"),
        ("f0 sizer 5.1 % high", write_run("f0_past_hi", change=(*tt, "f0_a0_ghz", 1.0 / 1.051)), "fail"),
        ("f0 sizer 4.9 % low", write_run("f0_in_lo", change=(*tt, "f0_a0_ghz", 1.0 / 0.951)), "pass"),
        ("f0 sizer 5.1 % low", write_run("f0_past_lo", change=(*tt, "f0_a0_ghz", 1.0 / 0.949)), "fail"),
        ("gain at ss 5.1 % off", write_run("gain_ss", change=("stage_ac", "ss_temp_85_vdd_1.62", "gain_ahi", 5.0 / 1.051)), "fail"),
        ("swing 14.9 % off", write_run("swing_in", change=("ring4", "tt_temp_27_vdd_1.8", "swing_mvpp", 1000.0 / 1.149)), "pass"),
        ("swing 15.1 % off", write_run("swing_past", change=("ring4", "tt_temp_27_vdd_1.8", "swing_mvpp", 1000.0 / 1.151)), "fail"),
        ("missing log", write_run("missing", drop=("ring4", "tt_temp_27_vdd_1.8")), "fail"),
        ("wiring sizer 9.9 % high", write_run("wire_in", wiring=(16.0 / 1.099 - 6.0, 6.0, 16.0 / 1.099)), "pass"),
        ("wiring sizer 10.1 % high", write_run("wire_past_hi", wiring=(16.0 / 1.101 - 6.0, 6.0, 16.0 / 1.101)), "fail"),
        ("wiring sizer 10.1 % low", write_run("wire_past_lo", wiring=(16.0 / 0.899 - 6.0, 6.0, 16.0 / 0.899)), "fail"),
        ("no extracted netlist", write_run("no_netlist", wiring=None), "fail"),
        ("garbled figure", write_run("garbled", garble=(*tt, "gain_a0")), "fail"),
    ]
    results = [(name, outcome(root), want) for name, root, want in cases]
    results.append(("missing design file", outcome(WORK / "equal", DESIGN.with_name("none.toml")), "fail"))
    failed = 0
    for name, got, want in results:
        ok = got.startswith(want)
        failed += not ok
        print(f"{'ok  ' if ok else 'MISS'} {name}: {got}")
    print(f"sizer_bench_test: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
