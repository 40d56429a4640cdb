# ==============================================================================
# test_model.py: the model bench's parsing, parameters and figures
# ==============================================================================
"""Around stand-in logs with known answers (tests/cases/model_*.txt): the
dac tables, the block figures, the parameter file, the model's search and
access time in Icarus, and the agreement figure. A garbled or missing table
or figure must fail."""

import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import deckrun

ROOT = deckrun.ROOT
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

TSA = ("tsa_50_ps", "tsa_100_ps", "tsa_200_ps")
LOGIC = ("wle_se_ps", "wle_wl_en_ps", "latch_set_ps", "latch_reset_ps")


def case(name):
    return (CASES / f"model_{name}.txt").read_text()


BUDGET = [f"{group}{suffix}" for group in model.GROUPS for suffix in ("_mv", "_cm_weight")]


def standin_tables():
    return model.dac_tables(case("dac_log"), case("dac_cal_log"))


def standin_params():
    return model.parameters(standin_tables(),
                            model.figures(case("budget_post"), BUDGET, "budget"),
                            model.figures(case("tsa_log"), TSA, "tsa"),
                            model.figures(case("logic_log"), LOGIC, "logic"),
                            model.figures(case("cell_log"), model.CELL_FIGURES, "cell"))


# ---- dac tables ---------------------------------------------------------------

def test_tables_give_shifts_from_code_zero():
    params = standin_params()
    assert params["vos_read_mv[5]"] == pytest.approx(15.0)
    assert params["vos_read_mv[-15]"] == pytest.approx(-45.0)
    assert params["vos_cal_mv[-3]"] == pytest.approx(-7.5)
    assert params["vos_cal_mv[0]"] == pytest.approx(0.0)
    assert params["vos_read_mv[0]"] == pytest.approx(0.0)


def test_systematic_offset_is_each_table_at_code_zero():
    params = standin_params()
    assert params["vsys_read_mv"] == pytest.approx(1.0)
    assert params["vsys_cal_mv"] == pytest.approx(2.0)


def test_groups_come_from_the_budget_in_its_order():
    params = standin_params()
    assert params["sigma_mv[1]"] == pytest.approx(4.0)
    assert params["cm_weight[1]"] == pytest.approx(0.9)
    assert params["sigma_mv[2]"] == pytest.approx(3.0)
    assert params["cm_weight[2]"] == pytest.approx(0.5)
    assert params["sigma_mv[9]"] == pytest.approx(0.0)
    assert params["cm_weight[9]"] == pytest.approx(1.0)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("nmos_latch_cm_weight = 0.5000\n", ""),
    lambda t: t.replace("input_pair_mv = 4.000", "input_pair_mv = 4.0.0"),
    lambda t: t + "tail_mv = 0.1\n",
])
def test_garbled_or_missing_budget_fails(edit):
    text = case("budget_post")
    garbled = edit(text)
    assert garbled != text
    with pytest.raises(model.BenchError):
        model.figures(garbled, BUDGET, "budget")


def test_negative_sigma_fails():
    budget = model.figures(case("budget_post"), BUDGET, "budget")
    budget["nmos_latch_mv"] = -3.0
    with pytest.raises(model.BenchError):
        model.parameters(standin_tables(), budget,
                         model.figures(case("tsa_log"), TSA, "tsa"),
                         model.figures(case("logic_log"), LOGIC, "logic"),
                         model.figures(case("cell_log"), model.CELL_FIGURES, "cell"))


def test_half_units_come_from_the_calibration_table():
    # the read table's half units are -1.4 and +1.6 mV: a swap would show
    params = standin_params()
    assert params["half_p_mv"] == pytest.approx(-1.2)
    assert params["half_n_mv"] == pytest.approx(1.3)


@pytest.mark.parametrize("name, edit", [
    ("dac_cal_log", lambda t: t.replace("dac cal entry 7 code -8 hp 0 hn 0 vos_mv -18\n", "")),
    ("dac_log", lambda t: t.replace("dac read entry 32 code 0 hp 0 hn 1 vos_mv 2.6\n", "")),
    ("dac_cal_log", lambda t: t.replace("vos_mv -18\n", "vos_mv -1.8.0\n")),
    ("dac_cal_log", lambda t: t.replace("vos_mv -18\n", "vos_mv nan\n")),
    ("dac_cal_log", lambda t: t.replace("entry 7 code -8", "entry 7 code 8")),
    ("dac_cal_log", lambda t: t.replace("dac cal entry 7 code -8 hp 0 hn 0", "dac cal entry 7 code -8 hp 0")),
    ("dac_log", lambda t: t + "dac read entry 4 code -11 hp 0 hn 0 vos_mv -32\n"),
    ("dac_cal_log", lambda t: "\n".join(line for line in t.splitlines() if "dac cal" not in line)),
    ("dac_log", lambda t: "\n".join(line for line in t.splitlines() if "dac read" not in line)),
    # each table from its own deck: a calibration entry in the read deck's
    # log, or the read table handed in as the calibration log
    ("dac_log", lambda t: t + "dac cal entry 4 code -11 hp 0 hn 0 vos_mv -25.5\n"),
    ("dac_cal_log", lambda t: case("dac_log")),
])
def test_garbled_or_missing_table_fails(name, edit):
    logs = {"dac_log": case("dac_log"), "dac_cal_log": case("dac_cal_log")}
    garbled = edit(logs[name])
    assert garbled != logs[name]
    logs[name] = garbled
    with pytest.raises(model.BenchError):
        model.dac_tables(logs["dac_log"], logs["dac_cal_log"])


def test_tables_come_from_their_own_decks():
    # handed in swapped, neither log holds the table asked of it
    with pytest.raises(model.BenchError):
        model.dac_tables(case("dac_cal_log"), case("dac_log"))


# ---- block figures --------------------------------------------------------------

def test_timing_parameters():
    params = standin_params()
    assert params["t_wle_se_ns"] == pytest.approx(0.450)
    assert params["t_wle_wl_ns"] == pytest.approx(0.225)   # wl_en 125 + wordline 100
    assert params["t_latch_ns"] == pytest.approx(0.100)    # the slower of set and reset
    assert params["t_sa_50_ns"] == pytest.approx(0.400)
    assert params["t_sa_200_ns"] == pytest.approx(0.250)
    assert params["c_bl_ff"] == pytest.approx(30.0)
    assert params["i_cell_ua"] == pytest.approx(10.0)


@pytest.mark.parametrize("name, edit", [
    ("tsa_log", lambda t: t.replace("tsa_100_ps = 300\n", "")),
    ("tsa_log", lambda t: t.replace("tsa_100_ps = 300", "tsa_100_ps = 3OO")),
    ("tsa_log", lambda t: t + "tsa_50_ps = 410\n"),
    ("logic_log", lambda t: t.replace("latch_set_ps = 100\n", "error: a delay measure failed\n")),
    ("cell_log", lambda t: t.replace("cbl_ff = 30", "cbl_ff = inf")),
])
def test_garbled_or_missing_figure_fails(name, edit):
    text = case(name)
    garbled = edit(text)
    assert garbled != text
    names = {"tsa_log": TSA, "logic_log": LOGIC, "cell_log": model.CELL_FIGURES}[name]
    with pytest.raises(model.BenchError):
        model.figures(garbled, names, name)


def test_se_before_the_wordline_fails():
    tables = standin_tables()
    logic = model.figures(case("logic_log"), LOGIC, "logic")
    logic["wle_se_ps"] = 200.0
    with pytest.raises(model.BenchError):
        model.parameters(tables, model.figures(case("budget_post"), BUDGET, "budget"),
                         model.figures(case("tsa_log"), TSA, "tsa"), logic,
                         model.figures(case("cell_log"), model.CELL_FIGURES, "cell"))


def test_error_line_or_exit_code_fails_a_deck():
    model.check_run("cell", 0, case("cell_log"))
    with pytest.raises(model.BenchError):
        model.check_run("cell", 1, case("cell_log"))
    with pytest.raises(model.BenchError):
        model.check_run("dac", 0, "dac: error: no full out decision 2 mV above the offset, entry 3")
    with pytest.raises(model.BenchError):
        model.check_run("logic", 0, "Error: no such vector wle_se")


# ---- transistor access and agreement ---------------------------------------------

def test_read_access_is_the_slowest_read():
    assert model.read_access(case("read_post")) == pytest.approx(0.75)


def test_read_access_needs_four_reads():
    text = case("read_post").replace("access_ns = 0.7500\n", "")
    with pytest.raises(model.BenchError):
        model.read_access(text)


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [
    (0.675, 0.75, 10.0), (0.825, 0.75, 10.0), (0.375, 0.75, 50.0), (1.5, 0.75, 100.0)])
def test_error_pct(model_ns, transistor_ns, expected):
    assert model.error_pct(model_ns, transistor_ns) == pytest.approx(expected)


# ---- the model in Icarus ---------------------------------------------------------

def icarus(work, params):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    model.write_params(params, work / "params.txt")
    return model.run_model(work, work / "params.txt")


def search_lines(output, kind):
    """[(offset_mv, cycles, code, residual_mv, cm_mv)] of model_top's lines."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "search" and fields[1].startswith(kind):
            rows.append((float(fields[3]), int(fields[5]), int(fields[7]),
                         float(fields[9]), float(fields[11])))
    return rows


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    return icarus(tmp_path_factory.mktemp("model"), standin_params())


def test_model_access_time(model_run):
    # t(wle to se) - t(wle to wl) = 0.225 ns; dV = 10 uA x 0.225 ns / 30 fF =
    # 75 mV, halfway from 50 to 100 mV: t_sa = 0.35 ns; t_latch 0.1 ns
    *_, access = model.model_results(model_run)
    assert "dv_se_mv 75.000" in model_run
    assert access == pytest.approx(0.675, abs=1e-4)


def test_model_search_codes(model_run):
    # calibration table 2.5 mV a code and V_sys,cal 2 mV: the code nearest
    # -(V_0 + 2) / 2.5, within +/-15; the residual on the read table (3 mV a
    # code) with V_sys,read 1 mV
    rows = search_lines(model_run, "fixed")
    assert [row[2] for row in rows] == [14, 7, 2, -1, -2, -5, -10, -15]
    assert rows[1][3] == pytest.approx(1.0 - 18.4 + 3.0 * 7)
    assert [row[4] for row in rows] == [pytest.approx(1.0)] * 8   # V_0 alike in both
    cycles, residual, *_ = model.model_results(model_run)
    assert cycles == 11
    assert residual == pytest.approx(6.0)    # 1 - 37 + 42 at code +14, the largest


def test_model_draws_carry_the_common_mode_weight(tmp_path):
    # the NMOS latch alone, weight 0.5: at code 0 the calibration offset is
    # 2 + 0.5 m and the read offset 1 + m, so cm = 1 - 0.5 (offset - 1) on
    # every draw; a weight applied to the read, or with its sign swapped, fails
    params = standin_params()
    params["sigma_mv[1]"] = 0.0
    rows = search_lines(icarus(tmp_path, params), "draw")
    assert len(rows) == 50
    for offset, _, _, _, cm in rows:
        assert cm == pytest.approx(1.0 - 0.5 * (offset - 1.0), abs=2e-3)
    spread = [row[0] - 1.0 for row in rows]
    sigma = (sum(x * x for x in spread) / len(spread)) ** 0.5
    assert 2.0 < sigma < 4.5          # sigma_mv 3 over 50 fixed-seed draws


def test_model_draws_are_fixed(model_run, tmp_path):
    again = icarus(tmp_path, standin_params())
    assert search_lines(again, "draw") == search_lines(model_run, "draw")


def test_model_results_need_search_and_access_lines():
    text = ("search fixed0 offset_mv -6.3 cycles 11 code 2 residual_mv -0.3 cm_mv 1.0\n"
            "search draw0 offset_mv 2.0 cycles 12 code -1 residual_mv 0.5 cm_mv -0.4\n"
            "search draw1 offset_mv -3.0 cycles 11 code 1 residual_mv -0.2 cm_mv 0.7\n"
            "access dv_se_mv 75.000 access_ns 0.6750\n")
    assert model.model_results(text) == (12, pytest.approx(0.5), pytest.approx(-0.4),
                                         pytest.approx(0.7), pytest.approx(0.675))
    lines = text.splitlines(keepends=True)
    for broken in ("".join(lines[:3]), lines[0] + lines[3], "".join(lines[1:3]) + lines[3][:-1] + " x\n",
                   text.replace("cm_mv -0.4", "cm_mv"), text.replace("cm_mv 0.7", "cm_mv nan")):
        with pytest.raises(model.BenchError):
            model.model_results(broken)


@pytest.mark.parametrize("entry", ["vos_cal_mv[4]", "sigma_mv[3]", "cm_weight[9]"])
def test_model_rejects_a_partial_table(tmp_path, entry):
    params = standin_params()
    del params[entry]
    with pytest.raises(model.BenchError):
        icarus(tmp_path, params)


# ---- composing a deck ------------------------------------------------------------

def test_compose_drops_listed_cells_and_sets_params(tmp_path):
    text = model.compose(ROOT / "benches/model_tsa.sp", "/h.spice", "/n.spice",
                         {"sa_core", "trim_bias", "outlatch"}, {"cdata": "23.6f"})
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param cdata = 23.6f" in text and "24f" not in text
    read = model.compose(ROOT / "benches/read.sp", "/h.spice", "/n.spice",
                         {"bitcell", "colmux", "sa_core"})
    assert "$ROOT" not in read
    assert ".subckt array" in read and ".subckt column " in read
    with pytest.raises(model.BenchError):
        model.compose(ROOT / "benches/read.sp", "/h", "/n", set(), {"cdata": "1f"})


# ---- the t_sa deck around a stand-in ---------------------------------------------

# sa_standin_pos.spice: offset 7.3 mV; the losing output falls through 1 kohm
# into 150 fF plus the deck's 2 fF wire after se's 40 ps ramp, 105.8 ps from
# se at 50% to 50%
TAU_SLOW = deckrun.ramp_rc_delay(152, 40)


def tsa_deck(standin):
    return deckrun.run(ROOT / "benches" / "model_tsa.sp",
                       cells=[CASES / f"sa_standin_{standin}.spice",
                              CASES / "sa_standin_outlatch.spice",
                              CASES / "sa_standin_bias.spice"],
                       models=False, timeout=300)


def test_tsa_deck_times_the_slower_side():
    code, figures, log = tsa_deck("pos")
    assert code == 0, log[-2000:]
    assert "model_tsa vos_mv 7.2" in log
    for name in TSA:
        assert figures[name] == pytest.approx(TAU_SLOW, abs=1.0)


@pytest.mark.parametrize("standin", ["dead", "swapped"])
def test_tsa_deck_fails_without_decision(standin):
    code, figures, log = tsa_deck(standin)
    assert code != 0
    assert not set(TSA) & set(figures)


# ---- a failed deck ends the bench -------------------------------------------------

def test_a_failed_deck_stops_the_others(tmp_path, monkeypatch):
    (tmp_path / "slow.sp").write_text(
        "slow\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 100u 0 1p\n.endc\n.end\n")
    (tmp_path / "fail.sp").write_text(
        "fail\n.control\necho \"fail: error: stand-in failure\"\nquit 1\n.endc\n.end\n")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setattr(model, "DECKS", {"slow": tmp_path / "slow.sp",
                                         "fail": tmp_path / "fail.sp"})
    decks = model.Decks(tmp_path, tmp_path / "empty.spice", tmp_path / "empty.spice")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        slow = pool.submit(decks.run, "slow")
        time.sleep(0.5)
        with pytest.raises(model.BenchError):
            decks.run("fail")
        with pytest.raises(model.BenchError):
            slow.result(timeout=60)
    assert time.monotonic() - start < 30
