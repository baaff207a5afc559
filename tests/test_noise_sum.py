import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from noise_sum import BAND, OVERSAMPLING, band_power, leakage_power, ota_power, sampled_power  # noqa: E402
from spicedata import DataError  # noqa: E402
from conftest import run_post  # noqa: E402

FREQUENCY = np.logspace(np.log10(0.5), 9, 400)


def test_white_and_flicker_band_power():
    white = np.full_like(FREQUENCY, 4e-16)
    assert band_power(FREQUENCY, white, *BAND) == pytest.approx(4e-16 * (BAND[1] - BAND[0]), rel=1e-9)
    flicker = 1e-12 / FREQUENCY
    assert band_power(FREQUENCY, flicker, *BAND) == pytest.approx(1e-12 * math.log(BAND[1] / BAND[0]), rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(DataError, match="covers"):
        band_power(FREQUENCY[FREQUENCY > 1], np.ones(np.sum(FREQUENCY > 1)), *BAND)


def test_ota_power_refers_to_the_input_and_folds_above_nyquist():
    density = np.full_like(FREQUENCY, 2e-8)
    gain = np.full_like(FREQUENCY, 0.5)
    in_band, folded = ota_power(FREQUENCY, density, gain)
    assert in_band == pytest.approx(4e-16 / 0.25 * (BAND[1] - BAND[0]), rel=1e-9)
    assert folded == pytest.approx(4e-16 / 0.25 * (FREQUENCY[-1] - 64e3) / OVERSAMPLING, rel=1e-9)


def test_sampled_noise_of_the_plan():
    assert math.sqrt(sampled_power(70, 1.4e-12, 1.4e-12)) == pytest.approx(20.57e-6, rel=2e-3)
    assert sampled_power(70, 0.7e-12, 0.7e-12) == pytest.approx(2 * sampled_power(70, 1.4e-12, 1.4e-12), rel=1e-12)


def test_sampled_noise_counts_the_parked_element():
    # eight elements on the top plate, seven sampling: 4kT (1.6 pF) / ((1.4 pF)^2 32) at 70 C
    assert math.sqrt(sampled_power(70, 1.4e-12, 1.6e-12)) == pytest.approx(21.99e-6, rel=2e-3)
    assert sampled_power(70, 1.4e-12, 2.8e-12) == pytest.approx(2 * sampled_power(70, 1.4e-12, 1.4e-12), rel=1e-12)


def test_top_plate_smaller_than_the_sampling_capacitor_fails():
    with pytest.raises(DataError, match="top plate"):
        sampled_power(70, 1.6e-12, 1.4e-12)


def test_leakage_of_a_switch():
    expected = 2 * 2 * 1.380649e-23 * 343.15 * 1e-10 * 0.5 / 128e3 / (1.4e-12) ** 2 / 32
    assert leakage_power(70, 1e-10, 1.4e-12) == pytest.approx(expected, rel=1e-9)


def write_case(folder, density=2e-8):
    np.savetxt(folder / "noise_out.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, density)]))
    ones = np.ones_like(FREQUENCY)
    np.savetxt(folder / "noise_gain.txt", np.column_stack([FREQUENCY, ones, FREQUENCY, 1.4e-12 * ones, FREQUENCY, 1.6e-12 * ones]))
    (folder / "run.log").write_text("leak_siemens = 1e-10\n")


def test_script_sums_the_terms(case):
    write_case(case)
    result = run_post("noise_sum.py", case, temp="70")
    assert result.returncode == 0, result.stderr
    named = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    band = 4e-16 * (BAND[1] - BAND[0])
    folded = 4e-16 * (FREQUENCY[-1] - 64e3) / OVERSAMPLING
    total = math.sqrt(band + folded + sampled_power(70, 1.4e-12, 1.6e-12)) * 1e6
    assert named["vn_in_uvrms"] == pytest.approx(total, rel=1e-4)
    assert named["leak_uvrms"] == pytest.approx(math.sqrt(leakage_power(70, 1e-10, 1.4e-12)) * 1e6, rel=1e-4)
    assert named["cs_pf"] == pytest.approx(1.4, rel=1e-6)
    assert named["ctop_pf"] == pytest.approx(1.6, rel=1e-6)
    assert named["ktc_uvrms"] == pytest.approx(21.99, rel=2e-3)


def test_script_fails_on_missing_and_garbled_input(case):
    result = run_post("noise_sum.py", case, temp="70")
    assert result.returncode != 0 and "no such file" in result.stderr
    write_case(case)
    result = run_post("noise_sum.py", case)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
    (case / "run.log").write_text("leak_siemens = lots\n")
    result = run_post("noise_sum.py", case, temp="70")
    assert result.returncode != 0 and "leak_siemens" in result.stderr
    write_case(case)
    gain = np.loadtxt(case / "noise_gain.txt")
    np.savetxt(case / "noise_gain.txt", gain[:, :4])
    result = run_post("noise_sum.py", case, temp="70")
    assert result.returncode != 0 and "columns" in result.stderr
    (case / "noise_out.txt").write_text("1 2 3\n")
    result = run_post("noise_sum.py", case, temp="70")
    assert result.returncode != 0 and "columns" in result.stderr
