# ==============================================================================
# postrun.py: run a bench's post script on a folder for tests
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, folder):
    """Returns (exit code, {figure: [values in printed order]})."""
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)],
                          capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return proc.returncode, figures
