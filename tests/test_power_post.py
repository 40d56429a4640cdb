# ==============================================================================
# test_power_post.py: power bench's average supply current, by block
# ==============================================================================

import pytest

import postrun

VDD = 1.8
METERS = ("i(vmctrl)", "i(vmsae)", "i(vmwl)", "i(vmarr)", "i(vmpre)", "i(vmmux)",
          "i(vmsa)", "i(vmbias)", "i(vmlat)")
FIGURES = ("ctrl_ua", "sae_ua", "wldrv_ua", "array_ua", "pre_ua", "mux_ua",
           "sa_ua", "bias_ua", "latch_ua")


def write(path, idle_ua, pulse_ua, toggles=True, share=None, supply_extra_ua=0,
          header=None):
    """Supply current idle_ua plus a 1 ns pulse of pulse_ua every cycle, so
    the average is idle_ua + pulse_ua / 10; dout toggles every cycle. The
    current is split over the ammeters in the proportions of share (one
    weight each); supply_extra_ua flows in the supply but in no ammeter."""
    share = share or [1, 2, 3, 4, 5, 6, 7, 8, 9]
    weights = [s / sum(share) for s in share]
    lines = [header or "time v(vdd) i(vdd) v(dout) " + " ".join(METERS)]
    step = 50e-12
    for i in range(int(230e-9 / step) + 1):
        t = i * step
        phase = (t - 5e-9) % 10e-9 if t >= 5e-9 else 9e-9
        current = idle_ua + (pulse_ua if 1e-9 <= phase < 2e-9 else 0)
        cycle = int((t - 5e-9 - 1.5e-9) // 10e-9) if t >= 6.5e-9 else -1
        dout = VDD * (cycle % 2) if toggles else VDD
        meters = " ".join(f"{current * w * 1e-6:.6e}" for w in weights)
        supply = -(current + supply_extra_ua) * 1e-6
        lines.append(f"{t:.6e} {VDD} {supply:.6e} {dout} {meters}")
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return postrun.run("power_post.py", folder)


def test_known_averages_in_run_order(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 20, 300)
    write(tmp_path / "power_neg.dat", 5, 150)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx([40, 50, 20], rel=0.02)


def test_each_block_gets_its_own_ammeter(tmp_path):
    # code 0: all current in the amplifier's ammeter; +15: in ctrl's; -15:
    # split 1:3 between the precharge and the latch
    one = lambda k: [1e-9 if i != k else 1 for i in range(9)]
    write(tmp_path / "power_code0.dat", 10, 300, share=one(6))
    write(tmp_path / "power_pos.dat", 20, 300, share=one(0))
    write(tmp_path / "power_neg.dat", 8, 0, share=[0, 0, 0, 0, 1, 0, 0, 0, 3])
    code, figures = run(tmp_path)
    assert code == 0
    assert set(FIGURES) <= set(figures)
    assert figures["sa_ua"] == pytest.approx([40, 0, 0], abs=0.5)
    assert figures["ctrl_ua"] == pytest.approx([0, 50, 0], abs=0.5)
    assert figures["pre_ua"] == pytest.approx([0, 0, 2], abs=0.05)
    assert figures["latch_ua"] == pytest.approx([0, 0, 6], abs=0.05)
    for name in set(FIGURES) - {"sa_ua", "ctrl_ua", "pre_ua", "latch_ua"}:
        assert figures[name] == pytest.approx([0, 0, 0], abs=0.05), name


def test_blocks_sum_to_the_supply(tmp_path):
    for run_name in ("code0", "pos", "neg"):
        write(tmp_path / f"power_{run_name}.dat", 10, 300)
    code, figures = run(tmp_path)
    assert code == 0
    for k in range(3):
        total = sum(figures[name][k] for name in FIGURES)
        assert total == pytest.approx(figures["idd_ua"][k], rel=0.002)
    # weights 1..9 of 45: the latch carries 9/45 of 40 uA
    assert figures["latch_ua"][0] == pytest.approx(8, rel=0.02)
    assert figures["ctrl_ua"][0] == pytest.approx(40 / 45, rel=0.02)


def test_current_outside_the_ammeters_fails(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 10, 300, supply_extra_ua=2)
    write(tmp_path / "power_neg.dat", 10, 300)
    assert run(tmp_path)[0] != 0


def test_missing_ammeter_fails(tmp_path):
    header = "time v(vdd) i(vdd) v(dout) " + " ".join(METERS[:-1]) + " i(vmother)"
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 10, 300, header=header)
    write(tmp_path / "power_neg.dat", 10, 300)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 10, 300)
    write(tmp_path / "power_neg.dat", 10, 300)
    path = tmp_path / "power_neg.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " 1.0e-6x"
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0] != 0


def test_reads_that_do_not_move_dout_fail(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 10, 300, toggles=False)
    write(tmp_path / "power_neg.dat", 10, 300)
    assert run(tmp_path)[0] != 0


def test_missing_run_fails(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    assert run(tmp_path)[0] != 0
