#!/usr/bin/env python3
"""Trip points of the quantizer referred to Y, from the table that the quantizer benches write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

EU = 0.8 / 7
LATCHES = 7
NAMES = ["clk", "y", "sumdiff"] + [f"comp{j}" for j in range(LATCHES)]
WARMUP = 2
IDEAL = 2.0 * np.arange(LATCHES) - 6


def falling_edges(time, clock, warmup=WARMUP):
    high = clock > 0.5 * clock.max()
    index = np.flatnonzero(high[:-1] & ~high[1:])
    if len(index) < warmup + 3:
        raise DataError(f"only {len(index)} clock falls in the table, too few decisions")
    return time[index + 1]


def decisions(columns, warmup=WARMUP):
    """Y (eu), summing-node difference (V) and the seven outputs for every decision after the warm-up."""
    time = columns["scale"]
    if np.any(np.diff(time) < 0):
        raise DataError("the time column goes backwards")

    # ngspice can write one time twice at a breakpoint, so the later row is kept
    keep = np.append(np.diff(time) > 0, True)
    columns = {name: values[keep] for name, values in columns.items()}
    time = columns["scale"]
    falls = falling_edges(time, columns["clk"], warmup)
    period = float(np.median(np.diff(falls)))
    falls = falls[warmup:]
    falls = falls[falls + 0.2 * period <= time[-1]]

    # y and the node are held in phi1, the outputs settle within the gap
    before = falls - 0.1 * period
    after = falls + 0.2 * period
    y = np.interp(before, time, columns["y"]) / EU
    node = np.interp(before, time, columns["sumdiff"])
    level = 0.5 * columns["clk"].max()
    comps = np.array([np.interp(after, time, columns[f"comp{j}"]) > level for j in range(LATCHES)])
    return y, node, comps


def trip_point(y, decided):
    """The Y that best splits the lows from the highs, midway between the two decisions at the split.

    Returns the trip point and the distance between those two decisions, which bounds its error.
    """
    order = np.argsort(y, kind="stable")
    ys, high = y[order], decided[order].astype(int)
    if high.all() or not high.any():
        raise DataError("the latch never changed its decision over the run")
    # errors when the split lies below index k: highs below it plus lows above it
    wrong = np.concatenate(([0], np.cumsum(high))) + np.concatenate((np.cumsum((1 - high)[::-1])[::-1], [0]))
    k = int(np.argmin(wrong[1:-1])) + 1
    return 0.5 * (ys[k - 1] + ys[k]), ys[k] - ys[k - 1]


def measure(columns, warmup=WARMUP):
    """Trip points (eu), their brackets (eu), the summing gain and the count of bubbled decisions."""
    y, node, comps = decisions(columns, warmup)
    trips, brackets = [], []
    for j in range(LATCHES):
        try:
            trip, bracket = trip_point(y, comps[j])
        except DataError as error:
            raise DataError(f"latch {j}: {error}") from None
        trips.append(trip)
        brackets.append(bracket)
    slope = np.polyfit(y * EU, node, 1)[0]
    bubbles = int(np.sum(np.any(comps[1:] & ~comps[:-1], axis=0)))
    return np.array(trips), np.array(brackets), slope / 0.25, bubbles


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, default=WARMUP, help="decisions left out at the start")
    arguments = parser.parse_args()
    if arguments.warmup < 0:
        parser.error("--warmup must not be negative")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        trips, brackets, gain, bubbles = measure(read_wrdata(folder / "quantizer.txt", NAMES), arguments.warmup)
        errors = trips - IDEAL
        lines = [figure(f"trip{j}_eu", error) for j, error in enumerate(errors)]
        lines.append(figure("trip_error_eu", float(np.max(np.abs(errors)))))
        lines.append(figure("trip_bracket_eu", float(np.max(brackets))))
        lines.append(figure("sum_gain", gain))
        lines.append(figure("bubbles", bubbles))
    except DataError as error:
        print(f"trip_points: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
