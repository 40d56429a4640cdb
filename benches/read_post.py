#!/usr/bin/env python3
# ==============================================================================
# read_post.py: access time, sense margin and bitline swing of the read bench
# ==============================================================================
"""Prints access_ns (selected wordline 50% to dout 50%), margin_mv (the
dl - dlb differential at se 50%, in the direction of the stored bit) and
swing_mv (the selected column's low bitline, from its level at the wordline's
50% to its lowest in the cycle) for the four measured reads in read_dv1.dat
and read_dv0.dat."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, first_crossing, read_wrdata, run_post, value_at  # noqa: E402

FIRST = 5e-9       # start of cycle 0
PERIOD = 10e-9
MEASURED = (1, 3)  # cycles that read the victim row
COLUMN = {1: 0, 3: 1}  # column each measured cycle reads
PREFIX = "xdut.xcore.xb."


def expected(dv, cycle):
    """Bit read in a measured cycle: column 0 holds dv at row 0, column 1 not."""
    return dv if cycle == 1 else 1 - dv


def low_line(cycle, bit):
    """The bitline that a read of bit discharges: blb for a 1, bl for a 0."""
    side = "blb" if bit else "bl"
    return f"v(xdut.{side}{COLUMN[cycle]})"


def swing(times, values, t_wl, stop):
    """Level at the wordline's rise less the lowest level up to stop."""
    lowest = min(v for t, v in zip(times, values) if t_wl <= t < stop)
    return value_at(times, values, t_wl) - lowest


def measure(data, dv):
    times = data["time"]
    half = max(data["v(vdd)"]) / 2
    if half < 0.5:
        raise MeasureError("supply never came up")
    wl, dl, dlb, se = (data[f"v({PREFIX}{name})"] for name in ("wl0", "dl", "dlb", "se"))
    results = []
    for cycle in MEASURED:
        start = FIRST + cycle * PERIOD
        stop = start + PERIOD
        bit = expected(dv, cycle)
        t_wl = first_crossing(times, wl, half, "rise", start, stop)
        t_out = first_crossing(times, data["v(dout)"], half, "rise" if bit else "fall", t_wl, stop)
        end = value_at(times, data["v(dout)"], stop - 0.1e-9)
        if (end > half) != bool(bit):
            raise MeasureError(f"cycle {cycle}: dout ends at {end:.3f} V, expected {bit}")
        t_se = first_crossing(times, se, half, "rise", start, stop)
        diff = value_at(times, dl, t_se) - value_at(times, dlb, t_se)
        low = swing(times, data[low_line(cycle, bit)], t_wl, stop)
        results.append(((t_out - t_wl) * 1e9, diff * 1e3 * (1 if bit else -1), low * 1e3))
    return results


def figures(folder):
    lines = []
    for dv in (1, 0):
        for access, margin, low in measure(read_wrdata(folder / f"read_dv{dv}.dat"), dv):
            lines.append(f"access_ns = {access:.4f}")
            lines.append(f"margin_mv = {margin:.2f}")
            lines.append(f"swing_mv = {low:.1f}")
    return lines


if __name__ == "__main__":
    sys.exit(run_post("read_post", figures))
