"""CPU seconds per simulated clock cycle, from the log of a whole-modulator run.

ngspice reports the analysis time of a run on the line 'Total analysis time (seconds) = T',
which `rusage time` in the deck's control block prints.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, figure  # noqa: E402


def analysis_seconds(text):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise DataError("the log gives no 'Total analysis time'; the deck must run 'rusage time'")
    try:
        return float(found[-1])
    except ValueError:
        raise DataError(f"the analysis time {found[-1]!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", type=Path)
    parser.add_argument("--cycles", type=float, required=True, help="clock cycles that the run simulated")
    parser.add_argument("--reference", type=Path, help="log of an older deck over the same cycles, run beside it")
    args = parser.parse_args(argv)
    try:
        if args.cycles <= 0:
            raise DataError("--cycles must be positive")
        seconds = {}
        for name, log in [("cpu_s_per_cycle", args.log), ("reference_cpu_s_per_cycle", args.reference)]:
            if log is None:
                continue
            if not log.is_file():
                raise DataError(f"{log}: no such file")
            seconds[name] = analysis_seconds(log.read_text(errors="replace")) / args.cycles
            print(figure(name, seconds[name]))
        if args.reference:
            print(figure("speedup", seconds["reference_cpu_s_per_cycle"] / seconds["cpu_s_per_cycle"]))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
