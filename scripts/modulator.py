"""Figures of the whole-modulator benches, from the per-cycle samples that the decks write.

The decks sample once a cycle in the middle of phi2, where the latches hold the code, by
`linearize` on a transient whose step is one clock period, and write the samples with wrdata.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

ELEMENTS = 7
# the supply ramp and reset take the startup_cal deck's first two samples
CALIBRATION_START = 3
FRACTION_BITS = 14
DRIVE = [f"ep{index}" for index in range(8)] + [f"en{index}" for index in range(8)]


def triangle(length):
    """Weights 1, 2, .., N/2, .., 2, 1 over N - 1 cycles, whose sum is N^2/4 (N even)."""
    if length < 2 or length % 2:
        raise DataError(f"a triangle window needs an even length of at least 2, not {length}")
    index = np.arange(length - 1)
    return np.minimum(index + 1, length - 1 - index).astype(float)


def weighted_mean(values, length=None):
    """Triangle-weighted mean of the last `length` values (all of them when None, rounded down to even)."""
    values = np.asarray(values, dtype=float)
    if length is None:
        length = len(values) - len(values) % 2
    if len(values) < length - 1:
        raise DataError(f"{len(values)} samples, where a window of {length} cycles needs {length - 1}")
    weights = triangle(length)
    window = values[len(values) - len(weights):]
    return float(np.dot(weights, window) / weights.sum())


def codes(levels, vdd):
    """Thermometer bits sampled as voltages, to codes k = 0..7 and the count of bubbled samples.

    A bubble (a low bit below a high one) is counted, and the code is the number of high bits,
    as the logic counts it. A bit between the rails is refused.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != ELEMENTS:
        raise DataError(f"expected {ELEMENTS} comparator outputs a sample, got shape {levels.shape}")
    high, low = levels > 0.8 * vdd, levels < 0.2 * vdd
    undecided = ~(high | low)
    if undecided.any():
        cycle, bit = np.argwhere(undecided)[0]
        raise DataError(f"comparator {bit} is undecided ({levels[cycle, bit]:.3g} V) at sample {cycle}")
    bits = high.astype(int)
    bubbles = int(np.count_nonzero(np.any(np.diff(bits, axis=1) > 0, axis=1)))
    return bits.sum(axis=1), bubbles


def levels_to_word(levels, vdd, signed=True):
    """Bits sampled as voltages, least significant first, to integers."""
    levels = np.asarray(levels, dtype=float)
    high, low = levels > 0.8 * vdd, levels < 0.2 * vdd
    if not np.all(high | low):
        raise DataError("a logic output is between the rails at a sample")
    width = levels.shape[1]
    words = (high.astype(np.int64) << np.arange(width)).sum(axis=1)
    if signed:
        words = np.where(words >= 1 << (width - 1), words - (1 << width), words)
    return words


def drive_errors(code, drive_p, drive_n, vdd):
    """Samples whose element drive from the logic is not the one that the code asks for.

    Without calibration the logic turns element e to P when the code is above e and to N
    otherwise, and parks element 7 with both low. A logic simulation that loses an output
    change holds an element on the wrong side until that bit changes again.
    """
    code = np.asarray(code)
    positive = levels_to_word(drive_p, vdd, signed=False)
    negative = levels_to_word(drive_n, vdd, signed=False)
    active = (1 << ELEMENTS) - 1
    expected = (1 << code) - 1
    wrong = (positive != expected) | (negative != (active & ~expected))
    return int(np.count_nonzero(wrong))


def rotation_errors(code, drive_p, drive_n, vdd, element=0, reference=7):
    """Samples of the calibration whose element drive breaks the exchange's structure.

    Under rotation the mapping of positions 2 to 7 changes from cycle to cycle, so only its
    structure is checked: exactly one element parked (the reference in accumulation A, the
    element under test in B), no element on both sides, and as many on P as the code asks for.
    """
    code = np.asarray(code)
    positive = np.asarray(drive_p, dtype=float) > vdd / 2
    negative = np.asarray(drive_n, dtype=float) > vdd / 2
    if positive.shape != negative.shape or positive.shape != (len(code), 8):
        raise DataError(f"expected 8 P and 8 N drive lines for {len(code)} samples")
    levels_to_word(drive_p, vdd, signed=False)
    levels_to_word(drive_n, vdd, signed=False)
    parked = ~positive & ~negative
    single = parked.sum(axis=1) == 1
    allowed = parked[:, reference] | parked[:, element]
    wrong = (positive & negative).any(axis=1) | ~single | ~allowed | (positive.sum(axis=1) != code)
    return int(np.count_nonzero(wrong))


def mean_error_pct(output, dc_input, length):
    """Distance of the weighted mean output (element units) from the ideal, in % of full scale."""
    return abs(weighted_mean(output, length) - dc_input * ELEMENTS) / ELEMENTS * 100


def sinc3(values, length):
    """Sinc^3 decimation filter of the given length, normalised to unit DC gain, without decimation."""
    box = np.ones(length) / length
    kernel = np.convolve(np.convolve(box, box), box)
    return np.convolve(np.asarray(values, dtype=float), kernel, mode="valid")


def track_error_pct(output, reference, length=16):
    """Largest distance between sinc3-filtered output and input, both in element units, in % of FS."""
    output, reference = np.asarray(output, float), np.asarray(reference, float)
    if output.shape != reference.shape:
        raise DataError(f"{len(output)} output samples against {len(reference)} input samples")
    if len(output) < 3 * length:
        raise DataError(f"{len(output)} samples are too few for a sinc3 of length {length}")
    return float(np.max(np.abs(sinc3(output, length) - sinc3(reference, length)))) / ELEMENTS * 100


def startup_cycles(common_modes, target, tolerance=0.02):
    """Cycles until every common mode stays within tolerance of target to the end of the record."""
    common_modes = np.atleast_2d(np.asarray(common_modes, dtype=float))
    outside = np.any(np.abs(common_modes - target) > tolerance, axis=0)
    if outside[-1]:
        raise DataError(f"a common mode is still {np.max(np.abs(common_modes[:, -1] - target)) * 1e3:.1f} mV from target at the end")
    late = np.flatnonzero(outside)
    return int(late[-1] + 1) if len(late) else 0


def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise DataError(f"{name} is not set; run this as a bench's post script")
    return value


def _levels(table, prefix, count):
    return np.column_stack([table[f"{prefix}{index}"] for index in range(count)])


def dc_figures(folder, vdd, dc_input, settle, window):
    names = [f"comp{index}" for index in range(ELEMENTS)] + ["cm1", "cm2"] + DRIVE
    table = read_wrdata(Path(folder) / "cycles.txt", names)
    if len(table["scale"]) < settle + window:
        raise DataError(f"{len(table['scale'])} cycles recorded, where {settle} + {window} are needed")
    # the supply is still ramping in the first samples, so only the window's codes are read
    window_rows = slice(settle, settle + window)
    code, bubbles = codes(_levels(table, "comp", ELEMENTS)[window_rows], vdd)
    output = 2 * code - ELEMENTS
    yield figure("mean_error_pct", mean_error_pct(output, dc_input, window))
    yield figure("mean_code_eu", weighted_mean(output, window))
    yield figure("bubbles", bubbles)
    yield figure("drive_errors", drive_errors(code, _levels(table, "ep", 8)[window_rows],
                                              _levels(table, "en", 8)[window_rows], vdd))
    yield figure("startup_cycles", startup_cycles([table["cm1"], table["cm2"]], 0.9))


def sine_figures(folder, vdd, settle, length):
    names = [f"comp{index}" for index in range(ELEMENTS)] + ["input"] + DRIVE
    table = read_wrdata(Path(folder) / "cycles.txt", names)
    code, bubbles = codes(_levels(table, "comp", ELEMENTS)[settle:], vdd)
    reference = table["input"][settle:] / (0.8 / ELEMENTS)
    yield figure("track_error_pct", track_error_pct(2 * code - ELEMENTS, reference, length))
    yield figure("bubbles", bubbles)
    yield figure("drive_errors", drive_errors(code, _levels(table, "ep", 8)[settle:],
                                              _levels(table, "en", 8)[settle:], vdd))


def logged_value(folder, name):
    """A figure that the deck itself printed into run.log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise DataError(f"{path} does not give {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise DataError(f"{path}: {name} = {found[-1]} is not a number") from None


def startup_cal_figures(folder, vdd, dc_input, window):
    known_error = logged_value(folder, "known_error_eu")
    names = ["cal_done", "cal_fail"] + [f"code{index}" for index in range(3)] + [f"dout{index}" for index in range(20)]
    names += [f"comp{index}" for index in range(ELEMENTS)] + DRIVE
    table = read_wrdata(Path(folder) / "cycles.txt", names)
    if len(table["scale"]) < window:
        raise DataError(f"{len(table['scale'])} cycles recorded, where the last {window} are measured")
    last = slice(len(table["scale"]) - window, None)
    done = table["cal_done"][last] > vdd / 2
    failed = table["cal_fail"][last] > vdd / 2
    code = levels_to_word(_levels(table, "code", 3)[last], vdd, signed=False)
    corrected = levels_to_word(_levels(table, "dout", 20)[last], vdd) / 2 ** FRACTION_BITS
    raw = 2 * code - ELEMENTS
    if not done.all():
        raise DataError("cal_done is low during the measured window, so the calibration never finished")
    # element 0 holds position 1, which every code above 0 turns on, so the correction adds e0 itself
    steady = (code[2:] > 0) & (code[1:-1] > 0) & (code[:-2] > 0)
    if not steady.any():
        raise DataError("no three successive codes above 0 in the window, so the estimate can't be read")
    estimate = float(np.median((corrected - raw)[2:][steady]))
    # the drive has its normal mapping in the window and the exchange's while cal_short is high,
    # from the first sample after reset
    every_done = table["cal_done"] > vdd / 2
    if not every_done.any():
        raise DataError("cal_done never rose")
    calibration = slice(CALIBRATION_START, int(np.argmax(every_done)))
    live, bubbles = codes(_levels(table, "comp", ELEMENTS)[last], vdd)
    during, _ = codes(_levels(table, "comp", ELEMENTS)[calibration], vdd)
    errors = drive_errors(live, _levels(table, "ep", 8)[last], _levels(table, "en", 8)[last], vdd)
    errors += rotation_errors(during, _levels(table, "ep", 8)[calibration],
                              _levels(table, "en", 8)[calibration], vdd)
    yield figure("cal_fail", float(failed.any()))
    yield figure("bubbles", bubbles)
    yield figure("drive_errors", errors)
    yield figure("estimate_eu", estimate)
    yield figure("estimate_error_eu", abs(estimate - known_error))
    yield figure("raw_error_pct", mean_error_pct(raw, dc_input, window))
    yield figure("corrected_error_pct", mean_error_pct(corrected, dc_input, window))


def cycles(text):
    """A count of cycles, which signoff may pass as 32.0."""
    value = float(text)
    if value != int(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of cycles")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["dc", "sine", "startup_cal"])
    parser.add_argument("--settle", type=cycles, default=32, help="cycles left out at the start (sine)")
    parser.add_argument("--window", type=cycles, default=64, help="cycles of the corrected mean (startup_cal)")
    parser.add_argument("--sinc", type=cycles, default=16, help="sinc3 length")
    args = parser.parse_args(argv)
    try:
        folder = _environment("SIGNOFF_DIR")
        vdd = float(_environment("SIGNOFF_VDD"))
        if args.bench == "dc":
            settle = cycles(str(logged_value(folder, "settle_cycles")))
            window = cycles(str(logged_value(folder, "window_cycles")))
            lines = dc_figures(folder, vdd, float(_environment("SIGNOFF_DC_INPUT")), settle, window)
        elif args.bench == "sine":
            lines = sine_figures(folder, vdd, args.settle, args.sinc)
        else:
            lines = startup_cal_figures(folder, vdd, 0.5, args.window)
        for line in list(lines):
            print(line)
    except (DataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
