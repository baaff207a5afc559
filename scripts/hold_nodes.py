#!/usr/bin/env python3
"""Hold of the comparators' charge-held nodes, from the table that the quantizer bench writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure, read_wrdata  # noqa: E402

LATCHES = 7
NAMES = ["phi1", "latch"] + [f"q{j}" for j in range(LATCHES)] + [f"open{j}" for j in range(LATCHES)]
SETTLE = 5e-9
GUARD = 1e-9


def edges(time, signal, level, rising):
    """Times at which the signal crosses the level in the given direction."""
    high = signal > level
    index = np.flatnonzero(~high[:-1] & high[1:]) if rising else np.flatnonzero(high[:-1] & ~high[1:])
    return time[index + 1]


def largest_move(time, node, starts, ends):
    """Largest distance of the node from its level at the start of each window, over all windows."""
    largest = 0.0
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise DataError(f"no timepoint between {start:.4g} and {end:.4g} s")
        level = np.interp(start, time, node)
        largest = max(largest, float(np.max(np.abs(node[inside] - level))))
    return largest


def measure(columns):
    """Largest moves (V) of q and open while they float, and q of each comparator before the first decision."""
    time = columns["scale"]
    if np.any(np.diff(time) < 0):
        raise DataError("the time column goes backwards")
    supply = columns["phi1"].max()
    if supply < 1.0:
        raise DataError(f"phi1 never rises above {supply:.3g} V")
    level = 0.5 * supply

    # decisions start as latch rises once the clock runs; its rise with the supply ramp is no decision
    first_phase = edges(time, columns["phi1"], level, True)
    if len(first_phase) == 0:
        raise DataError("phi1 never rises")
    decisions = edges(time, columns["latch"], level, True)
    decisions = decisions[decisions > first_phase[0]]
    phase_falls = edges(time, columns["phi1"], level, False)
    latch_falls = edges(time, columns["latch"], level, False)
    if len(decisions) < 3:
        raise DataError(f"only {len(decisions)} decisions in the table")

    # q floats from the fall of phi1 to the next decision, and open from the fall of phi1 until
    # latch falls and precharges it; each window starts once the reset that phi1 forces is over
    q_starts, q_ends, open_starts, open_ends = [], [], [], []
    for decision, following in zip(decisions, decisions[1:]):
        fall = phase_falls[(phase_falls > decision) & (phase_falls < following)]
        release = latch_falls[(latch_falls > decision) & (latch_falls < following)]
        if len(fall) != 1 or len(release) != 1:
            raise DataError(f"the decision at {decision:.4g} s has no single fall of phi1 and of latch before the next")
        q_starts.append(fall[0] + SETTLE)
        q_ends.append(following - GUARD)
        open_starts.append(fall[0] + SETTLE)
        open_ends.append(release[0] - GUARD)

    q_move = max(largest_move(time, columns[f"q{j}"], q_starts, q_ends) for j in range(LATCHES))
    open_move = max(largest_move(time, columns[f"open{j}"], open_starts, open_ends) for j in range(LATCHES))
    start = np.array([np.interp(decisions[0], time, columns[f"q{j}"]) for j in range(LATCHES)])
    return q_move, open_move, start, int(np.sum(start > level))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        q_move, open_move, start, high = measure(read_wrdata(folder / "hold.txt", NAMES))
        lines = [
            figure("hold_droop_mv", 1e3 * max(q_move, open_move)),
            figure("hold_q_droop_mv", 1e3 * q_move),
            figure("hold_open_droop_mv", 1e3 * open_move),
            figure("hold_start_v", float(start.max())),
            figure("hold_start_high", high),
        ]
    except DataError as error:
        print(f"hold_nodes: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
