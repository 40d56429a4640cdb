# ==============================================================================
# test_sa_benches.py: offset, dac and decide benches around sa_core stand-ins
# ==============================================================================
"""Each bench runs around a behavioural sa_core with a known offset, code
shift and output delay (and, for the decide bench's memory check, a known
dependence on the decision before); a stand-in that never decides, or whose
outputs are swapped, must make the bench fail without printing its figures."""

from pathlib import Path

import pytest

import deckrun

ROOT = deckrun.ROOT
CASES = ROOT / "tests" / "cases"
LOAD = CASES / "sa_standin_outlatch.spice"
BIAS = CASES / "sa_standin_bias.spice"

# Stand-in constants, as written in their files
UNIT = 2.9
TAU_FAST = 100e-12 * 0.6931 * 1e12
TAU_SLOW = 150e-12 * 0.6931 * 1e12


def bench(name, standin):
    return deckrun.run(ROOT / "benches" / f"{name}.sp",
                       cells=[CASES / f"sa_standin_{standin}.spice", LOAD, BIAS],
                       models=False, timeout=300)


# ---- offset -------------------------------------------------------------------

@pytest.mark.parametrize("standin, expected", [("pos", 7.3), ("neg", -4.1)])
def test_offset_finds_known_offset(standin, expected):
    code, figures, log = bench("offset", standin)
    assert code == 0, log[-2000:]
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_offset_fails_without_decision(standin):
    code, figures, log = bench("offset", standin)
    assert code != 0
    assert "offset_mv" not in figures


# ---- dac ----------------------------------------------------------------------

def test_dac_positive_stand_in():
    code, figures, log = bench("dac", "pos")
    assert code == 0, log[-2000:]
    assert figures["vos0_mv"] == pytest.approx(7.3, abs=0.1)
    assert figures["span_pos_mv"] == pytest.approx(15 * UNIT + 1.0, abs=0.1)
    assert figures["span_neg_mv"] == pytest.approx(-15 * UNIT, abs=0.1)
    assert figures["step_max_mv"] == pytest.approx(UNIT + 1.0, abs=0.1)
    assert figures["half_pos_mv"] == pytest.approx(0.5 * UNIT, abs=0.1)
    assert figures["half_neg_mv"] == pytest.approx(-0.4 * UNIT, abs=0.1)


def test_dac_negative_stand_in():
    code, figures, log = bench("dac", "neg")
    assert code == 0, log[-2000:]
    assert figures["vos0_mv"] == pytest.approx(-4.1, abs=0.1)
    assert figures["span_pos_mv"] == pytest.approx(15 * UNIT, abs=0.1)
    assert figures["span_neg_mv"] == pytest.approx(-15 * UNIT - 1.6, abs=0.1)
    assert figures["step_max_mv"] == pytest.approx(UNIT + 1.6, abs=0.1)
    assert figures["half_pos_mv"] == pytest.approx(0.4 * UNIT, abs=0.1)
    assert figures["half_neg_mv"] == pytest.approx(-0.5 * UNIT, abs=0.1)


def test_dac_fails_without_decision():
    code, figures, log = bench("dac", "dead")
    assert code != 0
    assert not {"span_pos_mv", "span_neg_mv", "step_max_mv"} & set(figures)


# ---- decide -------------------------------------------------------------------

def decision_times(log):
    return [float(line.split("=")[1]) for line in log.splitlines()
            if line.strip().startswith("decision_ps =")]


@pytest.mark.parametrize("standin, above, below", [
    ("pos", TAU_FAST, TAU_SLOW),
    ("neg", TAU_SLOW, TAU_FAST),
])
def test_decide_times_in_order(standin, above, below):
    code, figures, log = bench("decide", standin)
    assert code == 0, log[-2000:]
    times = decision_times(log)
    assert times == pytest.approx([above, below] * 3, abs=1.0)


def test_decide_offsets_follow_code():
    code, figures, log = bench("decide", "pos")
    assert code == 0, log[-2000:]
    offsets = [float(line.split()[-1]) for line in log.splitlines()
               if line.startswith("decide code")]
    assert offsets == pytest.approx([7.3, 7.3 + 15 * UNIT + 1.0,
                                     7.3 - 15 * UNIT], abs=0.1)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_decide_fails_without_decision(standin):
    code, figures, log = bench("decide", standin)
    assert code != 0
    assert not decision_times(log)
    assert "memory_mv" not in figures


# ---- decide: memory of the decision before -----------------------------------

def memory_flips(log):
    """{(net, first): flip point in mV} from the memory check's lines."""
    flips = {}
    for line in log.splitlines():
        if line.startswith("decide memory"):
            words = line.split()
            flips[(int(words[3]), int(words[5]))] = float(words[7])
    return flips


@pytest.mark.parametrize("standin, expected", [
    ("memory_up", 1.6),
    ("memory_down", 2.6),
    ("pos", 0.0),
])
def test_decide_memory_known(standin, expected):
    code, figures, log = bench("decide", standin)
    assert code == 0, log[-2000:]
    assert figures["memory_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("standin, shift", [("memory_up", 0.8),
                                            ("memory_down", -1.3)])
def test_decide_memory_follows_first_decision(standin, shift):
    # first 1: the first decision was for out; its flip point moves by shift
    code, figures, log = bench("decide", standin)
    assert code == 0, log[-2000:]
    flips = memory_flips(log)
    for net in (0, 1):
        assert flips[(net, 1)] == pytest.approx(7.3 + shift, abs=0.1)
        assert flips[(net, 0)] == pytest.approx(7.3 - shift, abs=0.1)


def test_decide_memory_fails_outside_bracket():
    # a flip point 60 mV from the offset leaves the bracket: no figure
    code, figures, log = bench("decide", "memory_huge")
    assert code != 0
    assert "memory_mv" not in figures
