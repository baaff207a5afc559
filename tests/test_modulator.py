import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import modulator  # noqa: E402
from spicedata import DataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def thermometer(code):
    return [VDD if bit < code else 0.0 for bit in range(7)]


def drive(codes):
    """Element drive columns (ep0..ep7, en0..en7) as the logic sets them without calibration."""
    positive = [[VDD if element < code else 0.0 for code in codes] for element in range(8)]
    negative = [[VDD if code <= element < 7 else 0.0 for code in codes] for element in range(8)]
    return positive + negative


def write_cycles(path, columns):
    rows = zip(*columns)
    path.write_text("".join(" ".join(f"{index * 7.8125e-6:.6e} {value:.6e}" for value in row) + "\n"
                            for index, row in enumerate(rows)))


def test_triangle_sums_to_quarter_square():
    weights = modulator.triangle(64)
    assert len(weights) == 63
    assert weights.sum() == 64 ** 2 / 4
    assert weights[0] == 1 and weights[31] == 32 and weights[-1] == 1


def test_triangle_refuses_odd_length():
    with pytest.raises(DataError):
        modulator.triangle(15)


def test_weighted_mean_hides_end_residue():
    # a pattern whose plain mean depends on where the window ends
    output = np.tile([3, 5, 3, 5, 1, 5, 3, 3], 40).astype(float)
    exact = output.mean()
    assert abs(modulator.weighted_mean(output[:256], 256) - exact) < 0.02
    assert abs(modulator.weighted_mean(output[3:259], 256) - exact) < 0.02


def test_mean_error_sign_and_scale():
    # 3.4 eu against 3.5 eu at +0.5 FS is 0.1/7 of full scale either way
    low = modulator.mean_error_pct(np.full(256, 3.4), 0.5, 256)
    high = modulator.mean_error_pct(np.full(256, 3.6), 0.5, 256)
    assert low == pytest.approx(100 * 0.1 / 7)
    assert high == pytest.approx(low)
    assert modulator.mean_error_pct(np.full(256, -3.5), 0.5, 256) == pytest.approx(100)


def test_codes_count_thermometer_bits():
    levels = np.array([thermometer(code) for code in range(8)])
    code, bubbles = modulator.codes(levels, VDD)
    assert code.tolist() == list(range(8))
    assert bubbles == 0


def test_codes_count_bubbles_and_refuse_middle_levels():
    bubbled = np.array([[VDD, 0, VDD, 0, 0, 0, 0], thermometer(3), [0, VDD, VDD, 0, 0, VDD, VDD]])
    code, bubbles = modulator.codes(bubbled, VDD)
    assert code.tolist() == [2, 3, 4]
    assert bubbles == 2
    metastable = np.array([[VDD, 0.9, 0, 0, 0, 0, 0]])
    with pytest.raises(DataError, match="undecided"):
        modulator.codes(metastable, VDD)


def test_words_are_twos_complement_lsb_first():
    levels = np.array([[VDD, 0, 0, 0], [VDD, VDD, VDD, VDD], [0, 0, 0, VDD]])
    assert modulator.levels_to_word(levels, VDD).tolist() == [1, -1, -8]
    assert modulator.levels_to_word(levels, VDD, signed=False).tolist() == [1, 15, 8]


def test_track_error_of_a_known_offset():
    time = np.arange(224)
    reference = 5 * np.sin(2 * np.pi * time / 128)
    assert modulator.track_error_pct(reference + 0.07, reference) == pytest.approx(1.0)
    assert modulator.track_error_pct(reference - 0.07, reference) == pytest.approx(1.0)


def test_track_error_sees_a_swapped_sign():
    time = np.arange(224)
    reference = 5 * np.sin(2 * np.pi * time / 128)
    assert modulator.track_error_pct(-reference, reference) > 100


def test_track_error_filters_shaped_noise():
    rng = np.random.default_rng(20261219)
    quantization = rng.uniform(-1, 1, 226)
    shaped = quantization[2:] - 2 * quantization[1:-1] + quantization[:-2]
    reference = 3 * np.sin(2 * np.pi * np.arange(224) / 128)
    assert modulator.track_error_pct(reference + shaped, reference) < 0.1
    assert modulator.track_error_pct(reference + 2 * shaped, reference) > 0.1


def test_startup_counts_last_cycle_outside():
    settled = np.full(40, 0.9)
    first, second = settled.copy(), settled.copy()
    first[:10], second[:17] = 0.5, 1.2
    assert modulator.startup_cycles([first, second], 0.9) == 17
    assert modulator.startup_cycles([second, first], 0.9) == 17


def test_startup_refuses_an_unsettled_end():
    with pytest.raises(DataError, match="end"):
        modulator.startup_cycles([np.full(40, 0.95)], 0.9)


def test_dc_figures_from_a_written_case(tmp_path):
    codes = np.tile([5, 6, 5, 6], 80)[:300]
    columns = [[thermometer(code)[bit] for code in codes] for bit in range(7)]
    columns += [[0.9] * 300, [0.9] * 300] + drive(codes)
    write_cycles(tmp_path / "cycles.txt", columns)
    figures = dict(line.split(" = ") for line in modulator.dc_figures(tmp_path, VDD, 0.5, 32, 256))
    # codes 5 and 6 alternate, so V averages 4 eu against 3.5 eu
    assert float(figures["mean_error_pct"]) == pytest.approx(100 * 0.5 / 7, rel=1e-3)
    assert float(figures["startup_cycles"]) == 0
    assert float(figures["bubbles"]) == 0
    assert float(figures["drive_errors"]) == 0


def test_drive_errors_count_an_element_held_on_the_wrong_side():
    codes = np.array([3, 4, 5, 4, 5, 3])
    columns = np.array(drive(codes)).T
    positive, negative = columns[:, :8], columns[:, 8:]
    assert modulator.drive_errors(codes, positive, negative, VDD) == 0
    # element 3 missed its change to P in the second sample and held N until the code fell to 3
    positive[1:5, 3], negative[1:5, 3] = 0.0, VDD
    assert modulator.drive_errors(codes, positive, negative, VDD) == 4
    # the parked element driven to either side is an error too
    positive[5, 7] = VDD
    assert modulator.drive_errors(codes, positive, negative, VDD) == 5


def test_drive_between_the_rails_fails():
    codes = np.array([4, 4])
    columns = np.array(drive(codes)).T
    columns[1, 2] = 0.9
    with pytest.raises(DataError, match="between the rails"):
        modulator.drive_errors(codes, columns[:, :8], columns[:, 8:], VDD)


def test_dc_case_file_is_read():
    figures = dict(line.split(" = ") for line in modulator.dc_figures(CASES / "dc_half_scale", VDD, 0.5, 32, 256))
    assert float(figures["mean_error_pct"]) < 1e-6
    assert float(figures["mean_code_eu"]) == pytest.approx(3.5)
    assert float(figures["startup_cycles"]) == 12


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        list(modulator.dc_figures(tmp_path, VDD, 0.5, 32, 256))
    (tmp_path / "cycles.txt").write_text("0 1.8 0 1.8\n7.8e-6 nan? 1\n")
    with pytest.raises(DataError):
        list(modulator.dc_figures(tmp_path, VDD, 0.5, 32, 256))


def test_startup_cal_reads_the_estimate(tmp_path):
    window, known = 128, 0.0905
    codes = np.tile([5, 6, 6, 5], 50)[:200]
    raw = 2 * codes - 7
    corrected = np.round((raw + known) * 2 ** 14).astype(int)
    columns = [[VDD] * 200, [0.0] * 200]
    columns += [[VDD * ((code >> bit) & 1) for code in codes] for bit in range(3)]
    columns += [[VDD * ((word >> bit) & 1) for word in corrected % (1 << 20)] for bit in range(20)]
    columns += [[thermometer(code)[bit] for code in codes] for bit in range(7)] + drive(codes)
    write_cycles(tmp_path / "cycles.txt", columns)
    (tmp_path / "run.log").write_text(f"known_error_eu = {known}\n")
    figures = dict(line.split(" = ") for line in modulator.startup_cal_figures(tmp_path, VDD, 0.5, window))
    assert float(figures["estimate_eu"]) == pytest.approx(known, abs=1e-4)
    assert float(figures["estimate_error_eu"]) < 1e-4
    assert float(figures["cal_fail"]) == 0
    assert float(figures["drive_errors"]) == 0
    assert float(figures["bubbles"]) == 0

    # element 2 held on N for the last five samples of the window
    columns[25 + 7 + 2][-5:] = [0.0] * 5
    columns[25 + 7 + 8 + 2][-5:] = [VDD] * 5
    write_cycles(tmp_path / "cycles.txt", columns)
    figures = dict(line.split(" = ") for line in modulator.startup_cal_figures(tmp_path, VDD, 0.5, window))
    assert float(figures["drive_errors"]) == np.count_nonzero(codes[-5:] > 2)

    # a calibration over the first 40 samples, with element 4 left without a side in sample 20
    columns[0][:40] = [0.0] * 40
    columns[25 + 7 + 4][20] = columns[25 + 7 + 8 + 4][20] = 0.0
    write_cycles(tmp_path / "cycles.txt", columns)
    figures = dict(line.split(" = ") for line in modulator.startup_cal_figures(tmp_path, VDD, 0.5, window))
    assert float(figures["drive_errors"]) == np.count_nonzero(codes[-5:] > 2) + 1
    # raw codes average 5.5, so V is 4 eu; the corrected mean is higher by the estimate
    assert float(figures["raw_error_pct"]) == pytest.approx(100 * 0.5 / 7, rel=1e-3)
    assert float(figures["corrected_error_pct"]) == pytest.approx(100 * (0.5 + known) / 7, rel=1e-3)


def test_startup_cal_needs_the_known_error(tmp_path):
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(DataError, match="known_error_eu"):
        list(modulator.startup_cal_figures(tmp_path, VDD, 0.5, 128))


def test_command_line_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modulator.main(["dc"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_cycle_counts_accept_whole_floats():
    assert modulator.cycles("32.0") == 32
    with pytest.raises(Exception):
        modulator.cycles("32.5")


def test_dc_reads_no_code_before_the_window(tmp_path):
    # the first samples fall in the supply ramp, where the latch outputs are between the rails
    codes = np.tile([5, 5, 6, 5], 75)
    columns = [[thermometer(code)[bit] for code in codes] for bit in range(7)]
    for column in columns:
        column[1] = 1.41
    columns += [[0.9] * 300, [0.9] * 300] + drive(codes)
    write_cycles(tmp_path / "cycles.txt", columns)
    figures = dict(line.split(" = ") for line in modulator.dc_figures(tmp_path, VDD, 0.5, 32, 256))
    assert float(figures["mean_error_pct"]) < 1e-6
    columns[0][40] = 1.41
    write_cycles(tmp_path / "cycles.txt", columns)
    with pytest.raises(DataError, match="undecided"):
        list(modulator.dc_figures(tmp_path, VDD, 0.5, 32, 256))


def test_dc_window_comes_from_the_deck(tmp_path, monkeypatch, capsys):
    codes = np.tile([5, 6, 5, 6], 25)
    columns = [[thermometer(code)[bit] for code in codes] for bit in range(7)]
    columns += [[0.9] * 100, [0.9] * 100] + drive(codes)
    write_cycles(tmp_path / "cycles.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DC_INPUT", "0")

    # 100 samples hold 32 + 64 but not 32 + 256
    (tmp_path / "run.log").write_text("settle_cycles = 3.200000e+01\nwindow_cycles = 6.400000e+01\n")
    assert modulator.main(["dc"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["mean_code_eu"]) == pytest.approx(4.0)
    (tmp_path / "run.log").write_text("settle_cycles = 32\nwindow_cycles = 256\n")
    assert modulator.main(["dc"]) == 1
    (tmp_path / "run.log").write_text("settle_cycles = 32\n")
    assert modulator.main(["dc"]) == 1
    assert "window_cycles" in capsys.readouterr().err


def rotation_drive(codes, parked):
    """Drive of an exchange: the parked element has neither side, the others fill P from the lowest."""
    positive, negative = [[0.0] * len(codes) for _ in range(8)], [[0.0] * len(codes) for _ in range(8)]
    for index, (code, park) in enumerate(zip(codes, parked)):
        active = [element for element in range(8) if element != park]
        for rank, element in enumerate(active):
            (positive if rank < code else negative)[element][index] = VDD
    return positive + negative


def test_rotation_errors_check_the_exchange_structure():
    codes = np.array([3, 4, 2, 5, 3, 4])
    parked = [7, 7, 7, 0, 0, 0]
    columns = np.array(rotation_drive(codes, parked)).T
    positive, negative = columns[:, :8].copy(), columns[:, 8:].copy()
    assert modulator.rotation_errors(codes, positive, negative, VDD) == 0

    # element 3 neither P nor N in sample 1, as a lost output leaves it
    negative[1, 3] = positive[1, 3] = 0.0
    # element 5 on both sides in sample 4
    positive[4, 5] = negative[4, 5] = VDD
    assert modulator.rotation_errors(codes, positive, negative, VDD) == 2

    # a code one above the elements on P, and another element parked in place of the reference
    assert modulator.rotation_errors(codes + np.array([0, 0, 1, 0, 0, 0]), columns[:, :8], columns[:, 8:], VDD) == 1
    moved = np.array(rotation_drive(codes, [7, 2, 7, 0, 0, 0])).T
    assert modulator.rotation_errors(codes, moved[:, :8], moved[:, 8:], VDD) == 1

    with pytest.raises(DataError):
        modulator.rotation_errors(codes, positive[:, :7], negative, VDD)
    positive[0, 0] = 0.9
    with pytest.raises(DataError):
        modulator.rotation_errors(codes, positive, negative, VDD)
