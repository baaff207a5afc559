import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from loop_gain import LOOPS, NoMargin, loop_gain, phase_margin  # noqa: E402
from spicedata import DataError  # noqa: E402
from conftest import run_post  # noqa: E402

FREQUENCY = np.logspace(2, 9, 141)


def integrator_with_pole(unity, margin):
    """Loop gain w0/s / (1 + s/p) whose phase margin is exactly margin at the crossing unity."""
    pole = unity / np.tan(np.radians(90 - margin))
    scale = unity * np.sqrt(1 + (unity / pole) ** 2)
    s = 2j * np.pi * FREQUENCY
    return (2 * np.pi * scale / s) / (1 + s / (2 * np.pi * pole))


def injection_ratios(gain):
    """Tv and Ti of a one-stage loop with that gain, a capacitive input and an output conductance."""
    s = 2j * np.pi * FREQUENCY
    input_admittance = s * 1e-12
    output_admittance = 1e-6 + s * 2e-12
    transconductance = gain * (input_admittance + output_admittance)
    voltage_ratio = (transconductance + input_admittance) / output_admittance
    current_ratio = (transconductance + output_admittance) / input_admittance
    return voltage_ratio, current_ratio


@pytest.mark.parametrize("margin", [45.0, 60.0, 80.0])
def test_double_injection_recovers_the_loop_and_its_margin(margin):
    gain = integrator_with_pole(2e6, margin)
    recovered = loop_gain(*injection_ratios(gain))
    assert np.allclose(recovered, gain, rtol=1e-9)
    found, unity = phase_margin(FREQUENCY, recovered)
    assert found == pytest.approx(margin, abs=0.3)
    assert unity == pytest.approx(2e6, rel=0.01)


def test_voltage_injection_alone_is_not_the_loop_gain():
    gain = integrator_with_pole(2e6, 60.0)
    voltage_ratio, _ = injection_ratios(gain)
    found, _ = phase_margin(FREQUENCY, voltage_ratio)
    assert abs(found - 60.0) > 1


def test_positive_feedback_shows_a_negative_margin():
    s = 2j * np.pi * FREQUENCY
    gain = 3000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    negative, _ = phase_margin(FREQUENCY, gain)
    positive, _ = phase_margin(FREQUENCY, -gain)
    assert 60 < negative < 90
    assert positive == pytest.approx(negative - 180, abs=1e-6)


def test_gain_below_one_has_no_margin():
    with pytest.raises(NoMargin, match="below one"):
        phase_margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY, dtype=complex))


def test_gain_rising_through_one_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(DataError, match="not above one"):
        phase_margin(FREQUENCY, 0.5 * (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6)) ** 2)


def write_loops(folder, margins, scales=None):
    for (mode, ota, phase), margin, scale in zip(LOOPS, margins, scales or [1] * len(LOOPS)):
        voltage_ratio, current_ratio = injection_ratios(scale * integrator_with_pole(2e6, margin))
        columns = [voltage_ratio.real, voltage_ratio.imag, current_ratio.real, current_ratio.imag]
        rows = np.column_stack([part for column in columns for part in (FREQUENCY, column)])
        np.savetxt(folder / f"loop_{mode}_{ota}_{phase}.txt", rows)


def test_script_prints_every_margin_under_the_row_figure(case):
    margins = [70, 50, 65, 75, 80, 60, 85, 58]
    write_loops(case, margins)
    result = run_post("loop_gain.py", case)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    dm = [float(value) for name, value in lines if name == "pm_dm_deg"]
    cm = [float(value) for name, value in lines if name == "pm_cm_deg"]
    assert dm == pytest.approx(margins[:4], abs=0.3)
    assert cm == pytest.approx(margins[4:], abs=0.3)
    named = {name: float(value) for name, value in lines}
    assert named["pm_dm_ota1_phi2_deg"] == pytest.approx(50, abs=0.3)
    assert named["pm_cm_ota2_phi2_deg"] == pytest.approx(58, abs=0.3)


def test_script_fails_on_missing_and_garbled_input(case):
    result = run_post("loop_gain.py", case)
    assert result.returncode != 0 and "no such file" in result.stderr
    write_loops(case, [60] * 8)
    (case / "loop_cm_ota2_phi1.txt").write_text("1e2 3.0 1e2\n")
    result = run_post("loop_gain.py", case)
    assert result.returncode != 0 and "loop_cm_ota2_phi1.txt" in result.stderr


def test_loop_without_gain_leaves_out_its_row_figure(case):
    margins = [70, 50, 65, 75, 80, 60, 85, 58]
    scales = [1] * 5 + [1e-6] + [1] * 2
    write_loops(case, margins, scales)
    result = run_post("loop_gain.py", case)
    assert result.returncode == 0, result.stderr
    assert "loop_cm_ota1_phi2.txt" in result.stderr and "below one" in result.stderr
    named = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "pm_cm_deg" not in named and "pm_cm_ota1_phi2_deg" not in named
    assert float(named["pm_cm_ota1_phi1_deg"]) == pytest.approx(80, abs=0.3)
    assert float(named["dc_loop_cm_ota1_phi2_db"]) < -20
    assert float(named["pm_dm_deg"]) == pytest.approx(75, abs=0.3)
