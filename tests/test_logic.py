# ==============================================================================
# test_logic.py: the logic command bench around a known-answer model
# ==============================================================================
"""benches/logic.py runs sar_trim's self-checking bench and reset test in
Icarus around tests/cases/column_model_standin.sv (linear table, 3 mV step).
The unchanged search gives no failure and no unknown output; slips put into
copies of sar_trim.sv must be seen; a compile error, a run that stops early
or a garbled log must give no figure and a non-zero exit."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "sar_trim.sv"
STANDIN = ROOT / "tests" / "cases" / "column_model_standin.sv"

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$", re.M)


def logic(tmp_path, *args, rtl=RTL, model=STANDIN):
    run = subprocess.run([sys.executable, str(LOGIC), "--rtl", str(rtl), "--model", str(model),
                          "--out", str(tmp_path / "run"), *args],
                         cwd=ROOT, capture_output=True, text=True)
    return run.returncode, dict((k, int(v)) for k, v in FIGURE.findall(run.stdout)), run


def mutant(tmp_path, old, new, source=RTL, name="sar_trim.sv"):
    text = source.read_text()
    assert text.count(old) == 1, f"mutation site not found once: {old}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ---- The search as built ------------------------------------------------------

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """(status, figures, run, folder of the logs) of the unchanged search"""
    tmp = tmp_path_factory.mktemp("clean")
    return (*logic(tmp), tmp / "run")


def test_clean_search_passes(clean):
    status, fig, run, _ = clean
    assert status == 0, run.stderr
    assert set(fig) == {"failures", "checks", "unknown_outputs"}
    assert fig["failures"] == 0 and fig["unknown_outputs"] == 0
    assert fig["checks"] > 10000


def test_bench_covers_its_cases(clean):
    log = (clean[3] / "logic_bench.log").read_text()
    cases = int(re.search(r"^cases = (\d+)$", log, re.M).group(1))
    assert cases == 31 + 60 + 1 + 8 + 200 + 11   # codes, boundaries, zero, beyond, random, reset


# ---- Planted slips ----------------------------------------------------------------

def test_kept_bit_on_wrong_polarity_is_seen(tmp_path):
    rtl = mutant(tmp_path, "else if (dec == pos)", "else if (dec != pos)")
    status, fig, run = logic(tmp_path, rtl=rtl)
    assert status == 0, run.stderr
    assert fig["failures"] > 0
    assert "logic: FAIL" in run.stderr and "expected" in run.stderr


def test_half_units_on_the_sign_side_are_seen(tmp_path):
    # truncation instead of rounding: the boundary cases fail
    rtl = mutant(tmp_path, "hp    <= pos_next;          // half unit opposite to the sign\n"
                           "          hn    <= ~pos_next;",
                 "hp    <= ~pos_next;\n          hn    <= pos_next;")
    status, fig, run = logic(tmp_path, rtl=rtl)
    assert status == 0, run.stderr
    assert fig["failures"] > 0
    assert "residual" in run.stderr or "code" in run.stderr


def test_done_a_cycle_late_is_seen(tmp_path):
    rtl = mutant(tmp_path, "if (trial == 3'd5)", "if (trial == 3'd6)")
    status, fig, run = logic(tmp_path, rtl=rtl)
    assert status == 0, run.stderr
    assert fig["failures"] > 0
    assert "designed 11" in run.stderr


def test_output_left_out_of_reset_is_unknown(tmp_path):
    rtl = mutant(tmp_path, "      hp    <= 1'b0;\n      hn    <= 1'b0;\n      done  <= 1'b0;",
                 "      hn    <= 1'b0;\n      done  <= 1'b0;")
    status, fig, run = logic(tmp_path, rtl=rtl)
    assert status == 0, run.stderr
    assert fig["unknown_outputs"] == 1
    assert "UNKNOWN hp" in run.stderr


# ---- Runs and logs that give no figure ------------------------------------------------

def test_compile_error_gives_no_figure(tmp_path):
    rtl = mutant(tmp_path, "  state_t      state;", "  state_t      state")
    status, fig, run = logic(tmp_path, rtl=rtl)
    assert status != 0 and fig == {}


def test_run_stopped_early_gives_no_figure(tmp_path):
    model = mutant(tmp_path, "  initial begin\n", "  initial #5000 $finish;\n  initial begin\n",
                   source=STANDIN, name="column_model.sv")
    status, fig, run = logic(tmp_path, model=model)
    assert status != 0 and fig == {}
    assert "stopped early" in run.stderr


def test_missing_model_gives_no_figure(tmp_path):
    status, fig, run = logic(tmp_path, model=tmp_path / "none.sv")
    assert status != 0 and fig == {}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("end of logic bench", ""),              # stopped early
    lambda text: re.sub(r"^failures = \d+$", "failures = ", text, flags=re.M),
    lambda text: re.sub(r"^checks = \d+$", "", text, flags=re.M),
    lambda text: re.sub(r"^failures = \d+$", "failures = 3", text, flags=re.M),  # no FAIL lines
    lambda text: text.replace("failures = 0", "failures = 0\nfailures = 0"),
    lambda text: text[: len(text) // 2],                               # cut
])
def test_garbled_bench_log_gives_no_figure(clean, tmp_path, garble):
    folder = clean[3]
    bench = tmp_path / "bench.log"
    bench.write_text(garble((folder / "logic_bench.log").read_text()))
    status, fig, run = logic(tmp_path, "--logs", str(bench), str(folder / "logic_reset.log"))
    assert status != 0 and fig == {}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("end of reset test", ""),
    lambda text: re.sub(r"^unknown_outputs = \d+$", "unknown_outputs = x", text, flags=re.M),
    lambda text: re.sub(r"^unknown_outputs = \d+$", "unknown_outputs = 2", text, flags=re.M),
    lambda text: re.sub(r"^reset_samples = \d+$", "reset_samples = 0", text, flags=re.M),
])
def test_garbled_reset_log_gives_no_figure(clean, tmp_path, garble):
    folder = clean[3]
    reset = tmp_path / "reset.log"
    reset.write_text(garble((folder / "logic_reset.log").read_text()))
    status, fig, run = logic(tmp_path, "--logs", str(folder / "logic_bench.log"), str(reset))
    assert status != 0 and fig == {}


def test_logs_as_written_parse(clean):
    folder = clean[3]
    run = subprocess.run([sys.executable, str(LOGIC), "--logs", str(folder / "logic_bench.log"),
                          str(folder / "logic_reset.log")], capture_output=True, text=True)
    assert run.returncode == 0
    assert dict((k, int(v)) for k, v in FIGURE.findall(run.stdout)) == \
        {"failures": 0, "checks": clean[1]["checks"], "unknown_outputs": 0}
