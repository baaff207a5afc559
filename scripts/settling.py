"""Settling time of the first integrator in the integrating phase, from the settling bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

ELEMENT_UNIT = 0.8 / 7
STEP_UNITS = 4
TOLERANCE = 5e-4


def phase_windows(time, phase):
    """(start, end) times of every interval in which the phase is high, ended inside the record."""
    threshold = 0.5 * (phase.max() + phase.min())
    if phase.max() - phase.min() < 0.5:
        raise DataError("the phase never switches")
    high = phase > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    windows = []
    start = None
    for index in edges:
        fraction = (threshold - phase[index]) / (phase[index + 1] - phase[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if not high[index]:
            start = crossing
        elif start is not None:
            windows.append((start, crossing))
            start = None
    return windows


def settling_time(time, signal, start, end, tolerance=TOLERANCE):
    """Time from start until the signal stays within tolerance of the step's final value.

    The final value is the one at the end of the window and the initial value the one a tenth
    of the window before its start, where the previous phase holds; the band is tolerance times
    the size of the step. Returns (time, step).
    """
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise DataError(f"window {start:.4g} to {end:.4g} s holds too few samples")
    initial = np.interp(start - 0.1 * (end - start), time, signal)
    final = np.interp(end, time, signal)
    step = final - initial
    if step == 0:
        raise DataError(f"no step in the window from {start:.4g} s")
    band = tolerance * abs(step)
    window_time = time[inside]
    error = np.abs(signal[inside] - final)
    if np.any(error[window_time > end - 0.1 * (end - start)] > band):
        raise DataError(f"the step from {start:.4g} s has not settled by the end of its phase")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return crossing - start, step


def worst_settling(time, signal, phase, windows=(1, 2), expected=STEP_UNITS * ELEMENT_UNIT):
    """Settling times of the chosen phase windows (0-based), checked to be one step each way."""
    found = phase_windows(time, phase)
    if len(found) <= max(windows):
        raise DataError(f"{len(found)} integrating phases in the record, {max(windows) + 1} needed")
    results = []
    for number in windows:
        duration, step = settling_time(time, signal, *found[number])
        if abs(abs(step) - expected) > 0.25 * expected:
            raise DataError(f"phase {number}: step of {step:.4g} V where {expected:.4g} V was applied")
        results.append((duration, step))
    if len(results) == 2 and results[0][1] * results[1][1] > 0:
        raise DataError("both steps go the same way")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "settle.txt", ["i1", "phi2"])
    results = worst_settling(data["scale"], data["i1"], data["phi2"])
    for duration, step in results:
        name = "up" if step > 0 else "down"
        print(figure(f"t_settle_{name}_us", duration * 1e6))
        print(figure(f"step_{name}_v", step))
    print(figure("t_settle_us", max(duration for duration, _ in results) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"settling: {error}")
