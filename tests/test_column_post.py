# ==============================================================================
# test_column_post.py: column bench's error count and search length
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_post  # noqa: E402
import postrun  # noqa: E402
from waves import MeasureError, crossings, read_wrdata, value_at  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 40e-9
RELEASE = 35e-9


def synthetic(tmp_path, done_cycle=14, flips=(), done=True, vdd=VDD):
    """Writes a column.dat whose dout follows the schedule, with the reads
    numbered in flips inverted, and done rising just after clock edge
    done_cycle (counted from 1 after reset release)."""
    start, reads = column_post.read_schedule(column_post.SCHEDULE)
    points = set()
    stop = reads[-1][0] + 5e-9
    t = 0.0
    while t < stop:
        points.add(round(t, 12))
        t += 0.5e-9
    for sample, _, _ in reads:
        points.update({round(sample - 1e-9, 12), round(sample, 12)})
    times = sorted(points)

    edges = [FIRST_EDGE + k * PERIOD for k in range(int(stop / PERIOD) + 2)]
    t_done = edges[done_cycle - 1] + 1e-9

    def dout(t):
        for index, (sample, bit, _) in enumerate(reads):
            if t <= sample:
                return bit ^ (index in flips)
        return 0

    lines = ["time v(vdd) v(dout) v(rstn) v(done) v(clk)"]
    for t in times:
        clk = 1 if (t >= FIRST_EDGE and ((t - FIRST_EDGE) % PERIOD) < PERIOD / 2) else 0
        lines.append(" ".join(f"{x:.6e}" for x in (
            t, vdd, vdd * dout(t), vdd * (t > RELEASE),
            vdd * (done and t > t_done), vdd * clk)))
    path = tmp_path / "column.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    code, figures = postrun.run("column_post.py", folder)
    return code, {name: values[0] for name, values in figures.items()}


def test_clean_run(tmp_path):
    synthetic(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures == {"errors": 0, "hold_errors": 0, "reads": 64, "cal_cycles": 14}


def test_search_length_is_counted_in_cycles(tmp_path):
    synthetic(tmp_path, done_cycle=7)
    assert run(tmp_path)[1]["cal_cycles"] == 7


def test_hold_and_read_errors_are_told_apart(tmp_path):
    start, reads = column_post.read_schedule(column_post.SCHEDULE)
    hold = [i for i, r in enumerate(reads) if r[2] == "hold"][:1]
    plain = [i for i, r in enumerate(reads) if r[2] == "read"][:3]
    synthetic(tmp_path, flips=set(hold + plain))
    figures = run(tmp_path)[1]
    assert figures["errors"] == 4
    assert figures["hold_errors"] == 1


def test_every_wrong_read_counts(tmp_path):
    start, reads = column_post.read_schedule(column_post.SCHEDULE)
    synthetic(tmp_path, flips=set(range(len(reads))))
    assert run(tmp_path)[1]["errors"] == len(reads)


def test_search_that_never_ends_fails(tmp_path):
    synthetic(tmp_path, done=False)
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("done_cycle", [15, 45])
def test_search_that_ends_after_the_pattern_fails(tmp_path, done_cycle):
    # the pattern begins at cycle 14: a search inside its 40 cycles that is
    # still running then fails the bench too
    synthetic(tmp_path, done_cycle=done_cycle)
    assert run(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    path = synthetic(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert run(tmp_path)[0] != 0


def test_missing_column_fails(tmp_path):
    path = synthetic(tmp_path)
    text = path.read_text().replace("v(done)", "v(other)", 1)
    path.write_text(text)
    assert run(tmp_path)[0] != 0


def test_crossings_tell_edges_apart():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(times, values, 0.5, "rise") == [0.5, 2.5]
    assert crossings(times, values, 0.5, "fall") == [1.5, 3.5]


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 2], [0, 1], 0.5) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        value_at([0, 2], [0, 1], 3)


def test_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time v(a)\n0 1\n1\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
