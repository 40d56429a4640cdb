# ==============================================================================
# test_generated.py: committed generated files match their generators
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = [
    ("ip/gen_array.py", ["ip/array.spice"]),
    ("benches/gen_column.py", ["benches/column_stimulus.spice", "benches/column_schedule.csv"]),
    ("benches/gen_read_data.py", ["benches/read_data.spice", "benches/power_data.spice"]),
]


@pytest.mark.parametrize("generator, outputs", GENERATED)
def test_generated_file_is_current(generator, outputs):
    before = {name: (ROOT / name).read_text() for name in outputs}
    subprocess.run([sys.executable, str(ROOT / generator)], cwd=ROOT, check=True)
    for name in outputs:
        assert (ROOT / name).read_text() == before[name], f"{name} is stale: run {generator}"
