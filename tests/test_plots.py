# ==============================================================================
# test_plots.py: the datasheet's plot script on a stand-in run
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "plots_run"
PNGS = ("vos_code.png", "offset_trim.png", "access.png")

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def run(folder, out):
    proc = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(folder), str(out)],
                          capture_output=True, text=True)
    return proc.returncode, proc.stdout, proc.stderr


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(STANDIN, folder)
    return folder


# ---- known values ------------------------------------------------------------

def test_standin_figures(tmp_path):
    code, out, err = run(STANDIN, tmp_path)
    assert code == 0, err
    assert "vos_code tt: read -60.00 to 60.00 mV, cal -52.50 to 52.50 mV" in out
    assert "offset before trim: 3 seeds at tt, sigma 10.000 mV" in out
    assert "residual ss_cold: -3.00 to 2.50 mV, 2 seeds" in out
    assert "access tt 1.80 V -40 C: wordline 0.8000 ns, wle 1.2000 ns" in out
    for name in PNGS:
        assert (tmp_path / name).stat().st_size > 1000


def test_wle_to_dout_both_edges():
    folder = STANDIN / "spec" / "read" / "tt_temp_-40"
    assert plots.wle_to_dout(folder / "read_dv1.dat") == pytest.approx([1.0, 1.2], abs=1e-6)
    assert plots.wle_to_dout(folder / "read_dv0.dat") == pytest.approx([1.1, 0.9], abs=1e-6)


def test_dac_tables_sign():
    read = plots.dac_table(STANDIN / "spec" / "dac" / "tt" / "run.log", "read")
    cal = plots.dac_table(STANDIN / "spec" / "dac_cal" / "tt" / "run.log", "cal")
    assert read[15] == 60 and read[-15] == -60
    assert cal[2] == 7


# ---- missing or garbled input ------------------------------------------------

def test_garbled_dac_log_fails(copy, tmp_path):
    shutil.copy(CASES / "plots_dac_garbled.log", copy / "spec" / "dac" / "tt" / "run.log")
    out = tmp_path / "out"
    out.mkdir()
    code, _, err = run(copy, out)
    assert code == 1
    assert "garbled line" in err
    assert not list(out.iterdir())


def test_missing_calibration_table_fails(copy, tmp_path):
    shutil.rmtree(copy / "spec" / "dac_cal")
    code, _, err = run(copy, tmp_path)
    assert code == 1 and "dac_cal" in err


def test_table_in_the_wrong_log_fails(copy, tmp_path):
    # the read log holding a calibration line is the wrong deck's log
    log = copy / "spec" / "dac" / "tt" / "run.log"
    log.write_text(log.read_text() + "dac cal entry 3 code -12 hp 0 hn 0 vos_mv -42\n")
    code, _, err = run(copy, tmp_path)
    assert code == 1 and "cal entry in the read table" in err


def test_missing_bench_fails(copy, tmp_path):
    shutil.rmtree(copy / "spec" / "trim")
    code, _, err = run(copy, tmp_path)
    assert code == 1 and "trim" in err


def test_missing_figure_fails(copy, tmp_path):
    (copy / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("offset_mv = \n")
    code, _, err = run(copy, tmp_path)
    assert code == 1 and "offset_mv" in err


def test_dout_still_fails(copy, tmp_path):
    dat = copy / "spec" / "read" / "tt_temp_-40" / "read_dv1.dat"
    dat.write_text(" time v(vdd) v(dout)\n 0 1.8 0\n 2e-8 1.8 0\n 4.5e-8 1.8 0\n")
    code, _, err = run(copy, tmp_path)
    assert code == 1 and "does not move" in err


def test_missing_run_folder_fails(tmp_path):
    code, _, err = run(tmp_path / "none", tmp_path)
    assert code == 1 and "no such run folder" in err
