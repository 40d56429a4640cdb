# ==============================================================================
# test_power_post.py: power bench's average supply current
# ==============================================================================

import pytest

import postrun

VDD = 1.8


def write(path, idle_ua, pulse_ua, toggles=True):
    """Supply current idle_ua plus a 1 ns pulse of pulse_ua every cycle, so
    the average is idle_ua + pulse_ua / 10; dout toggles every cycle."""
    lines = ["time v(vdd) i(vdd) v(dout)"]
    step = 50e-12
    for i in range(int(230e-9 / step) + 1):
        t = i * step
        phase = (t - 5e-9) % 10e-9 if t >= 5e-9 else 9e-9
        current = idle_ua + (pulse_ua if 1e-9 <= phase < 2e-9 else 0)
        cycle = int((t - 5e-9 - 1.5e-9) // 10e-9) if t >= 6.5e-9 else -1
        dout = VDD * (cycle % 2) if toggles else VDD
        lines.append(f"{t:.6e} {VDD} {-current * 1e-6:.6e} {dout}")
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    code, figures = postrun.run("power_post.py", folder)
    return code, figures.get("idd_ua", [])


def test_known_averages_in_run_order(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 20, 300)
    write(tmp_path / "power_neg.dat", 5, 150)
    code, values = run(tmp_path)
    assert code == 0
    assert values == pytest.approx([40, 50, 20], rel=0.02)


def test_reads_that_do_not_move_dout_fail(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    write(tmp_path / "power_pos.dat", 10, 300, toggles=False)
    write(tmp_path / "power_neg.dat", 10, 300)
    assert run(tmp_path)[0] != 0


def test_missing_run_fails(tmp_path):
    write(tmp_path / "power_code0.dat", 10, 300)
    assert run(tmp_path)[0] != 0
