# ==============================================================================
# figures.py: route violations and slack of the flow's reports
# ==============================================================================
"""Read the detailed router's log and OpenSTA's report of each corner and
print the flow bench's figures, one "name = value" line each. Any report
missing, unfinished or unreadable prints no figure and exits 1."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/sky130hd/sar_trim/base/5_2_route.log"

# ---- Detailed routing --------------------------------------------------------
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)

# ---- OpenSTA -----------------------------------------------------------------
NUMBER = r"(-?\d+(?:\.\d+)?)"
CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
DERATE = re.compile(r"^derate early 0\.95 late 1\.05\s*$", re.M)
WORST = {"max": re.compile(r"^worst slack max " + NUMBER + r"\s*$", re.M),
         "min": re.compile(r"^worst slack min " + NUMBER + r"\s*$", re.M)}


class ReportError(Exception):
    """A report is missing, unfinished or unreadable."""


def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = list(ROUTE_COUNT.finditer(text))
    if not counts:
        raise ReportError("route log: no violation count")
    if len(counts) != text.count("DRT-0199"):
        raise ReportError("route log: an unreadable violation count")
    done = list(ROUTE_DONE.finditer(text))
    if not done or done[-1].start() < counts[-1].start():
        raise ReportError("route log: detailed routing did not complete")
    return int(counts[-1].group(1))


def slack(text, corner):
    """Worst setup (max) and hold (min) slack in ns of one corner's report."""
    named = CORNER.findall(text)
    if named != [corner]:
        raise ReportError(f"timing report: corner {named} where {corner} was expected")
    if not DERATE.search(text):
        raise ReportError(f"timing report {corner}: no 5% derate")
    found = {}
    if sum(len(p.findall(text)) for p in WORST.values()) != text.count("worst slack"):
        raise ReportError(f"timing report {corner}: an unreadable worst slack line")
    for check, pattern in WORST.items():
        values = pattern.findall(text)
        if len(values) != 1:
            raise ReportError(f"timing report {corner}: {len(values)} worst {check} slack lines")
        found[check] = float(values[0])
    return found["max"], found["min"]


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Figures of a flow run in folder work, in the order they are printed."""
    work = Path(work)
    out = {"route_violations": route_violations(read(work / ROUTE_LOG))}
    for corner in CORNERS:
        setup, hold = slack(read(work / f"sta_{corner}.rpt"), corner)
        out[f"setup_slack_{corner}_ns"] = setup
        out[f"hold_slack_{corner}_ns"] = hold
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FLOW_WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
