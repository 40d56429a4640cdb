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
import postrun

ROOT = deckrun.ROOT
CASES = ROOT / "tests" / "cases"
LOAD = CASES / "sa_standin_outlatch.spice"
BIAS = CASES / "sa_standin_bias.spice"

# Stand-in constants, as written in their files
UNIT = 2.9
# 1 kohm into 100 fF (out) or 150 fF (outb), plus the deck's 2 fF wire to the
# output latch on each output; ps from se at 50% to the output at 50%
WIRE = 2e-15
TAU_FAST = 1e3 * (100e-15 + WIRE) * 0.6931 * 1e12
TAU_SLOW = 1e3 * (150e-15 + WIRE) * 0.6931 * 1e12


# The offset and decide decks include the bias and latch schematics for the
# drawn core's configuration; the stand-ins take their place here.
INCLUDED = {"offset": ("ip/trim_bias.spice", "ip/outlatch.spice"),
            "decide": ("ip/trim_bias.spice", "ip/outlatch.spice")}


def bench(name, standin):
    return deckrun.run(ROOT / "benches" / f"{name}.sp",
                       cells=[CASES / f"sa_standin_{standin}.spice", LOAD, BIAS],
                       models=False, timeout=300,
                       includes={path: None for path in INCLUDED.get(name, ())})


# ---- offset -------------------------------------------------------------------

@pytest.mark.parametrize("standin, expected", [("pos", 7.3), ("neg", -4.1)])
def test_offset_finds_known_offset(standin, expected):
    code, figures, log = bench("offset", standin)
    assert code == 0, log[-2000:]
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("standin, calibration, cm", [("pos", 8.9, 1.6),
                                                      ("neg", -4.9, -0.8)])
def test_offset_common_mode_term(standin, calibration, cm):
    # stand-ins move their offset by cm with the inputs at vdd
    code, figures, log = bench("offset", standin)
    assert code == 0, log[-2000:]
    assert figures["cal_offset_mv"] == pytest.approx(calibration, abs=0.1)
    assert figures["cm_mv"] == pytest.approx(cm, abs=0.1)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_offset_fails_without_decision(standin):
    code, figures, log = bench("offset", standin)
    assert code != 0
    assert not {"offset_mv", "cm_mv"} & set(figures)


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


def dac_table(log, table):
    """{code or 'hp'/'hn': vos_mv} of one of the dac bench's tables."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["dac", table]:
            key = "hp" if words[7] == "1" else "hn" if words[9] == "1" else int(words[5])
            rows[key] = float(words[11])
    return rows


@pytest.mark.parametrize("standin, vos0, cm", [("pos", 7.3, 1.6), ("neg", -4.1, -0.8)])
def test_dac_both_tables(standin, vos0, cm):
    code, figures, log = bench("dac", standin)
    assert code == 0, log[-2000:]
    read, cal = dac_table(log, "read"), dac_table(log, "cal")
    assert len(read) == len(cal) == 33
    assert read[5] - read[4] == pytest.approx(UNIT, abs=0.1)
    assert read[0] == pytest.approx(vos0, abs=0.1)
    for key in read:
        assert cal[key] - read[key] == pytest.approx(cm, abs=0.1)
    assert figures["cm_worst_mv"] == pytest.approx(cm, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(UNIT, abs=0.1)


def test_dac_fails_without_decision():
    code, figures, log = bench("dac", "dead")
    assert code != 0
    assert not {"span_pos_mv", "span_neg_mv", "step_max_mv", "cm_worst_mv"} & set(figures)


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


# ---- budget: group sigmas from weights and sizes --------------------------------

# xin1 in two 2 um fingers: for pfet_01v8 (no size factor) the same sigma as
# one 4 um device.
BUDGET_MAP = """finger xin1 x7.msky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 2 1
finger xin1 x3.msky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 2 1
finger xin2 x1.msky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 4 1
finger xnl1 x0.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 1 1
finger xtp0.xc x9.msky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt 1 1
"""

BUDGET_LOG = """budget nominal read vos_mv 0.1
budget device xin1 read group 1 units 1 weight 1.5
budget device xin2 read group 1 units 1 weight -1.5
budget device xnl1 read group 2 units 1 weight 1
budget device xtp0.xc read group 6 units 15 weight 0.1
budget nominal cal vos_mv 0.3
budget device xin1 cal group 1 units 1 weight 1.2
budget device xin2 cal group 1 units 1 weight -1.2
budget device xnl1 cal group 2 units 1 weight 1
budget device xtp0.xc cal group 6 units 15 weight 0.1
vos_nominal_mv = 0.1
vos_nominal_cal_mv = 0.3
"""

# Expected: pfet 5.856/sqrt(4) x 1.5 = 4.392 mV each, 6.211 for the pair;
# nfet_01v8 3.356 x 1.056 x 1.210 x 1.055 (kit size factor) = 4.524 mV;
# lvt 5.456 x 0.1 x sqrt(15) = 2.113 mV. In calibration the pair's weights
# are 0.8 of the read's: 4.969 mV, a common-mode term of 0.2 x 6.211 =
# 1.242 mV and a common-mode weight of 0.8; the others are alike.
BUDGET_EXPECTED = {"input_pair_mv": 6.211, "nmos_latch_mv": 4.524,
                   "trim_units_mv": 2.113, "sigma_rss_mv": 7.969,
                   "input_pair_cal_mv": 4.969, "input_pair_cm_mv": 1.242,
                   "input_pair_cm_weight": 0.8, "nmos_latch_cm_weight": 1.0,
                   "nmos_latch_cm_mv": 0.0, "sigma_rss_cm_mv": 1.242,
                   "sigma_rss_cal_mv": 7.044}


def budget_post(folder, log=BUDGET_LOG, fingers=BUDGET_MAP):
    if log is not None:
        (folder / "run.log").write_text(log)
    if fingers is not None:
        (folder / "budget_map.txt").write_text(fingers)
    return postrun.run("budget_post.py", folder)


def test_budget_groups_known(tmp_path):
    code, figures = budget_post(tmp_path)
    assert code == 0
    for name, value in BUDGET_EXPECTED.items():
        assert figures[name] == [pytest.approx(value, abs=0.01)]
    assert figures["pmos_latch_mv"] == [0.0]
    assert figures["trim_feeds_cascodes_mv"] == [0.0]


def test_budget_independent_of_line_order(tmp_path):
    lines = BUDGET_LOG.splitlines()
    code, figures = budget_post(tmp_path, log="\n".join(lines[::-1]))
    assert code == 0
    for name in ("sigma_rss_mv", "input_pair_cm_weight", "sigma_rss_cal_mv"):
        assert figures[name] == [pytest.approx(BUDGET_EXPECTED[name], abs=0.01)]


@pytest.mark.parametrize("read, cal, weight", [(1.5, 0.75, 0.5), (0.75, 1.5, 2.0),
                                               (1.5, -0.75, -0.5)])
def test_budget_cm_weight_follows_the_calibration_weight(tmp_path, read, cal, weight):
    # unequal weights in both orders and a sign change: the slope follows
    log = (BUDGET_LOG.replace("xin1 read group 1 units 1 weight 1.5", f"xin1 read group 1 units 1 weight {read}")
           .replace("xin2 read group 1 units 1 weight -1.5", f"xin2 read group 1 units 1 weight {-read}")
           .replace("xin1 cal group 1 units 1 weight 1.2", f"xin1 cal group 1 units 1 weight {cal}")
           .replace("xin2 cal group 1 units 1 weight -1.2", f"xin2 cal group 1 units 1 weight {-cal}"))
    code, figures = budget_post(tmp_path, log=log)
    assert code == 0
    assert figures["input_pair_cm_weight"] == [pytest.approx(weight, abs=1e-3)]
    assert figures["input_pair_cm_mv"] == [pytest.approx(6.211 * abs(cal - read) / 1.5, abs=0.01)]


def test_budget_unequal_fingers(tmp_path):
    # nfet_01v8 in fingers of 3 and 1 um, 1 um long: each finger its own size
    # factor, weighted by its share of the width
    fingers = BUDGET_MAP.replace(
        "finger xnl1 x0.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 1 1\n",
        "finger xnl1 x0.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 3 1\n"
        "finger xnl1 x5.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 1 1\n")
    code, figures = budget_post(tmp_path, fingers=fingers)
    assert code == 0
    # 3 um: 3.356/sqrt(3) x 1.056 x 1.0467 x 1.0177 = 2.180 mV; 1 um: 4.524 mV
    # sqrt((0.75 x 2.180)^2 + (0.25 x 4.524)^2) = 1.988 mV
    assert figures["nmos_latch_mv"] == [pytest.approx(1.988, abs=0.01)]


@pytest.mark.parametrize("log, fingers", [
    (None, BUDGET_MAP),                                          # no run log
    (BUDGET_LOG, None),                                          # no device map
    ("vos_nominal_mv = 0.1\nvos_nominal_cal_mv = 0.3\n", BUDGET_MAP),   # no weights
    (BUDGET_LOG.replace("vos_nominal_cal_mv = 0.3\n", ""), BUDGET_MAP),  # deck did not finish
    (BUDGET_LOG.replace("xnl1 read group", "xnl9 read group")
     .replace("xnl1 cal group", "xnl9 cal group"), BUDGET_MAP),    # device not in the map
    (BUDGET_LOG.replace("budget device xnl1 cal group 2 units 1 weight 1\n", ""),
     BUDGET_MAP),                                                # weighed in a read only
    (BUDGET_LOG.replace("xnl1 cal group 2", "xnl1 cal group 3"), BUDGET_MAP),  # groups differ
    (BUDGET_LOG.replace("xnl1 cal group", "xnl1 calib group"), BUDGET_MAP),   # garbled condition
    (BUDGET_LOG, BUDGET_MAP + "finger xka x11.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 1 1\n"),  # mapped, not weighed
    (BUDGET_LOG, BUDGET_MAP.replace(" 4 1\n", " 4\n")),           # garbled map line
    (BUDGET_LOG, BUDGET_MAP.replace("x3.", "x7.")),              # one finger mapped twice
    (BUDGET_LOG, BUDGET_MAP.replace("lvt 1 1", "lvt 0 1")),     # zero width
    (BUDGET_LOG + "budget device xin1 read group 1 units 1 weight 1.5\n", BUDGET_MAP),  # weighed twice
    (BUDGET_LOG.replace("read group 2 units 1 weight 1\n", "read group 2 units 1 weight nan\n"),
     BUDGET_MAP),                                                # not a number
])
def test_budget_missing_input_fails(tmp_path, log, fingers):
    code, figures = budget_post(tmp_path, log, fingers)
    assert code != 0
    assert not figures


def test_decide_memory_takes_a_low_level_below_ground(tmp_path):
    # a fully low output that settles at -0.2 uV is a level, not a failed measure
    text = (CASES / "sa_standin_pos.spice").read_text()
    for net in ("bout  outs ", "boutb outbs"):
        line = next(l for l in text.splitlines() if l.startswith(net))
        text = text.replace(line, line + " - 0.2u")
    standin = tmp_path / "sa_standin_below.spice"
    standin.write_text(text)
    code, figures, log = deckrun.run(ROOT / "benches" / "decide.sp",
                                     cells=[standin, LOAD, BIAS], models=False, timeout=300,
                                     includes={path: None for path in INCLUDED["decide"]})
    assert code == 0, log[-2000:]
    assert figures["memory_mv"] == pytest.approx(0.0, abs=0.1)
