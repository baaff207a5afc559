"""Phase margins of the integrator loops from the double-injection runs of the loop_ota bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

LOOPS = [(mode, ota, phase) for mode in ("dm", "cm") for ota in ("ota1", "ota2") for phase in ("phi1", "phi2")]


def loop_gain(voltage_ratio, current_ratio):
    """Return ratio from the voltage-injection ratio Tv and the current-injection ratio Ti.

    Tv = -v(return side) / v(forward side) with the probe voltage source driving, and
    Ti = i(into the return side) / i(into the forward side) with the probe current source
    driving (Middlebrook's double injection, equal to Tian's result).
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


class NoMargin(Exception):
    """A loop whose gain stays below one: it does not regulate, so it has no phase margin."""


def phase_margin(frequency, gain):
    """Smallest phase margin over the unity-gain crossings of a complex loop gain, and the first crossing."""
    magnitude = np.abs(gain)
    if magnitude.max() <= 1:
        raise NoMargin(f"the loop gain stays below one (at most {magnitude.max():.3g})")
    if magnitude[0] <= 1:
        raise DataError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    phase = np.unwrap(np.angle(gain))
    # start between -270 and +90 degrees, so a loop that is positive at dc shows a negative margin
    phase -= 2 * np.pi * np.ceil((phase[0] - np.pi / 2) / (2 * np.pi))
    log_magnitude = np.log10(magnitude)
    crossings = np.flatnonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))
    if crossings.size == 0:
        raise DataError("the loop gain never falls through one")
    margins = []
    for index in crossings:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + np.degrees(crossing_phase))
    index = crossings[0]
    fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
    log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    return min(margins), 10 ** log_frequency


def read_loop(path):
    data = read_wrdata(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
    voltage_ratio = data["tv_re"] + 1j * data["tv_im"]
    current_ratio = data["ti_re"] + 1j * data["ti_im"]
    return data["scale"], loop_gain(voltage_ratio, current_ratio)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines, without = [], set()
    for mode, ota, phase in LOOPS:
        path = folder / f"loop_{mode}_{ota}_{phase}.txt"
        try:
            frequency, gain = read_loop(path)
            margin, unity = phase_margin(frequency, gain)
        except DataError as error:
            raise DataError(f"{path.name}: {error}") from None
        except NoMargin as error:
            print(f"loop_gain: {path.name}: {error}, so pm_{mode}_deg is not printed", file=sys.stderr)
            without.add(mode)
        else:
            lines.append((mode, figure(f"pm_{mode}_deg", margin)))
            lines.append((None, figure(f"pm_{mode}_{ota}_{phase}_deg", margin)))
            lines.append((None, figure(f"ugf_{mode}_{ota}_{phase}_mhz", unity * 1e-6)))
        lines.append((None, figure(f"dc_loop_{mode}_{ota}_{phase}_db", 20 * np.log10(abs(gain[0])))))
    # the row figure goes only where every loop of its mode has a margin, so that one loop
    # without gain fails the row instead of leaving it to the others
    print("\n".join(line for mode, line in lines if mode not in without))


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"loop_gain: {error}")
