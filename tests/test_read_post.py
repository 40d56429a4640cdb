# ==============================================================================
# test_read_post.py: read bench's access time, sense margin and bitline swing
# ==============================================================================

import pytest

import postrun

VDD = 1.8
P = "xdut.xcore.xb."
HEADER = (f"time v(vdd) v({P}wl0) v(dout) v({P}dl) v({P}dlb) v({P}se) "
          "v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)")


def ramp(t, t0, v0, v1, edge=50e-12):
    if t <= t0:
        return v0
    if t >= t0 + edge:
        return v1
    return v0 + (v1 - v0) * (t - t0) / edge


def write(path, dv, access, margin, swing=None, wrong_edge=False, header=HEADER,
          wrong_line=False):
    """access, margin and swing: {cycle: value} for cycles 1 and 3. In a
    measured cycle the low bitline of the column read falls by swing from
    the wordline's rise to 3 ns, and recovers from 5 ns; every other line
    dips by 20 mV. wrong_line makes the high line fall instead."""
    first, period = 5e-9, 10e-9
    bits = {0: 1 - dv, 1: dv, 2: dv, 3: 1 - dv}
    column = {1: 0, 3: 1}
    swing = swing or {}
    times = [i * 10e-12 for i in range(int(45e-9 / 10e-12) + 1)]
    lines = [header]
    for t in times:
        cycle = min(int((t - first) // period), 3) if t >= first else -1
        start = first + cycle * period
        wl = 0.0
        dout = VDD * (1 - bits[0])
        for k in range(0, 4):
            s = first + k * period
            bit = bits[k] if not (wrong_edge and k == 1) else 1 - bits[k]
            delay = access.get(k, 1e-9)
            dout = ramp(t, s + 0.3e-9 + delay - 25e-12, dout, VDD * bit)
        if cycle in (1, 3):
            wl = ramp(t, start + 0.3e-9 - 25e-12, 0, VDD) - ramp(t, start + 4e-9, 0, VDD)
        se = ramp(t, start + 1.0e-9 - 25e-12, 0, VDD) if cycle >= 0 else 0
        sign = 1 if bits.get(cycle, 1) else -1
        diff = margin.get(cycle, 0.1) * sign
        lines_v = {name: VDD for name in ("bl0", "blb0", "bl1", "blb1")}
        if cycle >= 0:
            dip = (ramp(t, start + 0.3e-9, 0, 1, edge=2.7e-9)
                   - ramp(t, start + 5e-9, 0, 1, edge=1e-9))
            for name in lines_v:
                lines_v[name] = VDD - 0.02 * dip
            if cycle in column:
                low = ("blb" if bits[cycle] else "bl") + str(column[cycle])
                if wrong_line:
                    low = ("bl" if bits[cycle] else "blb") + str(column[cycle])
                lines_v[low] = VDD - swing.get(cycle, 0.5) * dip
        lines.append(" ".join(f"{x:.6e}" for x in (
            t, VDD, wl, dout, VDD - 0.05 + diff / 2, VDD - 0.05 - diff / 2, se,
            lines_v["bl0"], lines_v["blb0"], lines_v["bl1"], lines_v["blb1"])))
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return postrun.run("read_post.py", folder)


def test_four_reads_in_order(tmp_path):
    write(tmp_path / "read_dv1.dat", 1, {1: 0.8e-9, 3: 1.6e-9}, {1: 0.17, 3: 0.09},
          {1: 0.3, 3: 0.6})
    write(tmp_path / "read_dv0.dat", 0, {1: 1.6e-9, 3: 0.8e-9}, {1: 0.09, 3: 0.17},
          {1: 0.9, 3: 0.45})
    code, out = run(tmp_path)
    assert code == 0
    assert out["access_ns"] == pytest.approx([0.8, 1.6, 1.6, 0.8], abs=0.02)
    assert out["margin_mv"] == pytest.approx([170, 90, 90, 170], abs=1)
    assert out["swing_mv"] == pytest.approx([300, 600, 900, 450], abs=2)


def test_swing_is_taken_on_the_low_line_of_the_column_read(tmp_path):
    # the high line falling instead of the low one leaves only the 20 mV dip
    write(tmp_path / "read_dv1.dat", 1, {}, {}, {1: 0.7, 3: 0.7}, wrong_line=True)
    write(tmp_path / "read_dv0.dat", 0, {}, {}, {1: 0.7, 3: 0.7})
    code, out = run(tmp_path)
    assert code == 0
    assert out["swing_mv"] == pytest.approx([20, 20, 700, 700], abs=2)


def test_margin_of_the_wrong_sign_is_negative(tmp_path):
    write(tmp_path / "read_dv1.dat", 1, {1: 0.8e-9, 3: 0.8e-9}, {1: -0.02, 3: 0.1})
    write(tmp_path / "read_dv0.dat", 0, {1: 0.8e-9, 3: 0.8e-9}, {1: 0.1, 3: 0.1})
    out = run(tmp_path)[1]
    assert out["margin_mv"][0] == pytest.approx(-20, abs=1)


def test_dout_moving_the_wrong_way_fails(tmp_path):
    write(tmp_path / "read_dv1.dat", 1, {1: 0.8e-9, 3: 0.8e-9}, {}, wrong_edge=True)
    write(tmp_path / "read_dv0.dat", 0, {1: 0.8e-9, 3: 0.8e-9}, {})
    assert run(tmp_path)[0] != 0


def test_missing_bitline_fails(tmp_path):
    header = HEADER.replace("v(xdut.blb0)", "v(xdut.other)")
    write(tmp_path / "read_dv1.dat", 1, {}, {}, header=header)
    write(tmp_path / "read_dv0.dat", 0, {}, {})
    code, out = run(tmp_path)
    assert code != 0
    assert not out


def test_missing_run_fails(tmp_path):
    write(tmp_path / "read_dv1.dat", 1, {1: 0.8e-9, 3: 0.8e-9}, {})
    assert run(tmp_path)[0] != 0
