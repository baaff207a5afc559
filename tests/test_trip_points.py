import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trip_points  # noqa: E402
from spicedata import DataError, read_wrdata  # noqa: E402
from conftest import run_post  # noqa: E402

EU = 0.8 / 7
STEPS = 11
TESTS = 7


def sweep_levels():
    """Y (eu) of each decision of a sweep of STEPS points a threshold, thresholds interleaved."""
    step = np.arange(7 * STEPS)
    return 2.0 * (step % 7) - 6 + ((step // 7) / (STEPS - 1) - 0.5)


def search_levels(trips, reach=1.0, tests=TESTS):
    """Y (eu) of each decision of a bisection of some decisions a threshold, as the search benches run it."""
    levels = []
    for j, trip in enumerate(trips):
        state = 0.0
        for k in range(tests):
            level = 2.0 * j - 6 + state
            levels.append(level)
            state += reach * 2.0 ** -(k + 1) * (-1 if level > trip else 1)
    levels.append(2.0 * 6 - 6 + state)
    return np.array(levels)


def table(path, trips, gain=0.8, inverted=(), levels=None, warmup=trip_points.WARMUP):
    """A bench table with the given trip points (eu) and node gain, sampled 40 times a cycle."""
    levels = sweep_levels() if levels is None else levels
    period = 1e-6
    cycles = warmup + len(levels) + 1
    time = np.arange(cycles * 40) * period / 40

    def y_at(moment):
        # y for decision n is set in the middle of phi2 of cycle n - 1
        step = np.maximum(np.floor(moment / period - 0.75).astype(int) + 1 - warmup, 0)
        return levels[np.minimum(step, len(levels) - 1)]

    y = y_at(time)
    clock = np.where((time % period) / period < 0.5, 1.8, 0.0)
    last_fall = (np.floor(time / period - 0.55) + 0.5) * period
    y_decided = np.where(last_fall > 0, y_at(last_fall), 99.0)
    columns = [clock, y * EU, 0.25 * gain * y * EU]
    for j, trip in enumerate(trips):
        high = y_decided > trip
        if j in inverted:
            high = ~high
        columns.append(np.where(high, 1.8, 0.0))
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)
    return path


def measured(path):
    trips, brackets, gain, bubbles = trip_points.measure(read_wrdata(path, trip_points.NAMES))
    return trips, trips - trip_points.IDEAL, gain, bubbles


def test_known_trip_points(tmp_path):
    trips = [-6.0, -4.12, -2.0, 0.23, 2.0, 4.0, 6.0]
    found, errors, gain, bubbles = measured(table(tmp_path / "quantizer.txt", trips))
    assert found == pytest.approx(trips, abs=0.051)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert bubbles == 0
    assert np.max(np.abs(errors)) == pytest.approx(0.23, abs=0.051)


def test_search_finds_trip_points_finely(tmp_path):
    trips = [-6.31, -4.12, -1.83, 0.23, 2.0, 4.47, 5.71]
    path = table(tmp_path / "quantizer.txt", trips, levels=search_levels(trips))
    found, brackets, gain, bubbles = trip_points.measure(read_wrdata(path, trip_points.NAMES))
    assert found == pytest.approx(trips, abs=0.008)
    assert np.max(brackets) <= 2.0 ** -(TESTS - 1) + 1e-9
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert bubbles == 0


def test_search_without_warmup_uses_first_decision(tmp_path):
    trips = [-6.31, -4.12, -1.83, 0.23, 2.0, 4.47, 5.71]
    path = table(tmp_path / "quantizer.txt", trips, levels=search_levels(trips), warmup=0)
    columns = read_wrdata(path, trip_points.NAMES)
    found, brackets, _, _ = trip_points.measure(columns, warmup=0)
    assert found == pytest.approx(trips, abs=0.008)
    assert np.max(brackets) <= 2.0 ** -(TESTS - 1) + 1e-9

    # the default warm-up drops the first two decisions, those at -6 and -6.5 eu
    every = trip_points.decisions(columns, warmup=0)[0]
    later = trip_points.decisions(columns)[0]
    assert every[:2] == pytest.approx([-6.0, -6.5])
    assert later == pytest.approx(every[2:])


def test_warmup_option_reaches_the_measure(case):
    trips = [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.31]
    table(case / "quantizer.txt", trips, levels=search_levels(trips), warmup=0)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip_points.py"), "--warmup", "0"],
                         env={"SIGNOFF_DIR": str(case), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["trip6_eu"]) == pytest.approx(0.31, abs=0.008)
    assert float(printed["trip_bracket_eu"]) < 0.02


@pytest.mark.parametrize("value", ["-1", "two"])
def test_bad_warmup_fails(tmp_path, value):
    table(tmp_path / "quantizer.txt", [-6, -4, -2, 0, 2, 4, 6])
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip_points.py"), "--warmup", value],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "trip_error_eu" not in run.stdout


def test_search_out_of_reach_shows_coarse_bracket(tmp_path):
    trips = [-6.0, -4.0, -2.0, 1.2, 2.0, 4.0, 6.0]
    path = table(tmp_path / "quantizer.txt", trips, levels=search_levels(trips))
    found, brackets, _, _ = trip_points.measure(read_wrdata(path, trip_points.NAMES))
    assert found[3] > 0.98
    assert brackets[3] > 0.5


def test_held_search_of_four_decisions(tmp_path):
    trips = [-6.16, -4.09, -2.03, 0.03, 1.97, 4.11, 6.2]
    path = table(tmp_path / "quantizer.txt", trips, levels=search_levels(trips, reach=0.5, tests=4), warmup=0)
    found, brackets, _, _ = trip_points.measure(read_wrdata(path, trip_points.NAMES), warmup=0)
    assert found == pytest.approx(trips, abs=0.0313)
    assert np.max(brackets) == pytest.approx(0.0625)


def test_held_search_beyond_its_range_reads_far_off(tmp_path):
    trips = [-6.0, -4.0, -2.0, 0.0, 2.0, 4.5, 6.0]
    path = table(tmp_path / "quantizer.txt", trips, levels=search_levels(trips, reach=0.5, tests=4), warmup=0)
    found, brackets, _, _ = trip_points.measure(read_wrdata(path, trip_points.NAMES), warmup=0)
    assert found[5] - 4.0 > 0.9
    assert brackets[5] > 1.0


def test_figures_are_distances_from_ideal(case):
    trips = [-6.31, -4.0, -2.0, 0.0, 2.0, 4.0, 6.17]
    table(case / "quantizer.txt", trips, levels=search_levels(trips))
    run = run_post("trip_points.py", case)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["trip0_eu"]) == pytest.approx(-0.31, abs=0.008)
    assert float(printed["trip6_eu"]) == pytest.approx(0.17, abs=0.008)
    assert float(printed["trip_error_eu"]) == pytest.approx(0.31, abs=0.008)
    assert float(printed["trip_bracket_eu"]) < 0.02


@pytest.mark.parametrize("trips, worst", [
    ([-6.0, -3.8, -2.0, 0.0, 2.0, 3.6, 6.0], 0.4),
    ([-6.0, -3.6, -2.0, 0.0, 2.0, 3.8, 6.0], 0.4),
])
def test_largest_error_in_either_place(tmp_path, trips, worst):
    errors = measured(table(tmp_path / "quantizer.txt", trips))[1]
    assert np.max(np.abs(errors)) == pytest.approx(worst, abs=0.051)


def test_low_trip_point_has_negative_error(tmp_path):
    errors = measured(table(tmp_path / "quantizer.txt", [-6.3, -4, -2, 0, 2, 4, 6]))[1]
    assert errors[0] == pytest.approx(-0.3, abs=0.051)


def test_inverted_latch_is_far_off(tmp_path):
    trips = [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0]
    found, errors, _, bubbles = measured(table(tmp_path / "quantizer.txt", trips, inverted=(2,)))
    assert abs(errors[2]) > 2
    assert bubbles > 0


def test_inverted_node_gives_negative_gain(tmp_path):
    gain = measured(table(tmp_path / "quantizer.txt", [-6, -4, -2, 0, 2, 4, 6], gain=-0.65))[2]
    assert gain == pytest.approx(-0.65, rel=1e-3)


def test_stuck_latch_is_named(tmp_path):
    with pytest.raises(DataError, match="latch 3"):
        measured(table(tmp_path / "quantizer.txt", [-6, -4, -2, 99, 2, 4, 6]))


def test_missing_table_fails_clearly(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "trip_points.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such file" in run.stderr
    assert "trip_error_eu" not in run.stdout


def test_garbled_table_fails_clearly(tmp_path):
    path = table(tmp_path / "quantizer.txt", [-6, -4, -2, 0, 2, 4, 6])
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40] + " garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        measured(path)


def test_short_table_fails_clearly(tmp_path):
    path = table(tmp_path / "quantizer.txt", [-6, -4, -2, 0, 2, 4, 6])
    path.write_text("\n".join(path.read_text().splitlines()[:120]) + "\n")
    with pytest.raises(DataError, match="too few"):
        measured(path)


def test_repeated_time_is_accepted(tmp_path):
    path = table(tmp_path / "quantizer.txt", [-6, -4.2, -2, 0, 2, 4, 6])
    lines = path.read_text().splitlines()
    lines.insert(200, lines[199])
    path.write_text("\n".join(lines) + "\n")
    assert measured(path)[0][1] == pytest.approx(-4.2, abs=0.051)


def test_backward_time_fails_clearly(tmp_path):
    path = table(tmp_path / "quantizer.txt", [-6, -4, -2, 0, 2, 4, 6])
    lines = path.read_text().splitlines()
    lines[200], lines[201] = lines[201], lines[200]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="backwards"):
        measured(path)
