import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from settling import ELEMENT_UNIT, worst_settling  # noqa: E402
from spicedata import DataError  # noqa: E402
from conftest import run_post  # noqa: E402

PERIOD = 7.8125e-6
GAP = 40e-9
BAND = math.log(1 / 5e-4)


def record(time_constants, steps=(-2, 4, -4)):
    """I1 of three cycles: holds in phi1, settles exponentially in phi2."""
    time = np.arange(0, 3 * PERIOD + 0.1e-6, 2e-9)
    phase = np.zeros_like(time)
    signal = np.zeros_like(time)
    level = 0.0
    for cycle, (units, tau) in enumerate(zip(steps, time_constants)):
        start = cycle * PERIOD + PERIOD / 2 + GAP
        end = (cycle + 1) * PERIOD
        phase[(time >= start) & (time < end)] = 1.8
        later = time >= start
        signal[later] = level + units * ELEMENT_UNIT * (1 - np.exp(-(time[later] - start) / tau))
        level += units * ELEMENT_UNIT
    return time, signal, phase


@pytest.mark.parametrize("up, down", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_exponential_steps_give_their_time_constants(up, down):
    time, signal, phase = record((30e-9, up, down))
    results = worst_settling(time, signal, phase)
    assert results[0][0] == pytest.approx(BAND * up, rel=0.02)
    assert results[1][0] == pytest.approx(BAND * down, rel=0.02)
    assert results[0][1] == pytest.approx(4 * ELEMENT_UNIT, rel=1e-3)
    assert results[1][1] == pytest.approx(-4 * ELEMENT_UNIT, rel=1e-3)
    assert max(duration for duration, _ in results) == pytest.approx(BAND * max(up, down), rel=0.02)


def test_steps_the_same_way_fail():
    time, signal, phase = record((30e-9, 50e-9, 50e-9), steps=(-2, 4, 4))
    with pytest.raises(DataError, match="same way"):
        worst_settling(time, signal, phase)


def test_wrong_step_size_fails():
    time, signal, phase = record((30e-9, 50e-9, 50e-9), steps=(-1, 2, -2))
    with pytest.raises(DataError, match="where"):
        worst_settling(time, signal, phase)


def test_unsettled_step_fails():
    time, signal, phase = record((30e-9, 2e-6, 50e-9))
    with pytest.raises(DataError, match="not settled"):
        worst_settling(time, signal, phase)




def test_script_prints_the_slower_step(case):
    time, signal, phase = record((30e-9, 50e-9, 100e-9))
    rows = np.column_stack([time, signal, time, phase])
    np.savetxt(case / "settle.txt", rows)
    result = run_post("settling.py", case)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(BAND * 0.1, rel=0.02)
    assert float(figures["t_settle_down_us"]) > float(figures["t_settle_up_us"])


def test_script_fails_on_missing_and_garbled_input(case):
    result = run_post("settling.py", case)
    assert result.returncode != 0 and "no such file" in result.stderr
    (case / "settle.txt").write_text("0 0.1 0 1.8\nnot numbers\n")
    result = run_post("settling.py", case)
    assert result.returncode != 0 and "not a row of numbers" in result.stderr
