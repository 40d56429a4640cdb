#!/usr/bin/env python3
# ==============================================================================
# model.py: the model bench: block decks, parameters, search, agreement
# ==============================================================================
"""Command bench of the real-number model (model/column_model.sv).

At the corner that sign-off gives, it runs the block decks that set the
model's parameters and one transistor read of the whole column, each through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in a folder of its own under
$SIGNOFF_DIR, three at a time:

  dac     benches/dac.sp          V_os(code) as a read feeds the amplifier
  dac_cal benches/dac_cal.sp      V_os(code) with the inputs as in calibration
  budget  benches/budget.sp       each matched group's sigma in a read and
                                  its common-mode weight (budget_post.py)
  cell    benches/cell.sp         wl_en to wl, C_bl, I_cell
  tsa     benches/model_tsa.sp    t_sa at 50, 100 and 200 mV beyond the offset,
                                  on data lines of the cell bench's C_bl
  read    benches/read.sp         the transistors' access time (read_post.py)
  logic   benches/logic_cells.sp  t(wle to se), t(wle to wl_en), latch delay

It writes model_params.txt, runs sar_trim with the model in Icarus
(model/model_top.sv) over fixed untrimmed offsets and fixed-seed draws of
the groups' mismatch terms, and prints the model's figures: cal_cycles (the
longest search), residual_mv (the largest residual on the read table),
cm_min_mv and cm_max_mv (the calibration-to-read term at code 0 over the
draws) and access_ns (the model's access time); beside them the
transistors' transistor_access_ns (the slowest of the read bench's four
reads) and access_error_pct (|model - transistors| / transistors). A failed
deck, a missing or garbled figure or a failed model run prints no figure and
exits 1."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
import budget_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = 3                 # decks at a time
DECK_TIMEOUT_S = 1800         # a deck's own limit
ENTRIES = 33                  # dac entries: codes -15..+15, hp alone, hn alone

# ---- Decks -------------------------------------------------------------------
DECKS = {
    "dac":     "benches/dac.sp",
    "dac_cal": "benches/dac_cal.sp",
    "budget":  "benches/budget.sp",
    "cell":    "benches/cell.sp",
    "tsa":     "benches/model_tsa.sp",
    "read":    "benches/read.sp",
    "logic":   "benches/logic_cells.sp",
}
CELL_FIGURES = ("wl_rise_ps", "cbl_ff", "read_ua")
# the budget post script's groups in its order, the model's group index from 1
GROUPS = tuple(budget_post.GROUPS[key] for key in sorted(budget_post.GROUPS))

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DAC_ENTRY = re.compile(r"^dac (read|cal) entry (\S+) code (\S+) hp (\S+) hn (\S+) vos_mv (\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\berror:)", re.IGNORECASE)
SEARCH = re.compile(r"^search (fixed|draw)\d+ offset_mv (\S+) cycles (\S+) code (\S+) "
                    r"residual_mv (\S+) cm_mv (\S+)\s*$")
ACCESS = re.compile(r"^access dv_se_mv (\S+) access_ns (\S+)\s*$")


class BenchError(Exception):
    """A deck or a figure that the model needs failed."""


def number(text, what):
    """A finite float, else BenchError naming what it was."""
    return waves.number(text, what, BenchError)


# ---- Parsing -----------------------------------------------------------------

def figures(log, names, deck):
    """{name: value} for each of names, printed exactly once as "name = x"."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise BenchError(f"{deck}: {name} printed twice")
            found[name] = number(match.group(2), f"{deck}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: missing {', '.join(missing)}")
    return found


def dac_table(log, table, deck):
    """One table of 33 mV values from a deck's log, entry k being code k - 15
    for k <= 30, hp alone at 31 and hn alone at 32; a line of the other
    table in the same log is an error (the wrong deck's log)."""
    values = [None] * ENTRIES
    for line in log.splitlines():
        match = DAC_ENTRY.match(line)
        if not match:
            if line.startswith("dac read entry") or line.startswith("dac cal entry"):
                raise BenchError(f"{deck}: garbled entry: {line.strip()}")
            continue
        if match.group(1) != table:
            raise BenchError(f"{deck}: a {match.group(1)} entry in the {table} table's log")
        entry = int(number(match.group(2), f"{deck} entry"))
        code = int(number(match.group(3), f"{deck} code"))
        hp = int(number(match.group(4), f"{deck} hp"))
        hn = int(number(match.group(5), f"{deck} hn"))
        if not 0 <= entry < ENTRIES:
            raise BenchError(f"{deck}: entry {entry} out of range")
        expected = (entry - 15, 0, 0) if entry <= 30 else (0, int(entry == 31), int(entry == 32))
        if (code, hp, hn) != expected:
            raise BenchError(f"{deck}: entry {entry} is code {code} hp {hp} hn {hn}")
        if values[entry] is not None:
            raise BenchError(f"{deck}: {table} entry {entry} printed twice")
        values[entry] = number(match.group(6), f"{deck} {table} entry {entry}")
    missing = [k for k, v in enumerate(values) if v is None]
    if missing:
        raise BenchError(f"{deck}: {table} table lacks entries {missing}")
    return values


def dac_tables(read_log, cal_log):
    """{"read": [33 mV], "cal": [33 mV]}: the read table from the dac deck's
    log, the calibration table from the dac_cal deck's."""
    return {"read": dac_table(read_log, "read", "dac"),
            "cal": dac_table(cal_log, "cal", "dac_cal")}


def read_access(post_output):
    """The slowest of the read bench's access_ns values (four reads)."""
    values = [number(m.group(2), "read: access_ns")
              for m in map(FIGURE.match, post_output.splitlines())
              if m and m.group(1) == "access_ns"]
    if len(values) != 4:
        raise BenchError(f"read: {len(values)} access_ns values, 4 expected")
    if min(values) <= 0:
        raise BenchError("read: access_ns not positive")
    return max(values)


# ---- Parameters ----------------------------------------------------------------

def parameters(tables, budget, tsa, logic, cell):
    """The model's parameter file's entries, in its order, from the parsed
    block figures; BenchError if one is out of its physical sign."""
    params = {}
    read, cal = tables["read"], tables["cal"]
    params["vsys_cal_mv"] = cal[15]
    params["vsys_read_mv"] = read[15]
    for code in range(-15, 16):
        params[f"vos_cal_mv[{code}]"] = cal[code + 15] - cal[15]
    for code in range(-15, 16):
        params[f"vos_read_mv[{code}]"] = read[code + 15] - read[15]
    # the half units act in calibration only
    params["half_p_mv"] = cal[31] - cal[15]
    params["half_n_mv"] = cal[32] - cal[15]
    for index, group in enumerate(GROUPS, start=1):
        if budget[f"{group}_mv"] < 0:
            raise BenchError(f"budget: {group}_mv negative")
        params[f"sigma_mv[{index}]"] = budget[f"{group}_mv"]
        params[f"cm_weight[{index}]"] = budget[f"{group}_cm_weight"]
    params["t_wle_se_ns"] = logic["wle_se_ps"] / 1000
    params["t_wle_wl_ns"] = (logic["wle_wl_en_ps"] + cell["wl_rise_ps"]) / 1000
    params["t_sa_50_ns"] = tsa["tsa_50_ps"] / 1000
    params["t_sa_100_ns"] = tsa["tsa_100_ps"] / 1000
    params["t_sa_200_ns"] = tsa["tsa_200_ps"] / 1000
    params["t_latch_ns"] = max(logic["latch_set_ps"], logic["latch_reset_ps"]) / 1000
    params["c_bl_ff"] = cell["cbl_ff"]
    params["i_cell_ua"] = cell["read_ua"]
    for name in ("t_wle_se_ns", "t_wle_wl_ns", "t_sa_50_ns", "t_sa_100_ns",
                 "t_sa_200_ns", "t_latch_ns", "c_bl_ff", "i_cell_ua"):
        if params[name] <= 0:
            raise BenchError(f"parameter {name} not positive: {params[name]}")
    if params["t_wle_se_ns"] <= params["t_wle_wl_ns"]:
        raise BenchError("se rises before the wordline: no bitline signal to sense")
    return params


def write_params(params, path):
    lines = ["# column_model parameters, written by benches/model.py"]
    lines += [f"{name} {value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- Model run -------------------------------------------------------------------

def model_results(output):
    """(longest search in cycles, largest |residual| in mV, lowest and
    highest common-mode term of the draws in mV, model access_ns) from
    model_top's lines."""
    searches = [m for m in map(SEARCH.match, output.splitlines()) if m]
    access = [m for m in map(ACCESS.match, output.splitlines()) if m]
    garbled = [line for line in output.splitlines()
               if line.startswith("search") and not SEARCH.match(line)]
    if garbled:
        raise BenchError(f"model: garbled line: {garbled[0]}")
    draws = [m for m in searches if m.group(1) == "draw"]
    if not searches or not draws:
        raise BenchError("model: no search results")
    if len(access) != 1:
        raise BenchError(f"model: {len(access)} access lines, 1 expected")
    cycles = max(int(number(m.group(3), "model: cycles")) for m in searches)
    residual = max(abs(number(m.group(5), "model: residual_mv")) for m in searches)
    cm = [number(m.group(6), "model: cm_mv") for m in draws]
    access_ns = number(access[0].group(2), "model: access_ns")
    if access_ns <= 0:
        raise BenchError("model: access_ns not positive")
    return cycles, residual, min(cm), max(cm), access_ns


def error_pct(model_ns, transistor_ns):
    """Absolute difference of the model's access time from the transistors',
    in percent of the transistors'."""
    if transistor_ns <= 0:
        raise BenchError("transistor access time not positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# ---- Running the decks --------------------------------------------------------------

def compose(deck, header, netlist, cells, params=None):
    """The deck as sign-off runs it: its title, the corner's header, the
    cells' netlist, then its body with $ROOT resolved, includes of the listed
    cells' own schematics dropped and other project includes put in place.
    params sets the deck's own ".param NAME = value" lines."""
    title, body = Path(deck).read_text().split("\n", 1)
    for name, value in (params or {}).items():
        line = re.compile(rf"^\.param {name} = \S+", re.MULTILINE)
        body, count = line.subn(f".param {name} = {value}", body)
        if count != 1:
            raise BenchError(f"{deck}: {count} .param lines for {name}, 1 expected")
    lines = [title, f".include {header}", f".include {netlist}"]

    def expand(text):
        for line in text.replace("$ROOT", str(ROOT)).splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                path = Path(words[1])
                if path.parent == ROOT / "ip" and path.stem in cells:
                    continue
                if path.is_relative_to(ROOT):
                    expand(path.read_text())
                    continue
            lines.append(line)

    expand(body)
    return "\n".join(lines) + "\n"


def netlist_cells(netlist):
    """Names of the subcircuits that sign-off's netlist defines."""
    return {line.split()[1] for line in Path(netlist).read_text().splitlines()
            if line.lower().startswith(".subckt")}


class Decks:
    """Runs decks, each in its own folder under work; the first failure
    stops the others, so a failed bench ends without waiting for the dac."""

    def __init__(self, work, header, netlist):
        self.work, self.header, self.netlist = work, header, netlist
        self.cells = netlist_cells(netlist)
        self.running = {}
        self.failed = threading.Event()

    def run(self, name, params=None):
        """Runs one deck; returns its log, BenchError on failure."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(
            compose(ROOT / DECKS[name], self.header, self.netlist, self.cells, params))
        # the run's netlist under the name that sign-off gives it in a run
        # folder, where the budget deck's device map reads it
        (folder / "cells.spice").write_text(Path(self.netlist).read_text())
        if self.failed.is_set():
            raise BenchError(f"{name}: not run after a failure")
        # stdout and stderr apart: merged, ngspice's notes split echoed lines
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        self.running[name] = proc
        if self.failed.is_set():
            proc.terminate()
        try:
            out, err = proc.communicate(timeout=DECK_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.communicate()
            self.stop()
            raise BenchError(f"{name}: no end after {DECK_TIMEOUT_S} s") from None
        finally:
            self.running.pop(name, None)
        log = out + err
        (folder / "run.log").write_text(log)
        try:
            check_run(name, proc.returncode, log)
        except BenchError:
            self.stop()
            raise
        return log

    def stop(self):
        """Ends the decks still running (only those this bench started)."""
        self.failed.set()
        for proc in list(self.running.values()):
            proc.terminate()


def check_run(name, returncode, log):
    """BenchError if ngspice exited non-zero or the log reports an error."""
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exit {returncode}")
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")


def post_run(name, work):
    """Runs benches/NAME_post.py on the deck's folder; returns its output."""
    post = subprocess.run([sys.executable, str(ROOT / f"benches/{name}_post.py"), str(work / name)],
                          capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"{name}: {name}_post failed: {post.stderr.strip()}")
    return post.stdout


def run_model(work, params_file):
    """Compiles and runs model_top in Icarus; returns its output."""
    image = work / "model_top.vvp"
    sources = [ROOT / "model/model_top.sv", ROOT / "model/column_model.sv",
               ROOT / "rtl/sar_trim.sv"]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"model: iverilog failed: {compile_.stderr.strip()}")
    proc = subprocess.run(["vvp", "-n", str(image), f"+params={params_file}"], cwd=work,
                          capture_output=True, text=True, timeout=600)
    (work / "model.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "error" in proc.stdout.lower() or "FATAL" in proc.stdout:
        raise BenchError(f"model: the Icarus run failed, see {work / 'model.log'}")
    return proc.stdout


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    decks = Decks(work, header, netlist)

    def cell_then_tsa():
        log = decks.run("cell")
        cbl = figures(log, CELL_FIGURES, "cell")["cbl_ff"]
        return log, decks.run("tsa", {"cdata": f"{cbl:.4g}f"})

    # the dac deck, the longest, runs beside all the others
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = {"dac": pool.submit(decks.run, "dac"),
                "dac_cal": pool.submit(decks.run, "dac_cal"),
                "budget": pool.submit(decks.run, "budget"),
                "cell_tsa": pool.submit(cell_then_tsa),
                "read": pool.submit(decks.run, "read"),
                "logic": pool.submit(decks.run, "logic")}
        wait(jobs.values(), return_when=FIRST_EXCEPTION)
        for job in jobs.values():
            if job.done() and job.exception():
                decks.stop()
                raise job.exception()
        logs = {name: job.result() for name, job in jobs.items() if name != "cell_tsa"}
        logs["cell"], logs["tsa"] = jobs["cell_tsa"].result()

    post = post_run("read", work)
    budget = figures(post_run("budget", work),
                     [f"{group}{suffix}" for group in GROUPS for suffix in ("_mv", "_cm_weight")],
                     "budget")

    tables = dac_tables(logs["dac"], logs["dac_cal"])
    tsa = figures(logs["tsa"], ("tsa_50_ps", "tsa_100_ps", "tsa_200_ps"), "tsa")
    logic = figures(logs["logic"], ("wle_se_ps", "wle_wl_en_ps", "latch_set_ps",
                                    "latch_reset_ps"), "logic")
    cell = figures(logs["cell"], CELL_FIGURES, "cell")
    transistor_ns = read_access(post)

    params = parameters(tables, budget, tsa, logic, cell)
    params_file = work / "model_params.txt"
    write_params(params, params_file)
    cycles, residual, cm_min, cm_max, model_ns = model_results(run_model(work, params_file))

    print(f"cal_cycles = {cycles}")
    print(f"residual_mv = {residual:.3f}")
    print(f"cm_min_mv = {cm_min:.3f}")
    print(f"cm_max_mv = {cm_max:.3f}")
    print(f"access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"access_error_pct = {error_pct(model_ns, transistor_ns):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
