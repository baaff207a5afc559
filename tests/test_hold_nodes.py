import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import hold_nodes  # noqa: E402
from spicedata import read_wrdata  # noqa: E402
from conftest import run_post  # noqa: E402

SUPPLY = 1.8
PERIOD = 1e-6
START = 0.2e-6
CYCLES = 6


def table(path, q_drift=(), open_drift=0.0, start=0.15, start_high=()):
    """A hold table of CYCLES decisions. q alternates between the rails and moves by q_drift[j] volts
    towards the other rail for most of each period; open falls at each decision and moves up by
    open_drift volts while it floats."""
    time = np.arange(0, START + (CYCLES + 0.9) * PERIOD, PERIOD / 400)
    ramp = np.clip(time / 0.15e-6, 0, 1) * SUPPLY
    phase = (time - START) / PERIOD
    cycle, within = np.floor(phase), phase - np.floor(phase)
    running = time >= START
    phi1 = np.where(running & (within < 0.5), SUPPLY, 0.0)

    # latch rises just before phi1 falls and falls just after the next rise of phi1; before the
    # clock runs it follows the supply ramp
    latch = np.where(running & ((within >= 0.49) | (within < 0.02)), SUPPLY, 0.0)
    latch = np.where(running, latch, ramp)

    # the outputs follow a decision 5 ns after latch rises
    decided = running & ((cycle >= 1) | (within >= 0.495))
    number = np.where(within >= 0.495, cycle, cycle - 1)
    since = np.where(within >= 0.495, within - 0.495, within + 0.505)
    columns = [phi1, latch]
    drifts = list(q_drift) + [0.0] * (7 - len(q_drift))
    for j in range(7):
        rail = np.where(number % 2 == 0, SUPPLY, 0.0)
        toward = np.where(rail > 0, -1.0, 1.0)
        held = rail + toward * drifts[j] * ((since > 0.3) & (since < 0.95))
        before = SUPPLY * 0.9 if j in start_high else start
        columns.append(np.where(decided, held, before))
    for j in range(7):
        level = np.where(since < 0.5275, open_drift * ((since > 0.2) & (since < 0.45)), SUPPLY)
        columns.append(np.where(decided, level, np.where(running, SUPPLY, 0.0)))
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)
    return path


def measured(path):
    return hold_nodes.measure(read_wrdata(path, hold_nodes.NAMES))


def test_known_droops(tmp_path):
    q_move, open_move, start, high = measured(table(tmp_path / "hold.txt", q_drift=(0.003, 0, 0, 0.007), open_drift=0.002))
    assert q_move == pytest.approx(0.007, rel=1e-6)
    assert open_move == pytest.approx(0.002, rel=1e-6)
    assert start == pytest.approx([0.15] * 7)
    assert high == 0


def test_supply_ramp_is_no_decision(tmp_path):
    # the first decision is the rise of latch before the first fall of phi1, not its rise with the supply
    start = measured(table(tmp_path / "hold.txt", start=0.1))[2]
    assert start == pytest.approx([0.1] * 7)


def test_high_start_is_counted(tmp_path):
    high = measured(table(tmp_path / "hold.txt", start_high=(2, 5)))[3]
    assert high == 2


def test_post_prints_figures(tmp_path):
    table(tmp_path / "hold.txt", q_drift=(0.004,), open_drift=0.009)
    result = run_post("hold_nodes.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hold_droop_mv"]) == pytest.approx(9.0, rel=1e-6)
    assert float(figures["hold_q_droop_mv"]) == pytest.approx(4.0, rel=1e-6)
    assert float(figures["hold_start_high"]) == 0


def test_garbled_table_fails(tmp_path):
    path = table(tmp_path / "hold.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("hold_nodes.py", tmp_path)
    assert result.returncode == 1
    assert "not a row of numbers" in result.stderr
    assert result.stdout == ""


def test_missing_columns_fail(tmp_path):
    path = table(tmp_path / "hold.txt")
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, :-2])
    result = run_post("hold_nodes.py", tmp_path)
    assert result.returncode == 1
    assert "columns" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run_post("hold_nodes.py", tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_no_decisions_fail(tmp_path):
    path = table(tmp_path / "hold.txt")
    rows = np.loadtxt(path)
    rows[:, 3] = np.where(rows[:, 2] > START, 0.0, rows[:, 3])
    np.savetxt(path, rows)
    result = run_post("hold_nodes.py", tmp_path)
    assert result.returncode == 1
    assert "decisions" in result.stderr
