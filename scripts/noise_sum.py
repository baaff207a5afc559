"""Input-referred noise of the first integrator over the signal band, from the noise bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 128e3
OVERSAMPLING = 32
BAND = (0.5, 2e3)
HALF_PERIOD = 0.5 / SAMPLE_RATE


def band_power(frequency, density, low, high):
    """Integral of a power density (V^2/Hz) from low to high, trapezoidal in log-spaced points."""
    if frequency[0] > low or frequency[-1] < high:
        raise DataError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(points, frequency, density)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def ota_power(frequency, output_density, gain):
    """In-band input-referred OTA power: the band itself plus everything above half the
    sampling rate, which the sampling folds into the band in the share 1/OSR."""
    if np.any(gain <= 0):
        raise DataError("the signal gain is not positive")
    in_band = band_power(frequency, output_density**2 / gain**2, *BAND)
    low_gain = float(np.interp(BAND[1], frequency, gain))
    folded = band_power(frequency, output_density**2, SAMPLE_RATE / 2, frequency[-1]) / low_gain**2 / OVERSAMPLING
    return in_band, folded


def sampled_power(temperature_c, sampling, top_plate):
    """Sampled charge noise of both phases and both sides, in band: 4kT Ctop/(Cs^2 OSR).

    The switch that opens leaves kT Ctop of charge noise on the whole top plate (the
    parked element and the switch junctions too), and the integrator takes all of it,
    while the signal charge is that of Cs alone.
    """
    if top_plate < sampling:
        raise DataError(f"the top plate ({top_plate:.4g} F) is smaller than the sampling capacitor ({sampling:.4g} F)")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * top_plate / (sampling**2 * OVERSAMPLING)


def leakage_power(temperature_c, conductance, capacitance):
    """Noise current of one off switch a side, integrated on the summing node for half a
    cycle, referred to the input and taken in band."""
    per_side = 2 * BOLTZMANN * (temperature_c + 273.15) * conductance * HALF_PERIOD / capacitance**2
    return 2 * per_side / OVERSAMPLING


def read_leakage(path):
    if not path.is_file():
        raise DataError(f"{path}: no such file; the deck did not run")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "leak_siemens" and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise DataError(f"{path}: no leak_siemens line")


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise DataError("SIGNOFF_TEMP is not set")
    try:
        return float(value)
    except ValueError:
        raise DataError(f"SIGNOFF_TEMP is {value!r}, not a number") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    noise = read_wrdata(folder / "noise_out.txt", ["onoise"])
    transfer = read_wrdata(folder / "noise_gain.txt", ["gain", "cs", "ctop"])
    frequency = noise["scale"]
    if abs(transfer["scale"][0] / frequency[0] - 1) > 0.01 or abs(transfer["scale"][-1] / frequency[-1] - 1) > 0.01:
        raise DataError("the noise and gain sweeps cover different frequencies")
    gain = np.interp(np.log(frequency), np.log(transfer["scale"]), transfer["gain"])
    celsius = temperature()
    capacitance = float(np.median(transfer["cs"]))
    top_plate = float(np.median(transfer["ctop"]))
    in_band, folded = ota_power(frequency, noise["onoise"], gain)
    sampled = sampled_power(celsius, capacitance, top_plate)
    leak = leakage_power(celsius, read_leakage(folder / "run.log"), capacitance)
    print(figure("ota_band_uvrms", math.sqrt(in_band) * 1e6))
    print(figure("ota_folded_uvrms", math.sqrt(folded) * 1e6))
    print(figure("ktc_uvrms", math.sqrt(sampled) * 1e6))
    print(figure("cs_pf", capacitance * 1e12))
    print(figure("ctop_pf", top_plate * 1e12))
    print(figure("leak_uvrms", math.sqrt(leak) * 1e6))
    print(figure("vn_in_uvrms", math.sqrt(in_band + folded + sampled) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"noise_sum: {error}")
