#!/usr/bin/env python3
# ==============================================================================
# logic.py: sar_trim's self-checking bench and reset test in Icarus
# ==============================================================================
"""Compiles and runs tb/sar_trim_tb.sv and tb/sar_trim_reset_tb.sv, each with
rtl/sar_trim.sv and the column model, in $SIGNOFF_DIR (else build/logic), and
prints the figures of the command bench "logic":

    failures = N          failed checks of the self-checking bench
    checks = N            checks it made
    unknown_outputs = N   sar_trim output bits ever X or Z from reset on

A compile error, a simulator error, a log without its end line, a missing or
doubled figure, or a count of FAIL/UNKNOWN lines that disagrees with its
figure prints no figure and exits 1.

    logic.py [--rtl FILE] [--model FILE] [--out DIR]
    logic.py --logs BENCH_LOG RESET_LOG     parse two logs only
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_trim.sv"
MODEL = ROOT / "model" / "column_model.sv"
BENCH_TB = ROOT / "tb" / "sar_trim_tb.sv"
RESET_TB = ROOT / "tb" / "sar_trim_reset_tb.sv"

SHOWN = 40                               # FAIL lines echoed to stderr
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")


class LogicError(Exception):
    """A run or a log that gives no figure; the bench must fail."""


# ---- Log parsing ----------------------------------------------------------------

def figures_of(text, end_line, names):
    """Returns {name: int} for names printed once each before end_line."""
    lines = text.splitlines()
    if end_line not in lines:
        raise LogicError(f"no '{end_line}': the simulation stopped early")
    lines = lines[:lines.index(end_line)]
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"missing figure(s): {', '.join(missing)}")
    return found


def parse_bench(text):
    """failures and checks of the self-checking bench's log."""
    fig = figures_of(text, "end of logic bench", ["cases", "checks", "failures"])
    fail_lines = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if fig["cases"] <= 0 or fig["checks"] <= 0:
        raise LogicError(f"{fig['cases']} cases, {fig['checks']} checks: nothing checked")
    if not 0 <= fig["failures"] <= fig["checks"]:
        raise LogicError(f"failures = {fig['failures']} of {fig['checks']} checks")
    if len(fail_lines) != fig["failures"]:
        raise LogicError(f"{len(fail_lines)} FAIL lines against failures = {fig['failures']}")
    return fig, fail_lines


def parse_reset(text):
    """unknown_outputs of the reset test's log."""
    fig = figures_of(text, "end of reset test", ["reset_samples", "unknown_outputs"])
    lines = [line for line in text.splitlines() if line.startswith("UNKNOWN ")]
    if fig["reset_samples"] <= 0:
        raise LogicError("the reset test sampled nothing")
    if not 0 <= fig["unknown_outputs"] <= 13:
        raise LogicError(f"unknown_outputs = {fig['unknown_outputs']} of 13 output bits")
    if len(lines) != fig["unknown_outputs"]:
        raise LogicError(f"{len(lines)} UNKNOWN lines against unknown_outputs = "
                         f"{fig['unknown_outputs']}")
    return fig, lines


# ---- Runs -----------------------------------------------------------------------

def simulate(name, bench, rtl, model, out):
    """Compiles and runs one bench; returns its log's text."""
    for path in (bench, rtl, model):
        if not Path(path).is_file():
            raise LogicError(f"{path}: no such file")
    image = out / f"{name}.vvp"
    compile_log = out / f"{name}.compile.log"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl), str(model)],
                         capture_output=True, text=True)
    compile_log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: iverilog failed:\n{run.stdout}{run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=out, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (out / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited {run.returncode}:\n{log[-2000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--logs", type=Path, nargs=2, metavar=("BENCH_LOG", "RESET_LOG"))
    args = parser.parse_args(argv)

    try:
        if args.logs:
            bench_log = args.logs[0].read_text()
            reset_log = args.logs[1].read_text()
        else:
            out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
            out = out.resolve()
            out.mkdir(parents=True, exist_ok=True)
            bench_log = simulate("logic_bench", BENCH_TB, args.rtl.resolve(),
                                 args.model.resolve(), out)
            reset_log = simulate("logic_reset", RESET_TB, args.rtl.resolve(),
                                 args.model.resolve(), out)
        bench, fail_lines = parse_bench(bench_log)
        reset, unknown_lines = parse_reset(reset_log)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    shown = fail_lines[:SHOWN] + unknown_lines
    for line in shown:
        print(f"logic: {line}", file=sys.stderr)
    if len(fail_lines) > SHOWN:
        print(f"logic: ... {len(fail_lines) - SHOWN} more FAIL lines in logic_bench.log",
              file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
