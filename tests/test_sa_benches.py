# ==============================================================================
# test_sa_benches.py: offset, dac, decide and memory benches around stand-ins
# ==============================================================================
"""Each bench runs around a behavioural sa_core with a known offset, code
shift and output delay (and, for the memory deck, a known dependence on the
decision before); the dac and decide decks take it inside a behavioural
column (tests/cases/column_standin.spice) whose bitlines float after the
precharge as a read leaves them. A stand-in that never decides, or whose
outputs are swapped, must make the bench fail without printing its figures."""

import re
from pathlib import Path

import pytest

import deckrun
import postrun

ROOT = deckrun.ROOT
CASES = ROOT / "tests" / "cases"
LOAD = CASES / "sa_standin_outlatch.spice"
BIAS = CASES / "sa_standin_bias.spice"
COLUMN = CASES / "column_standin.spice"

# Stand-in constants, as written in their files
UNIT = 2.9
# 1 kohm into 100 fF (out) or 150 fF (outb), plus the column's 2 fF wire to
# the output latch on each output, after se's 100 ps ramp (the decks' wle
# edge through the column stand-in's line); ps from se at 50% to the output
# at 50%
WIRE = 2e-15
SE_RAMP = 100
TAU_FAST = deckrun.ramp_rc_delay(1e3 * (100e-15 + WIRE) * 1e12, SE_RAMP)
TAU_SLOW = deckrun.ramp_rc_delay(1e3 * (150e-15 + WIRE) * 1e12, SE_RAMP)

# The decks include the schematics of the blocks around sa_core; the stand-ins
# take their place here. decide and dac take the whole column.
BLOCKS = ("ip/trim_bias.spice", "ip/outlatch.spice")
COLUMN_FILES = ("ip/bitcell.spice", "ip/wl_load.spice", "ip/wldrv.spice",
                "ip/precharge.spice", "ip/colmux.spice", "ip/trim_bias.spice",
                "ip/outlatch.spice", "ip/sae_chain.spice", "ip/ctrl.spice",
                "ip/array.spice", "ip/column.spice")
INCLUDED = {"offset": BLOCKS, "memory": BLOCKS,
            "decide": COLUMN_FILES, "dac": COLUMN_FILES}


def bench(name, standin, column=COLUMN):
    """Runs benches/NAME.sp around sa_standin_STANDIN (a name, or a file)."""
    core = standin if isinstance(standin, Path) else CASES / f"sa_standin_{standin}.spice"
    cells = [core, LOAD, BIAS]
    if INCLUDED.get(name) == COLUMN_FILES:
        cells.append(column)
    return deckrun.run(ROOT / "benches" / f"{name}.sp", cells=cells, models=False,
                       timeout=300, includes={path: None for path in INCLUDED.get(name, ())})


def complaints(log):
    """ngspice's warning and error lines: sign-off fails a run that prints
    one, whatever its figures."""
    return [line for line in log.splitlines()
            if re.match(r"\s*(warning|error)\b", line, re.IGNORECASE)]


def edited(tmp_path, source, old, new):
    """A copy of source with old replaced by new (which must be there)."""
    text = source.read_text()
    assert old in text, f"{source.name} has no '{old}'"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ---- the stand-ins' offsets ------------------------------------------------------
# Each stand-in's offset is its base (code and half units) plus k (cm - vdd +
# 50 mV), cm the inputs' common mode. The dac_cal and offset decks hold cm at
# vdd: base + 50 k. In the column the bitlines start at vdd and the current
# pulls one of them down by the split, so cm is |vos|/2 below vdd and
# vos = base + k (50 - |vos|/2), solved for the sign it takes.

STANDINS = {
    # v0, the tn3 (pos) or tp3 (neg) extra, half units hn and hp, k in mV/mV
    "pos": {"v0": 7.3, "extra": 1.0, "hn": 0.5, "hp": 0.4, "k": 0.032},
    "neg": {"v0": -4.1, "extra": -1.6, "hn": 0.4, "hp": 0.5, "k": -0.016},
}


def base(standin, code=0, hp=0, hn=0):
    s = STANDINS[standin]
    value = s["v0"] + UNIT * code
    if (standin == "pos" and code >= 8) or (standin == "neg" and code <= -8):
        value += s["extra"]
    return value + UNIT * (s["hn"] * hn - s["hp"] * hp)


def read_offset(standin, code=0, hp=0, hn=0):
    k = STANDINS[standin]["k"]
    b = base(standin, code, hp, hn) + 50 * k
    above = b / (1 + k / 2)
    return above if above >= 0 else b / (1 - k / 2)


def cal_offset(standin, code=0, hp=0, hn=0):
    return base(standin, code, hp, hn) + 50 * STANDINS[standin]["k"]


def table(offset, standin):
    """{code, 'hp', 'hn': mV} of a stand-in, from one of the offsets above."""
    rows = {code: offset(standin, code) for code in range(-15, 16)}
    rows["hp"] = offset(standin, hp=1)
    rows["hn"] = offset(standin, hn=1)
    return rows


def figures_of(rows):
    steps = [abs(rows[c] - rows[c - 1]) for c in range(-14, 16)]
    return {"vos0_mv": rows[0], "span_pos_mv": rows[15] - rows[0],
            "span_neg_mv": rows[-15] - rows[0], "step_max_mv": max(steps),
            "step_min_mv": min(steps), "half_pos_mv": rows["hn"] - rows[0],
            "half_neg_mv": rows["hp"] - rows[0]}


def test_column_offsets_worked_example():
    # pos at code 0: 7.3 + 0.032 (50 - vos/2) = vos gives 8.9 / 1.016
    assert read_offset("pos") == pytest.approx(8.760, abs=1e-3)
    # pos at -15: -36.2 + 0.032 (50 + vos/2) = vos gives -34.6 / 0.984
    assert read_offset("pos", -15) == pytest.approx(-35.163, abs=1e-3)
    assert cal_offset("neg") == pytest.approx(-4.9)


# ---- offset -------------------------------------------------------------------

@pytest.mark.parametrize("standin, expected", [("pos", 7.3), ("neg", -4.1)])
def test_offset_finds_known_offset(standin, expected):
    code, figures, log = bench("offset", standin)
    assert code == 0, log[-2000:]
    assert not complaints(log)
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


# ---- dac: the read table, in the column ------------------------------------------

DAC_FIGURES = ("vos0_mv", "span_pos_mv", "span_neg_mv", "step_max_mv",
               "step_min_mv", "half_pos_mv", "half_neg_mv")


def dac_table(log, which):
    """{code or 'hp'/'hn': vos_mv} of the lines "dac WHICH entry ..."."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if words[:3] == ["dac", which, "entry"]:
            key = "hp" if words[7] == "1" else "hn" if words[9] == "1" else int(words[5])
            assert key not in rows, f"{key} printed twice"
            rows[key] = float(words[11])
    return rows


@pytest.fixture(scope="module", params=["pos", "neg"])
def dac_run(request):
    return request.param, bench("dac", request.param)


def test_dac_read_table_known(dac_run):
    standin, (code, figures, log) = dac_run
    assert code == 0, log[-2000:]
    assert not complaints(log)
    rows = dac_table(log, "read")
    assert not dac_table(log, "cal")
    assert rows == pytest.approx(table(read_offset, standin), abs=0.1)


def test_dac_figures_known(dac_run):
    standin, (code, figures, log) = dac_run
    assert code == 0, log[-2000:]
    # each offset lies within half of its final 0.125 mV bracket, so a
    # difference of two within 0.125 mV
    expected = figures_of(table(read_offset, standin))
    for name in DAC_FIGURES:
        tolerance = 0.07 if name == "vos0_mv" else 0.13
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name
    assert "cm_worst_mv" not in figures


def test_dac_largest_step_where_the_stand_in_puts_it(dac_run):
    # 3.9 mV between +7 and +8 (pos), 4.5 mV between -8 and -7 (neg), each
    # over 1 + k/2 or 1 - k/2
    standin, (code, figures, log) = dac_run
    rows = dac_table(log, "read")
    steps = {c: rows[c] - rows[c - 1] for c in range(-14, 16)}
    assert max(steps, key=steps.get) == (8 if standin == "pos" else -7)
    assert min(steps.values()) > 0


def test_dac_waits_for_a_slow_decision(tmp_path):
    # outputs of 1 kohm into 2 pF: an output reaches a quarter of vdd 2.8 ns
    # after se's 50% point, and is only 0.42 vdd apart from the other at 1.1 ns
    standin = edited(tmp_path, CASES / "sa_standin_pos.spice",
                     "co    out   vss   100f\ncob   outb  vss   150f",
                     "co    out   vss   2p\ncob   outb  vss   2p")
    code, figures, log = bench("dac", standin)
    assert code == 0, log[-2000:]
    assert dac_table(log, "read") == pytest.approx(table(read_offset, "pos"), abs=0.1)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_dac_fails_without_decision(standin):
    code, figures, log = bench("dac", standin)
    assert code != 0
    assert not set(DAC_FIGURES) & set(figures)
    assert not dac_table(log, "read")


def test_dac_fails_at_the_bracket_edge(tmp_path):
    # a 14 mV step leaves code +1's bracket (4 mV below to 12 mV above code 0);
    # the trials 2 mV either side still split, so only the edge guard stops it
    standin = edited(tmp_path, CASES / "sa_standin_pos.spice", "7.3m + 2.9m*(", "7.3m + 14m*(")
    code, figures, log = bench("dac", standin)
    assert code != 0
    assert "offset within 1 mV of its bracket's upper edge, entry 16" in log
    assert set(dac_table(log, "read")) == {0}
    assert not set(DAC_FIGURES) & set(figures)


# ---- dac_cal: the calibration table, sa_core alone --------------------------------

@pytest.mark.parametrize("standin", ["pos", "neg"])
def test_dac_cal_table_known(standin):
    code, figures, log = bench("dac_cal", standin)
    assert code == 0, log[-2000:]
    assert not complaints(log)
    rows = dac_table(log, "cal")
    assert not dac_table(log, "read")
    expected = table(cal_offset, standin)
    assert rows == pytest.approx(expected, abs=0.1)
    for name, value in figures_of(expected).items():
        assert figures[name] == pytest.approx(value, abs=0.1), name


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_dac_cal_fails_without_decision(standin):
    code, figures, log = bench("dac_cal", standin)
    assert code != 0
    assert not set(DAC_FIGURES) & set(figures)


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
    assert not complaints(log)
    # the deck's step is at most 20 ps, and a crossing is interpolated
    # between the solver's points: on the stand-in's exponential tails (100
    # and 150 ps) it comes about 1 ps late
    times = decision_times(log)
    assert times == pytest.approx([above, below] * 3, abs=2.0)
    assert all(b - a > 25 for a, b in zip(times[::2], times[1::2])) == (standin == "pos")


def test_decide_offsets_follow_code():
    code, figures, log = bench("decide", "pos")
    assert code == 0, log[-2000:]
    offsets = [float(line.split()[-1]) for line in log.splitlines()
               if line.startswith("decide code") and "vos_mv" in line]
    # six halvings leave a bracket of 0.625 mV or less
    assert offsets == pytest.approx([read_offset("pos"), read_offset("pos", 15),
                                     read_offset("pos", -15)], abs=0.32)


def test_decide_splits_fifty_mv_either_side():
    code, figures, log = bench("decide", "neg")
    assert code == 0, log[-2000:]
    splits = [float(line.split()[-1]) for line in log.splitlines()
              if line.startswith("decide code") and "split_mv" in line]
    offsets = [read_offset("neg", c) for c in (0, 15, -15)]
    assert splits == pytest.approx([v + s for v in offsets for s in (50, -50)], abs=0.6)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_decide_fails_without_decision(standin):
    code, figures, log = bench("decide", standin)
    assert code != 0
    assert not decision_times(log)


# ---- decide and dac: the window and the gauge ------------------------------------

@pytest.mark.parametrize("deck", ["decide", "dac"])
def test_se_too_soon_after_precharge_fails(tmp_path, deck):
    # se 150 ps after wle: its 10% point comes 50 ps after pre_b's 90% point
    column = edited(tmp_path, COLUMN, "td=400p", "td=150p")
    code, figures, log = bench(deck, "pos", column=column)
    assert code != 0
    assert "ps between precharge off and se, less than 40" in log
    assert not decision_times(log) and not dac_table(log, "read")


@pytest.mark.parametrize("deck", ["decide", "dac"])
def test_crossed_data_lines_fail(tmp_path, deck):
    # the mux crossed: current on blb0 lowers dl, and the split turns negative
    column = edited(tmp_path, COLUMN, "rm0   bl0   dl    1\nrmb0  blb0  dlb   1",
                    "rm0   bl0   dlb   1\nrmb0  blb0  dl    1")
    code, figures, log = bench(deck, "pos", column=column)
    assert code != 0
    assert "current on blb0 gave no positive split" in log
    assert not decision_times(log) and not dac_table(log, "read")


def test_decide_fails_when_the_split_misses_its_aim(tmp_path):
    # blb0 held within about 30 mV of vdd: the offset is in reach, 50 mV
    # beyond it is not
    column = edited(tmp_path, COLUMN, "cblb0 blb0  vss   20f",
                    "cblb0 blb0  vss   20f\nbclamp vdd  blb0  i = 1*max(v(vdd) - 0.03 - v(blb0), 0)")
    code, figures, log = bench("decide", "pos", column=column)
    assert code != 0
    assert "mV is more than 0.5 mV off its aim, code 0" in log
    assert not decision_times(log)


# ---- memory: the decision before ----------------------------------------------------

def memory_flips(log):
    """{(net, first): flip point in mV} from the memory check's lines."""
    flips = {}
    for line in log.splitlines():
        if line.startswith("memory net"):
            words = line.split()
            flips[(int(words[2]), int(words[4]))] = float(words[6])
    return flips


@pytest.mark.parametrize("standin, expected", [
    ("memory_up", 1.6),
    ("memory_down", 2.6),
    ("pos", 0.0),
])
def test_memory_known(standin, expected):
    code, figures, log = bench("memory", standin)
    assert code == 0, log[-2000:]
    assert not complaints(log)
    assert figures["memory_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("standin, shift", [("memory_up", 0.8),
                                            ("memory_down", -1.3)])
def test_memory_follows_first_decision(standin, shift):
    # first 1: the first decision was for out; its flip point moves by shift
    code, figures, log = bench("memory", standin)
    assert code == 0, log[-2000:]
    flips = memory_flips(log)
    assert len(flips) == 4
    for net in (0, 1):
        assert flips[(net, 1)] == pytest.approx(7.3 + shift, abs=0.1)
        assert flips[(net, 0)] == pytest.approx(7.3 - shift, abs=0.1)


def test_memory_fails_outside_bracket():
    # a flip point 60 mV from the offset leaves the bracket: no figure
    code, figures, log = bench("memory", "memory_huge")
    assert code != 0
    assert "memory_mv" not in figures


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_memory_fails_without_decision(standin):
    code, figures, log = bench("memory", standin)
    assert code != 0
    assert "memory_mv" not in figures


def test_memory_takes_a_low_level_below_ground(tmp_path):
    # a fully low output that settles at -0.2 uV is a level, not a failed measure
    text = (CASES / "sa_standin_pos.spice").read_text()
    for net in ("bout  outs ", "boutb outbs"):
        line = next(l for l in text.splitlines() if l.startswith(net))
        text = text.replace(line, line + " - 0.2u")
    standin = tmp_path / "sa_standin_below.spice"
    standin.write_text(text)
    code, figures, log = bench("memory", standin)
    assert code == 0, log[-2000:]
    assert figures["memory_mv"] == pytest.approx(0.0, abs=0.1)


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
