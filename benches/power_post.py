#!/usr/bin/env python3
# ==============================================================================
# power_post.py: average supply current of the power bench, by block
# ==============================================================================
"""Prints idd_ua, the supply current averaged over 20 read cycles, for the
runs at codes 0, +15 and -15, then each block's share of it from its own
ammeter (ctrl_ua, sae_ua, ...) in the same run order. Fails unless dout
toggled every cycle and the blocks add up to the supply's current."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, average, crossings, read_wrdata, run_post  # noqa: E402

FIRST = 5e-9
PERIOD = 10e-9
WARMUP = 2
CYCLES = 20
RUNS = ("code0", "pos", "neg")
# figure and ammeter of each block, in the order printed
BLOCKS = (
    ("ctrl_ua", "i(vmctrl)"),
    ("sae_ua", "i(vmsae)"),
    ("wldrv_ua", "i(vmwl)"),
    ("array_ua", "i(vmarr)"),
    ("pre_ua", "i(vmpre)"),
    ("mux_ua", "i(vmmux)"),
    ("sa_ua", "i(vmsa)"),
    ("bias_ua", "i(vmbias)"),
    ("latch_ua", "i(vmlat)"),
)
# the blocks' sum may differ from the supply's current by interpolation only
SUM_TOLERANCE = 0.002


def measure(data):
    """Returns (supply current, {block figure: current}) in uA."""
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
    total = -average(times, data["i(vdd)"], start, stop) * 1e6
    blocks = {name: average(times, data[meter], start, stop) * 1e6 for name, meter in BLOCKS}
    if abs(sum(blocks.values()) - total) > SUM_TOLERANCE * abs(total):
        raise MeasureError(f"blocks add up to {sum(blocks.values()):.3f} uA, "
                           f"the supply gives {total:.3f} uA")
    return total, blocks


def figures(folder):
    results = [measure(read_wrdata(folder / f"power_{run}.dat")) for run in RUNS]
    lines = [f"idd_ua = {total:.3f}" for total, _ in results]
    for name, _ in BLOCKS:
        lines += [f"{name} = {blocks[name]:.3f}" for _, blocks in results]
    return lines


if __name__ == "__main__":
    sys.exit(run_post("power_post", figures))
