# ==============================================================================
# test_cell_bench.py: cell bench measurements on behavioural stand-ins
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

import deckrun

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/cell.sp"
STANDINS = ROOT / "tests/cases/cell_standins.spice"

VDD = 1.8
ROWS = 16
DATA_LINE_F = 10e-15
READ_AT_S = 0.5e-9
NEAR_V = 0.05

NOMINAL = dict(racc_q=18e3, racc_qb=18e3, rdown=1e3, rup=40e3, vm=0.9,
               cnode=20e-15, cbit=5e-15, rpre_bl=5e3, rpre_blb=5e3)


# ---- helpers -----------------------------------------------------------------

def standins(tmp_path, **change):
    """Writes the stand-in cells with some parameters changed."""
    text = STANDINS.read_text()
    for name, value in change.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text)
        assert count == 1, name
    path = tmp_path / "standins.spice"
    path.write_text(text)
    return path


def run(tmp_path, cells=None, **change):
    path = cells or standins(tmp_path, **change)
    return deckrun.run(DECK, cells=[path])


def step(x, vm):
    return 0.5 * (1 + math.tanh((x - vm) / 0.01))


def write_trip(p, racc):
    """Bitline level at which the 1 node reaches vm against its pull-up."""
    return p["vm"] - (VDD - p["vm"]) * racc / p["rup"]


def read_trip(p, racc):
    """Forced node level at which the opposite node equals it, read bias."""
    share = (1 / p["rup"] + 1 / racc) / (1 / p["rdown"] + 1 / p["rup"])
    return p["vm"] + 0.01 * math.atanh(2 * share - 1)


def bump(p, racc, dt=1e-13):
    """Peak of the 0 node after a wordline step, its bitline drooping."""
    node, bitline, peak = 0.0, VDD, 0.0
    while node >= peak:
        peak = node
        access = (bitline - node) / racc
        node += (access - node / p["rdown"]) / p["cnode"] * dt
        bitline -= access / bitline_f(p) * dt
    return peak


def bitline_f(p):
    return ROWS * p["cbit"] + DATA_LINE_F


def write_time(p, racc_fall, racc_rise, dt=1e-13):
    """Wordline 50% to the storage nodes crossing, with the written bitline at
    0 V and the other one floating from vdd."""
    vm, c, cbl = p["vm"], p["cnode"], bitline_f(p)
    fall, rise, other, t = VDD, 0.0, VDD, 0.0
    while fall > rise:
        access = (other - rise) / racc_rise
        i_fall = (-fall / racc_fall - fall / p["rdown"] * step(rise, vm)
                  + (VDD - fall) / p["rup"] * (1 - step(rise, vm)))
        i_rise = (access - rise / p["rdown"] * step(fall, vm)
                  + (VDD - rise) / p["rup"] * (1 - step(fall, vm)))
        fall += i_fall / c * dt
        rise += i_rise / c * dt
        other -= access / cbl * dt
        t += dt
    return t


def expected(p):
    sides = (p["racc_q"], p["racc_qb"])
    tau_read = [(r + p["rdown"]) * bitline_f(p) for r in sides]
    recover = [r * bitline_f(p) * math.log(VDD / NEAR_V)
               for r in (p["rpre_bl"], p["rpre_blb"])]
    margins = [read_trip(p, p["racc_qb"]) - bump(p, p["racc_q"]),
               read_trip(p, p["racc_q"]) - bump(p, p["racc_qb"])]
    return {
        "errors": 0,
        "wl_rise_ps": 100,
        "read_ua": min(VDD / (r + p["rdown"]) for r in sides) * 1e6,
        "write_trip_v": min(write_trip(p, r) for r in sides),
        "disturb_mv": max(bump(p, r) for r in sides) * 1e3,
        "read_margin_mv": min(margins) * 1e3,
        "read_diff_mv": min(VDD * (1 - math.exp(-READ_AT_S / t))
                            for t in tau_read) * 1e3,
        "write_ps": max(write_time(p, p["racc_q"], p["racc_qb"]),
                        write_time(p, p["racc_qb"], p["racc_q"])) * 1e12,
        "recover_ps": max(recover) * 1e12,
        "cbl_ff": bitline_f(p) * 1e15,
    }


# Relative tolerance of each figure. The write trip is read on a ramp, so the
# cell's lag lowers it.
TOLERANCE = {"wl_rise_ps": 0.03, "read_ua": 0.01, "write_trip_v": 0.10,
             "disturb_mv": 0.03, "read_margin_mv": 0.03, "read_diff_mv": 0.05,
             "write_ps": 0.05, "recover_ps": 0.03, "cbl_ff": 0.03}


def check(figures, want):
    assert figures["errors"] == 0
    for name, tolerance in TOLERANCE.items():
        assert figures[name] == pytest.approx(want[name], rel=tolerance), name


# ---- known answers -----------------------------------------------------------

@pytest.mark.parametrize("change", [
    {},
    dict(racc_q=9e3, racc_qb=9e3, cnode=40e-15, cbit=10e-15,
         rpre_bl=2.5e3, rpre_blb=2.5e3),
])
def test_known_answers(tmp_path, change):
    p = dict(NOMINAL, **change)
    code, figures, log = run(tmp_path, **change)
    assert code == 0, log[-2000:]
    check(figures, expected(p))


# ---- worst of the two values, in both orders ---------------------------------

def test_worst_of_both_values(tmp_path):
    strong_q = dict(racc_q=9e3, racc_qb=18e3, rpre_bl=10e3, rpre_blb=5e3)
    strong_qb = dict(racc_q=18e3, racc_qb=9e3, rpre_bl=5e3, rpre_blb=10e3)
    runs = []
    for change in (strong_q, strong_qb):
        code, figures, log = run(tmp_path, **change)
        assert code == 0, log[-2000:]
        check(figures, expected(dict(NOMINAL, **change)))
        runs.append(figures)
    for name in TOLERANCE:
        assert runs[0][name] == pytest.approx(runs[1][name], rel=0.01), name
    # and the worst is the weak side's figure, not the mean of the two
    weak, strong = expected(NOMINAL), expected(dict(NOMINAL, racc_q=9e3, racc_qb=9e3))
    assert runs[0]["read_ua"] == pytest.approx(weak["read_ua"], rel=0.01)
    assert runs[0]["disturb_mv"] == pytest.approx(strong["disturb_mv"], rel=0.03)
    assert runs[0]["recover_ps"] == pytest.approx(2 * weak["recover_ps"], rel=0.03)


def test_read_sign_follows_the_data_lines(tmp_path):
    # a mux that crosses the pair, with the driver crossed too so that writes
    # still land: every read then shows the wrong sign
    text = STANDINS.read_text()
    for old, new in [
            ("btg0     bl0  dl   i = v(bl0,dl)", "btg0     bl0  dlb  i = v(bl0,dlb)"),
            ("btgb0    blb0 dlb  i = v(blb0,dlb)", "btgb0    blb0 dl   i = v(blb0,dl)"),
            ("(1-tanh((v(din", "(1#tanh((v(din"),
            ("(1+tanh((v(din", "(1-tanh((v(din"),
            ("(1#tanh((v(din", "(1+tanh((v(din")]:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "crossed.spice"
    path.write_text(text)
    code, figures, log = run(tmp_path, cells=path)
    assert code == 0, log[-2000:]
    assert figures["errors"] == 0
    want = expected(NOMINAL)["read_diff_mv"]
    assert figures["read_diff_mv"] == pytest.approx(-want, rel=0.05)


# ---- failures ----------------------------------------------------------------

def test_unwritable_cell_fails(tmp_path):
    # a pull-up stronger than the access device: no write ever lands, so the
    # flip measurements fail instead of keeping a stale value
    code, figures, log = run(tmp_path, rup=1e3)
    assert code != 0
    assert "measurement t_flip1 failed" in log
    assert "write_ps" not in figures
    assert "write_trip_v" not in figures
    assert figures["errors"] == 2


def test_destructive_read_is_counted(tmp_path):
    # an access device twice the pull-down: reading the 1 flips the cell, so
    # the read is an error and the write of 0 finds nothing to flip
    code, figures, log = run(tmp_path, racc_qb=500)
    assert code != 0
    assert "measurement t_flip0 failed" in log
    assert figures["errors"] == 1


def test_cell_flipped_by_held_bitlines_reads_negative(tmp_path):
    # survives a read from precharged bitlines, not one from held bitlines
    code, figures, log = run(tmp_path, racc_qb=1e3)
    assert code == 0, log[-2000:]
    assert figures["errors"] == 0
    assert figures["read_ua"] == pytest.approx(-VDD / 19e3 * 1e6, rel=0.01)


def test_missing_cell_fails(tmp_path):
    text = STANDINS.read_text()
    start = text.index(".subckt bitcell")
    end = text.index(".ends bitcell") + len(".ends bitcell")
    path = tmp_path / "no_bitcell.spice"
    path.write_text(text[:start] + text[end:])
    code, figures, log = run(tmp_path, cells=path)
    assert code != 0
    assert not set(TOLERANCE) & set(figures)


def test_garbled_cell_file_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(STANDINS.read_text().replace("bacc_q   bl   q    i =",
                                                 "bacc_q   bl   q    i = ((("))
    code, figures, log = run(tmp_path, cells=path)
    assert code != 0
    assert not set(TOLERANCE) & set(figures)
