#!/usr/bin/env python3
# ==============================================================================
# column_post.py: read errors and search length of the column bench
# ==============================================================================
"""Prints errors, hold_errors, reads and cal_cycles from column.dat in
$SIGNOFF_DIR (or the folder given as the first argument)."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, crossings, read_wrdata, run_post, value_at  # noqa: E402

SCHEDULE = Path(__file__).resolve().parent / "column_schedule.csv"


def read_schedule(path):
    """Returns the pattern's start and its reads as (time, bit, phase)."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    entries = list(csv.DictReader(lines))
    if not entries:
        raise MeasureError(f"{path}: no operations")
    start = float(entries[0]["start_ns"]) * 1e-9
    reads = [(float(e["sample_ns"]) * 1e-9, int(e["bit"]), e["phase"])
             for e in entries if e["kind"] == "R"]
    if not reads:
        raise MeasureError(f"{path}: no reads")
    return start, reads


def measure(data, start, schedule):
    times = data["time"]
    half = max(data["v(vdd)"]) / 2
    if half < 0.5:
        raise MeasureError("supply never came up")

    errors = 0
    hold_errors = 0
    for t, bit, phase in schedule:
        got = int(value_at(times, data["v(dout)"], t) > half)
        if got != bit:
            errors += 1
            if phase == "hold":
                hold_errors += 1

    release = crossings(times, data["v(rstn)"], half, "rise")
    done = crossings(times, data["v(done)"], half, "rise")
    if not release:
        raise MeasureError("reset never released")
    if not done:
        raise MeasureError("the search never finished")
    edges = crossings(times, data["v(clk)"], half, "rise")
    cycles = sum(1 for e in edges if release[0] < e <= done[0])
    if done[0] > start:
        raise MeasureError("the search finished after the pattern began")
    return {"errors": errors, "hold_errors": hold_errors,
            "reads": len(schedule), "cal_cycles": cycles}


def figures(folder):
    start, reads = read_schedule(SCHEDULE)
    found = measure(read_wrdata(folder / "column.dat"), start, reads)
    return [f"{name} = {value}" for name, value in found.items()]


if __name__ == "__main__":
    sys.exit(run_post("column_post", figures))
