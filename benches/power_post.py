#!/usr/bin/env python3
# ==============================================================================
# power_post.py: average supply current of the power bench
# ==============================================================================
"""Prints idd_ua, the supply current averaged over 20 read cycles, for the
runs at codes 0, +15 and -15, and fails unless dout toggled every cycle."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, average, crossings, read_wrdata, run_post  # noqa: E402

FIRST = 5e-9
PERIOD = 10e-9
WARMUP = 2
CYCLES = 20
RUNS = ("code0", "pos", "neg")


def measure(data):
    times = data["time"]
    half = max(data["v(vdd)"]) / 2
    if half < 0.5:
        raise MeasureError("supply never came up")
    start = FIRST + WARMUP * PERIOD
    stop = start + CYCLES * PERIOD
    edges = [t for edge in ("rise", "fall")
             for t in crossings(times, data["v(dout)"], half, edge) if start <= t < stop]
    if len(edges) != CYCLES:
        raise MeasureError(f"dout moved {len(edges)} times in {CYCLES} reads")
    return -average(times, data["i(vdd)"], start, stop) * 1e6


def figures(folder):
    return [f"idd_ua = {measure(read_wrdata(folder / f'power_{run}.dat')):.3f}" for run in RUNS]


if __name__ == "__main__":
    sys.exit(run_post("power_post", figures))
