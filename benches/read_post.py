#!/usr/bin/env python3
# ==============================================================================
# read_post.py: access time and sense margin of the read bench
# ==============================================================================
"""Prints access_ns (selected wordline 50% to dout 50%) and margin_mv (the
dl - dlb differential at se 50%, in the direction of the stored bit) for the
four measured reads in read_dv1.dat and read_dv0.dat."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, first_crossing, read_wrdata, run_post, value_at  # noqa: E402

FIRST = 5e-9       # start of cycle 0
PERIOD = 10e-9
MEASURED = (1, 3)  # cycles that read the victim row


def expected(dv, cycle):
    """Bit read in a measured cycle: column 0 holds dv at row 0, column 1 not."""
    return dv if cycle == 1 else 1 - dv


def measure(data, dv):
    times = data["time"]
    half = max(data["v(vdd)"]) / 2
    if half < 0.5:
        raise MeasureError("supply never came up")
    results = []
    for cycle in MEASURED:
        start = FIRST + cycle * PERIOD
        stop = start + PERIOD
        bit = expected(dv, cycle)
        t_wl = first_crossing(times, data["v(xdut.xcore.wl0)"], half, "rise", start, stop)
        t_out = first_crossing(times, data["v(dout)"], half, "rise" if bit else "fall", t_wl, stop)
        end = value_at(times, data["v(dout)"], stop - 0.1e-9)
        if (end > half) != bool(bit):
            raise MeasureError(f"cycle {cycle}: dout ends at {end:.3f} V, expected {bit}")
        t_se = first_crossing(times, data["v(xdut.xcore.se)"], half, "rise", start, stop)
        diff = value_at(times, data["v(xdut.xcore.dl)"], t_se) - value_at(times, data["v(xdut.xcore.dlb)"], t_se)
        results.append(((t_out - t_wl) * 1e9, diff * 1e3 * (1 if bit else -1)))
    return results


def figures(folder):
    lines = []
    for dv in (1, 0):
        for access, margin in measure(read_wrdata(folder / f"read_dv{dv}.dat"), dv):
            lines.append(f"access_ns = {access:.4f}")
            lines.append(f"margin_mv = {margin:.2f}")
    return lines


if __name__ == "__main__":
    sys.exit(run_post("read_post", figures))
