#!/usr/bin/env python3
# ==============================================================================
# budget_post.py: offset sigma of each matched group of sa_core
# ==============================================================================
"""Reads the budget deck's weights (dV_os/dV_t of each listed device, from
run.log) and each device's kind and size (from cells.spice, the netlist the
run simulated), and prints each group's sigma and their RSS:

    sigma(Vt) = A_VT / sqrt(W L) x kit size factor (nfet_01v8 only)
    sigma_group = sqrt(sum over devices of units x (weight x sigma(Vt))^2)

A_VT and the size factor are the kit's (continuous/models_global.spice,
continuous/models_fet.spice)."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, run_post  # noqa: E402

# ---- Kit mismatch constants ----------------------------------------------------
A_VT = {                                     # V um, one device
    "sky130_fd_pr__nfet_01v8":     3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8":     5.856e-3,
}

GROUPS = {1: "input_pair", 2: "nmos_latch", 3: "pmos_latch", 4: "x_reset",
          5: "precharge", 6: "trim_units", 7: "trim_feeds", 8: "buffers",
          9: "tail"}

LINE = re.compile(r"^budget device (\S+) group (\S+) units (\S+) weight (\S+)\s*$")
PARAM = re.compile(r"(\w+)=([-+0-9.eE]+)")


def sigma_vt(model, w, l):
    """Threshold sigma of one device, in V, as the kit draws it."""
    sigma = A_VT[model] / math.sqrt(w * l)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def subcircuits(text):
    """{name: [instance lines]} of a flat netlist, continuation lines joined."""
    cells, lines, name = {}, [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def device(cells, path):
    """(model, w, l) of an instance path such as xtp0.xc under sa_core."""
    cell = "sa_core"
    names = path.split(".")
    for depth, name in enumerate(names):
        found = [line for line in cells.get(cell, []) if line.split()[0] == name]
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} not found once in {cell}")
        words = found[0].split()
        plain = [word for word in words if "=" not in word]
        if depth < len(names) - 1:
            cell = plain[-1]
            continue
        model = plain[-1]
        if model not in A_VT:
            raise MeasureError(f"{path}: no mismatch constant for {model}")
        params = dict(PARAM.findall(found[0]))
        return model, float(params["w"]), float(params["l"])
    raise MeasureError(f"{path}: empty path")


def figures(folder):
    log = (folder / "run.log").read_text()
    cells = subcircuits((folder / "cells.spice").read_text())
    variance = {number: 0.0 for number in GROUPS}
    rows = []
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        path = match.group(1).rsplit(".", 1)[0]
        group, units, weight = int(float(match.group(2))), float(match.group(3)), float(match.group(4))
        if group not in GROUPS:
            raise MeasureError(f"{path}: unknown group {group}")
        model, w, l = device(cells, path)
        part = math.sqrt(units) * abs(weight) * sigma_vt(model, w, l)
        variance[group] += part ** 2
        print(f"budget_post: {path} {model} {w}/{l} x{units:g}: weight {weight:.3f}, {1e3 * part:.3f} mV", file=sys.stderr)
        rows.append(path)
    if not rows:
        raise MeasureError("no device weights in run.log")
    if "vos_nominal_mv =" not in log:
        raise MeasureError("the deck did not finish")
    lines = [f"{GROUPS[number]}_mv = {1e3 * math.sqrt(variance[number]):.3f}" for number in GROUPS]
    lines.append(f"sigma_rss_mv = {1e3 * math.sqrt(sum(variance.values())):.3f}")
    return lines


if __name__ == "__main__":
    sys.exit(run_post("budget_post", figures))
