# ==============================================================================
# deckrun.py: run a bench deck around stand-in cells for tests
# ==============================================================================
"""Runs a bench deck in plain ngspice with cells of the test's choosing.

The tests of the benches' own measurement code (bisections, crossings, error
counts) replace a block by a stand-in with a known answer, so the deck's
measurement is checked without the block's own spread."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Typical-corner model files, in the order the kit's combined library loads them
TT_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def inline(text):
    """Puts the project's own included files in place, as sign-off does."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            lines.append(inline(Path(words[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def header(vdd=1.8, temp=27, models=True):
    lines = ["* test run", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    if models:
        lines += [f".include {PDK / m}" for m in TT_MODELS]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, cells=(), vdd=1.8, temp=27, models=True, timeout=600, includes=None):
    """Returns (exit code, {figure: value}, log text).

    includes maps a project file that the deck includes (such as
    "ip/column.spice") to a stand-in file, or to None to drop the include."""
    body = Path(deck).read_text()
    for original, stand_in in (includes or {}).items():
        line = f".include $ROOT/{original}"
        if line not in body:
            raise ValueError(f"{deck} does not include {original}")
        body = body.replace(line, f".include {ROOT / stand_in}" if stand_in else "")
    body = inline(body)
    title, rest = body.split("\n", 1)
    text = header(vdd, temp, models)
    for cell in cells:
        text += inline(Path(cell).read_text()) + "\n"
    text += rest
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "run.sp"
        path.write_text(text)
        proc = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                              capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return proc.returncode, figures, log


def ramp_rc_delay(tau, ramp):
    """Time from the 50% point of a source's linear fall from vdd to 0 over
    ramp to the 50% point of its output through a time constant tau (both
    in the same unit): the sa_core stand-ins' output after se's rise."""
    def level(x):
        if x <= ramp:
            return 1 - (x - tau * (1 - math.exp(-x / tau))) / ramp
        return level(ramp) * math.exp(-(x - ramp) / tau)
    if level(ramp) > 0.5:
        return ramp + tau * math.log(2 * level(ramp)) - ramp / 2
    lo, hi = 0.0, ramp
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if level(mid) > 0.5 else (lo, mid)
    return (lo + hi) / 2 - ramp / 2
