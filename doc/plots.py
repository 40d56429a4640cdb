#!/usr/bin/env python3
# ==============================================================================
# plots.py: the datasheet's curves from a sign-off run folder
# ==============================================================================
"""Usage: python3 doc/plots.py RUN [OUT]

RUN is the column configuration's run folder (its spec/ holds the dac,
dac_cal, offset, trim and read benches' runs). Writes vos_code.png, offset_trim.png
and access.png into OUT (default doc/) and prints the figures it plotted.
Exits non-zero with a message on a missing or garbled input."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from waves import MeasureError, crossings, read_wrdata  # noqa: E402

# ---- read bench stimulus (benches/read.sp) --------------------------------------
# wle's source rises at 5 ns + 10 ns x cycle with a 100 ps edge; the pin
# follows through 500 ohm, so the source's 50% point is the user's clock edge
FIRST    = 5e-9
PERIOD   = 10e-9
EDGE     = 100e-12
MEASURED = (1, 3)

CODES    = range(-15, 16)
ENTRY    = re.compile(r"^dac (read|cal) entry (\d+) code (-?\d+) hp ([01]) hn ([01]) "
                      r"vos_mv (\S+)$")
FIGURE   = re.compile(r"^(\w+) = (\S+)$")
DPI      = 100


class InputError(Exception):
    """A run folder that cannot be plotted."""


# ==============================================================================
# Reading the run folder
# ==============================================================================

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise InputError(f"{where}: value not finite")
    return value


def log_text(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path.read_text(errors="replace")


def figures(path):
    """{name: [values]} of the 'name = value' lines of a log."""
    found = {}
    for line in log_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(number(match[2], path))
    return found


def one_figure(path, name):
    values = figures(path).get(name, [])
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines '{name} = ...', expected 1")
    return values[0]


def bench_runs(run, bench, pattern="*"):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    runs = sorted(p for p in folder.glob(pattern) if p.is_dir())
    if not runs:
        raise InputError(f"{folder}: no runs matching {pattern}")
    return runs


def dac_table(path, table):
    """{code: mV} at hp = hn = 0 of one table ('read' from the dac bench's
    log, 'cal' from the dac_cal bench's); the other table's lines there are
    the wrong deck's."""
    entries = {}
    for line in log_text(path).splitlines():
        line = line.strip()
        if not line.startswith("dac ") or " entry " not in line:
            continue
        match = ENTRY.match(line)
        if not match:
            raise InputError(f"{path}: garbled line '{line}'")
        if match[1] != table:
            raise InputError(f"{path}: a {match[1]} entry in the {table} table's log")
        code, hp, hn = int(match[3]), match[4], match[5]
        value = number(match[6], path)
        if hp == "0" and hn == "0":
            if code in entries:
                raise InputError(f"{path}: code {code} twice in the {table} table")
            entries[code] = value
    missing = [c for c in CODES if c not in entries]
    if missing:
        raise InputError(f"{path}: {table} table lacks codes {missing}")
    return entries


def deck_condition(path):
    """(vdd, temperature) that a run's deck sets."""
    text = log_text(path)
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    if not vdd or not temp:
        raise InputError(f"{path}: no .param vdd or .temp line")
    return number(vdd[1], path), number(temp[1], path)


def wle_to_dout(path):
    """wle source 50% to dout 50% of each measured read, in ns."""
    try:
        data = read_wrdata(path)
        times, dout = data["time"], data["v(dout)"]
        half = max(data["v(vdd)"]) / 2
    except (MeasureError, KeyError) as error:
        raise InputError(f"{path}: {error}") from None
    delays = []
    for cycle in MEASURED:
        t_wle = FIRST + cycle * PERIOD + EDGE / 2
        stop = FIRST + cycle * PERIOD + PERIOD / 2
        edges = [t for edge in ("rise", "fall")
                 for t in crossings(times, dout, half, edge) if t_wle <= t < stop]
        if not edges:
            raise InputError(f"{path}: dout does not move in cycle {cycle}")
        delays.append((min(edges) - t_wle) * 1e9)
    return delays


def access_runs(run):
    """[(corner, vdd, temp, worst wordline-to-dout ns, worst wle-to-dout ns)]."""
    rows = []
    for folder in bench_runs(run, "read"):
        corner = folder.name.split("_temp_")[0]
        vdd, temp = deck_condition(folder / "run.sp")
        access = figures(folder / "post.log").get("access_ns", [])
        if len(access) != 4:
            raise InputError(f"{folder / 'post.log'}: {len(access)} access_ns lines, expected 4")
        from_wle = wle_to_dout(folder / "read_dv1.dat") + wle_to_dout(folder / "read_dv0.dat")
        rows.append((corner, vdd, temp, max(access), max(from_wle)))
    return rows


# ==============================================================================
# Plots
# ==============================================================================

def load_vos(run):
    """[(corner, {'read': {code: mV}, 'cal': {code: mV}})], the calibration
    table from the dac_cal run of the same name."""
    corners = []
    for folder in bench_runs(run, "dac"):
        cal = Path(run) / "spec" / "dac_cal" / folder.name / "run.log"
        corners.append((folder.name, {"read": dac_table(folder / "run.log", "read"),
                                      "cal": dac_table(cal, "cal")}))
    return corners


def plot_vos(corners, run, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for name, tables in corners:
        line, = ax.plot(list(CODES), [tables["read"][c] for c in CODES], "-", marker=".",
                        label=f"{name}, read")
        ax.plot(list(CODES), [tables["cal"][c] for c in CODES], "--", color=line.get_color(),
                label=f"{name}, calibration")
        print(f"vos_code {name}: read {tables['read'][-15]:.2f} to "
              f"{tables['read'][15]:.2f} mV, cal {tables['cal'][-15]:.2f} to {tables['cal'][15]:.2f} mV")
    ax.set_xlabel("trim code")
    ax.set_ylabel("V_os (mV)")
    ax.set_title("V_os against code, dac and dac_cal benches (sa_core extracted), every corner",
                 fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    save(fig, out / "vos_code.png", run)


def load_offset(run):
    before = [one_figure(f / "run.log", "offset_mv") for f in bench_runs(run, "offset", "tt_sample_*")]
    after = {}
    for folder in bench_runs(run, "trim", "*_sample_*"):
        corner = folder.name.split("_sample_")[0]
        after.setdefault(corner, []).append(one_figure(folder / "run.log", "residual_mv"))
    if len(before) < 2:
        raise InputError("offset bench: fewer than 2 tt seeds")
    mean = sum(before) / len(before)
    sigma = (sum((v - mean) ** 2 for v in before) / (len(before) - 1)) ** 0.5
    return before, sigma, after


def plot_offset(data, run, out):
    before, sigma, after = data
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    left.plot([0] * len(before), before, "o", alpha=0.6)
    left.set_xticks([0], [f"tt, {len(before)} seeds"])
    left.set_title(f"before trim, offset bench\nsigma {sigma:.2f} mV", fontsize=9)
    left.set_ylabel("offset (mV)")
    for i, (corner, values) in enumerate(sorted(after.items())):
        right.plot([i] * len(values), values, "o", alpha=0.6)
        print(f"residual {corner}: {min(values):.2f} to {max(values):.2f} mV, {len(values)} seeds")
    right.set_xticks(range(len(after)), sorted(after), fontsize=8)
    right.set_title("after trim, trim bench residual\nlimits +/-5 mV", fontsize=9)
    for ax in (left, right):
        ax.axhline(5, color="red", lw=0.8)
        ax.axhline(-5, color="red", lw=0.8)
        ax.grid(True, alpha=0.3)
    print(f"offset before trim: {len(before)} seeds at tt, sigma {sigma:.3f} mV")
    fig.suptitle("Offset before and after trim, sa_core extracted, other blocks schematic", fontsize=10)
    save(fig, out / "offset_trim.png", run)


def plot_access(rows, run, out):
    fig, ax = plt.subplots(figsize=(8, 4))
    for corner in sorted({r[0] for r in rows}):
        points = sorted((r[2], r[3], r[4], r[1]) for r in rows if r[0] == corner)
        temps = [p[0] for p in points]
        line, = ax.plot(temps, [p[1] for p in points], "-o",
                        label=f"{corner}, {points[0][3]:.2f} V, wordline to dout")
        ax.plot(temps, [p[2] for p in points], "--s", color=line.get_color(),
                label=f"{corner}, {points[0][3]:.2f} V, wle to dout")
        for p in points:
            print(f"access {corner} {p[3]:.2f} V {p[0]:g} C: wordline {p[1]:.4f} ns, wle {p[2]:.4f} ns")
    ax.axhline(3.0, color="red", lw=0.8, label="limit, 3.0 ns")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("access time, worst of 4 reads (ns)")
    ax.set_title("Access time, read bench, sa_core extracted, other blocks schematic", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.set_ylim(0, 3.2)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    save(fig, out / "access.png", run)


def save(fig, path, run):
    fig.text(0.99, 0.01, f"run: {run.parent.name}/{run.name}", fontsize=6, ha="right", va="bottom", color="gray")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent
    for folder, what in ((run, "run folder"), (out, "output folder")):
        if not folder.is_dir():
            print(f"plots: {folder}: no such {what}", file=sys.stderr)
            return 1
    try:
        loaded = [(plot, load(run)) for load, plot in
                  ((load_vos, plot_vos), (load_offset, plot_offset), (access_runs, plot_access))]
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for plot, data in loaded:
        plot(data, run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
