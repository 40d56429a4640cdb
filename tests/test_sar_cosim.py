# ==============================================================================
# test_sar_cosim.py: sar_trim in d_cosim, and ctrl, sae_chain, outlatch at tt
# ==============================================================================
"""benches/logic_cosim.sp runs sar_trim (Verilator, d_cosim) around a model sense
amplifier of known 3 mV step: every final code must be the rounded one (DR1),
done must come within 40 cycles, and a broken sense amplifier must give the
saturated code it forces. benches/logic_cells.sp checks ctrl's equations and
the chain and latch delays on the transistor cells at tt; its measurement code
is checked by faults put into copies of the cells."""

import subprocess
from pathlib import Path

import pytest

import deckrun

ROOT = deckrun.ROOT
CASES = ROOT / "tests" / "cases"
COSIM = ROOT / "benches" / "logic_cosim.sp"
CELLS = ROOT / "benches" / "logic_cells.sp"
IP = ROOT / "ip"

STEP_MV = 3.0                      # sar_sa_model's trim step
# V_os0 of each case of logic_cosim.sp, in order (k x step +/- 0.1 mV and
# (k + 1/2) x step +/- 0.1 mV, both signs, and two past the span)
VOS0_MV = [5.9, -5.9, 6.1, -9.1, 4.6, 4.4, -4.6, -4.4, -0.1, 0.1,
           44.9, -42.1, 20.9, -27.1, -50.0, 50.0]


def rounded_code(vos_mv):
    """Code c (V_os = V_os0 + c x step) leaving the smallest residual."""
    code = -int(round(vos_mv / STEP_MV))
    return max(-15, min(15, code))


@pytest.fixture(scope="module")
def logic():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    return ROOT / "build" / "rtl" / "sar_trim_cosim.so"


def cosim(sa_cell, deck=COSIM):
    return deckrun.run(deck, [CASES / sa_cell], models=False)


def codes(figures):
    return [figures[f"code_{k}"] for k in range(1, len(VOS0_MV) + 1)]


# ---- sar_trim around the model SA --------------------------------------------

def test_expected_codes_round():
    # the reference itself: rounding, not truncation, at both signs
    assert rounded_code(5.9) == -2 and rounded_code(-5.9) == 2
    assert rounded_code(4.6) == -2 and rounded_code(4.4) == -1
    assert rounded_code(-4.6) == 2 and rounded_code(-4.4) == 1
    assert rounded_code(50.0) == -15 and rounded_code(-50.0) == 15


def test_search_rounds(logic):
    rc, fig, log = cosim("sar_sa_model.spice")
    assert rc == 0, log
    assert codes(fig) == [rounded_code(v) for v in VOS0_MV], log
    for v, c in zip(VOS0_MV, codes(fig)):
        if abs(c) < 15:                      # inside the span: half a step
            assert abs(v + c * STEP_MV) <= STEP_MV / 2
    assert fig["end_errors"] == 0
    cycles = [fig[f"cycles_{k}"] for k in range(1, len(VOS0_MV) + 1)]
    assert all(c == 11 for c in cycles), cycles
    assert max(cycles) <= 40


@pytest.mark.parametrize("cell, sign", [("sar_sa_stuck0.spice", -1),
                                        ("sar_sa_stuck1.spice", +1)])
def test_stuck_decision_saturates(logic, cell, sign):
    rc, fig, log = cosim(cell)
    assert rc == 0, log
    assert codes(fig) == [15 * sign] * len(VOS0_MV)


def test_swapped_outputs_run_away(logic):
    # out/outb swapped: the search drives the offset away, to the rail
    # on the side of V_os0's own sign
    rc, fig, log = cosim("sar_sa_swapped.spice")
    assert rc == 0, log
    assert codes(fig) == [15 if v > 0 else -15 for v in VOS0_MV]


def test_dead_clock_prints_nothing(logic, tmp_path):
    deck = tmp_path / "dead_clock.sp"
    text = COSIM.read_text()
    old = "vclk  sclk 0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)"
    assert old in text
    deck.write_text(text.replace(old, "vclk  sclk 0  0"))
    rc, fig, log = cosim("sar_sa_model.spice", deck)
    assert not any(k.startswith("code_") for k in fig)
    assert "error: done did not rise" in log


def test_missing_logic_fails(logic, tmp_path):
    # a missing build must not pass; should ngspice wait for ever, the run is
    # timed out
    deck = tmp_path / "no_logic.sp"
    deck.write_text(COSIM.read_text().replace("sar_trim_cosim.so", "missing.so"))
    try:
        rc, fig, log = deckrun.run(deck, [CASES / "sar_sa_model.spice"],
                                   models=False, timeout=20)
    except subprocess.TimeoutExpired:
        return
    assert rc != 0 or not any(k.startswith("code_") for k in fig)


# ---- ctrl, sae_chain, outlatch on transistors at tt --------------------------

def cells(ctrl=None, chain=None, latch=None):
    # the amplifier and its trim bias are se's load, as schematics here
    return [ctrl or IP / "ctrl.spice", chain or IP / "sae_chain.spice",
            latch or IP / "outlatch.spice", IP / "sa_core.spice", IP / "trim_bias.spice"]


def faulty(tmp_path, name, old, new):
    text = (IP / name).read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_cells_at_tt():
    rc, fig, log = deckrun.run(CELLS, cells())
    assert rc == 0, log
    assert fig["ctrl_errors"] == 0
    assert 250 < fig["chain_rise_ps"] < 500          # target 0.35 ns
    assert abs(fig["chain_cal_ps"] - fig["chain_rise_ps"]) < 30
    assert fig["wle_se_ps"] > fig["chain_rise_ps"]
    assert fig["wle_wl_en_ps"] < 250
    assert fig["se_wl_off_ps"] < 400
    assert fig["latch_set_ps"] < 250 and fig["latch_reset_ps"] < 250


# Listed miss: the chain's weak reset devices, which cut its short-circuit
# current, made the reset edge of se slower than its sense edge.
@pytest.mark.xfail(strict=True, reason="listed miss: se's falling edge is slower than its rising edge")
def test_chain_resets_faster_than_it_fires():
    rc, fig, log = deckrun.run(CELLS, cells())
    assert rc == 0, log
    assert fig["chain_fall_ps"] < fig["chain_rise_ps"]


def test_cells_catch_equalize_fault(tmp_path):
    # eq_b no longer sees cal: the 8 states of the table with cal and wle
    # high, plus the calibration decision of part B
    ctrl = faulty(tmp_path, "ctrl.spice",
                  "xne2  ne   calb vss", "xne2  ne   vdd  vss")
    rc, fig, log = deckrun.run(CELLS, cells(ctrl=ctrl))
    assert fig["ctrl_errors"] == 9, log


def test_cells_catch_inverted_latch(tmp_path):
    # dout buffered from q instead of qb: dout falls where it must rise, so
    # the reset delay comes out negative and the deck prints no figure
    latch = faulty(tmp_path, "outlatch.spice",
                   "xpo   dout qb   vdd", "xpo   dout q    vdd")
    latch.write_text(latch.read_text().replace("xno   dout qb   vss",
                                               "xno   dout q    vss"))
    rc, fig, log = deckrun.run(CELLS, cells(latch=latch))
    assert "ctrl_errors" not in fig and "latch_set_ps" not in fig, log
    assert "error: a delay measure failed" in log


def test_cells_dead_chain_prints_nothing(tmp_path):
    chain = tmp_path / "sae_chain.spice"
    chain.write_text(".subckt sae_chain in se vdd vss\nrse se vss 1k\n.ends\n")
    rc, fig, log = deckrun.run(CELLS, cells(chain=chain))
    assert "chain_rise_ps" not in fig and "ctrl_errors" not in fig
    assert "error: a delay measure failed" in log
