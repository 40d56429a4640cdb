#!/usr/bin/env python3
# ==============================================================================
# budget_post.py: offset sigma of each matched group of sa_core
# ==============================================================================
"""Reads the budget deck's weights (dV_os/dV_t of each listed device, in a
read and in calibration, from run.log) and each device's fingers with their
kind and size (from budget_map.txt, which budget_map.py wrote from the
netlist the run simulated), and prints for each group its sigma in both
conditions, its share of the common-mode term and its common-mode weight:

    sigma(Vt) = A_VT / sqrt(W L) x kit size factor (nfet_01v8 only)
    sigma_device = sqrt(sum over fingers of (w / W)^2 x sigma(Vt of the finger)^2)
    GROUP_mv     = sqrt(sum over devices of units x (w_read x sigma_device)^2)
    GROUP_cal_mv = the same with w_cal
    GROUP_cm_mv  = the same with w_cal - w_read: the group's sigma of the
                   offset in calibration less the offset in a read
    GROUP_cm_weight = sum(units w_read w_cal sigma_device^2)
                      / sum(units w_read^2 sigma_device^2)

The common-mode weight is the slope of the group's calibration term on its
read term over the group's mismatch draws; the real-number model scales a
group's read term by it to get the calibration term. A group with no read
term (all weights 0) has weight 1. A_VT and the size factor are the kit's
(continuous/models_global.spice, continuous/models_fet.spice); each finger
draws its own threshold, and its share of the device's current is its share
of the width."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, number, run_post  # noqa: E402

# ---- Kit mismatch constants ----------------------------------------------------
A_VT = {                                     # V um, one device
    "sky130_fd_pr__nfet_01v8":     3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8":     5.856e-3,
}

GROUPS = {1: "input_pair", 2: "nmos_latch", 3: "pmos_latch", 4: "x_reset",
          5: "precharge", 6: "trim_units", 7: "trim_feeds_cascodes", 8: "buffers",
          9: "tail"}

LINE = re.compile(r"^budget device (\S+) (read|cal) group (\S+) units (\S+) weight (\S+)\s*$")
FINGER = re.compile(r"^finger (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def sigma_vt(model, w, l):
    """Threshold sigma of one device, in V, as the kit draws it."""
    if model not in A_VT:
        raise MeasureError(f"no mismatch constant for {model}")
    sigma = A_VT[model] / math.sqrt(w * l)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def fingers(text):
    """{device: [(model, w, l)]} from budget_map.txt."""
    devices, paths = {}, set()
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FINGER.match(line.strip())
        if not match:
            raise MeasureError(f"budget_map.txt: garbled line: {line.strip()}")
        name, path, model = match.group(1), match.group(2), match.group(3)
        w = number(match.group(4), f"{path} w")
        l = number(match.group(5), f"{path} l")
        if w <= 0 or l <= 0:
            raise MeasureError(f"{path}: size {w}/{l}")
        if path in paths:
            raise MeasureError(f"{path}: mapped twice")
        paths.add(path)
        devices.setdefault(name, []).append((model, w, l))
    if not devices:
        raise MeasureError("budget_map.txt: no devices")
    return devices


def sigma_device(parts):
    """Threshold sigma of a device of one or more fingers, in V."""
    width = sum(w for _, w, _ in parts)
    return math.sqrt(sum((w / width * sigma_vt(model, w, l)) ** 2 for model, w, l in parts))


def weights(log):
    """{device: (group, units, {"read": w, "cal": w})} from the deck's lines."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith("budget device"):
                raise MeasureError(f"garbled line: {line.strip()}")
            continue
        name, cond = match.group(1), match.group(2)
        group = int(number(match.group(3), f"{name} group"))
        units = number(match.group(4), f"{name} units")
        weight = number(match.group(5), f"{name} weight")
        if group not in GROUPS:
            raise MeasureError(f"{name}: unknown group {group}")
        entry = found.setdefault(name, (group, units, {}))
        if entry[:2] != (group, units):
            raise MeasureError(f"{name}: group or units differ between conditions")
        if cond in entry[2]:
            raise MeasureError(f"{name}: weighed twice in {cond}")
        entry[2][cond] = weight
    if not found:
        raise MeasureError("no device weights in run.log")
    for name, (_, _, by_cond) in found.items():
        if set(by_cond) != {"read", "cal"}:
            raise MeasureError(f"{name}: weighed in {', '.join(sorted(by_cond))} only")
    return found


def figures(folder):
    log = (folder / "run.log").read_text()
    devices = fingers((folder / "budget_map.txt").read_text())
    found = weights(log)
    sums = {key: {"read": 0.0, "cal": 0.0, "cm": 0.0, "cross": 0.0} for key in GROUPS}
    for name, (group, units, w) in found.items():
        if name not in devices:
            raise MeasureError(f"{name}: not in the device map")
        sigma = sigma_device(devices[name])
        part = units * sigma ** 2
        sums[group]["read"] += part * w["read"] ** 2
        sums[group]["cal"] += part * w["cal"] ** 2
        sums[group]["cm"] += part * (w["cal"] - w["read"]) ** 2
        sums[group]["cross"] += part * w["read"] * w["cal"]
        sizes = " + ".join(f"{wd:g}/{l:g}" for _, wd, l in devices[name])
        print(f"budget_post: {name} {devices[name][0][0]} {sizes} x{units:g}: "
              f"weight {w['read']:.3f} read, {w['cal']:.3f} cal; "
              f"{1e3 * math.sqrt(part) * abs(w['read']):.3f} mV read", file=sys.stderr)
    for name in ("vos_nominal_mv =", "vos_nominal_cal_mv ="):
        if name not in log:
            raise MeasureError("the deck did not finish")
    unweighed = sorted(set(devices) - set(found))
    if unweighed:
        raise MeasureError(f"mapped but not weighed: {', '.join(unweighed)}")
    lines = []
    for key, name in GROUPS.items():
        s = sums[key]
        weight = s["cross"] / s["read"] if s["read"] > 0 else 1.0
        lines += [f"{name}_mv = {1e3 * math.sqrt(s['read']):.3f}",
                  f"{name}_cal_mv = {1e3 * math.sqrt(s['cal']):.3f}",
                  f"{name}_cm_mv = {1e3 * math.sqrt(s['cm']):.3f}",
                  f"{name}_cm_weight = {weight:.4f}"]
    for cond, suffix in (("read", ""), ("cal", "_cal"), ("cm", "_cm")):
        total = sum(s[cond] for s in sums.values())
        lines.append(f"sigma_rss{suffix}_mv = {1e3 * math.sqrt(total):.3f}")
    return lines


if __name__ == "__main__":
    sys.exit(run_post("budget_post", figures))
