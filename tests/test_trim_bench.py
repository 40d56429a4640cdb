# ==============================================================================
# test_trim_bench.py: trim bench's bisection around a known offset
# ==============================================================================
"""The trim deck runs with the real search logic around a column stand-in
whose offset is vos0 + 3 mV x code (+/- 1.5 mV for a half unit)."""

from pathlib import Path

import pytest

import deckrun

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/trim.sp"
MODEL = ROOT / "tests/cases/trim_column_model.spice"
LOGIC = ROOT / "build/rtl/sar_trim_cosim.so"


def run_with(tmp_path, vos0, stuck=None, cmk=0.0):
    text = MODEL.read_text().replace(".param vos0=0 step=3m cmk=0",
                                     f".param vos0={vos0} step=3m cmk={cmk}")
    if stuck is not None:
        text = text.replace("bcmp  cmp  vss v = (v(bl0) - v(blb0) > v(vos)) ? v(vdd) : 0",
                            f"bcmp  cmp  vss v = {stuck}*v(vdd)")
    model = tmp_path / "column_model.spice"
    model.write_text(text)
    return deckrun.run(DECK, models=False,
                       includes={"ip/column.spice": model, "ip/array.spice": None})


@pytest.fixture(autouse=True)
def needs_logic():
    assert LOGIC.is_file(), "build the search logic first: make rtl"


@pytest.mark.parametrize("vos0, code, residual", [
    (7.3e-3, -2, 1.3),     # 7.3 / 3 = 2.43 rounds to 2
    (-4.1e-3, 1, -1.1),    # -4.1 / 3 = -1.37 rounds to -1
    (-40.0e-3, 13, -1.0),  # 13.33 rounds to 13
])
def test_residual_and_code_are_known(tmp_path, vos0, code, residual):
    status, figures, log = run_with(tmp_path, vos0)
    assert status == 0, log[-2000:]
    assert figures["code"] == code
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.05)
    assert figures["residual_cal_mv"] == pytest.approx(residual, abs=0.05)
    assert figures["cm_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("vos0, cmk, code, residual, residual_cal", [
    # the search sees 5.3 mV at vdd: code -2; a read sees 7.3 - 6 mV
    (7.3e-3, -2.0e-3, -2, 1.3, -0.7),
    # the search sees -3.1 mV: code -1 would be wrong, -3.1 / 3 rounds to -1
    (-4.1e-3, 1.0e-3, 1, -1.1, -0.1),
    # the search sees 9.3 mV: code -3; a read sees 7.3 - 9 mV
    (7.3e-3, 2.0e-3, -3, -1.7, 0.3),
])
def test_common_mode_term_is_split_off(tmp_path, vos0, cmk, code, residual, residual_cal):
    status, figures, log = run_with(tmp_path, vos0, cmk=cmk)
    assert status == 0, log[-2000:]
    assert figures["code"] == code
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.05)
    assert figures["residual_cal_mv"] == pytest.approx(residual_cal, abs=0.05)
    assert figures["cm_mv"] == pytest.approx(cmk * 1e3, abs=0.05)


@pytest.mark.parametrize("stuck", [0, 1])
def test_decision_stuck_fails(tmp_path, stuck):
    status, figures, _ = run_with(tmp_path, 0.0, stuck=stuck)
    assert status != 0
    assert "residual_mv" not in figures
