#!/usr/bin/env python3
"""Effect of each solver setting of the whole-modulator decks on the dc bench's figures.

Each variant is the deck of one signoff run of the dc bench with one setting put back to the
kit's default, or one looser setting added, run by ngspice in a folder of its own beside it.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator  # noqa: E402
import speed  # noqa: E402
from spicedata import DataError, read_wrdata  # noqa: E402

OPTIONS = re.compile(r"(?m)^\.options\b.*$")
EU_VOLTS = 0.8 / 7

# setting, as the decks write it, and the kit's default that the variant puts back (None: dropped);
# the settings whose deck form is None are looser ones that the variant adds
SETTINGS = [
    ("reltol", "reltol=3e-3", "reltol=1e-3"),
    ("vntol", "vntol=1e-5", "vntol=1e-6"),
    ("abstol", "abstol=1e-10", "abstol=1e-12"),
    ("klu", "klu", "sparse"),
    ("xtrtol", "set xtrtol=7", None),
    ("xmu", None, "xmu=0.45"),
    ("bypass", None, "bypass=1"),
]

# the figures compared, with the limit whose margin bounds a move
FIGURES = [
    ("mean_error_pct", "mean code error (%FS)", 1.5),
    ("startup_cycles", "start-up (cycles)", 32),
    ("i1_swing_mv", "largest I1 (mV)", None),
    ("i2_swing_mv", "largest I2 (mV)", None),
    ("bubbles", "bubbled samples", None),
    ("drive_errors", "element drive errors", None),
    ("cpu_s_per_cycle", "CPU s a cycle", None),
]


def variant_deck(text, setting):
    """The deck with one setting put back to its default, or one looser setting added."""
    used, default = {name: (used, default) for name, used, default in SETTINGS}[setting]
    if used is None:
        match = OPTIONS.search(text)
        if not match:
            raise DataError("the deck has no .options line")
        key = default.split("=")[0]
        if any(word.split("=")[0] == key for word in match.group(0).split()[1:]):
            raise DataError(f"the deck's .options line already sets {key}")
        return text[: match.end()] + " " + default + text[match.end():]
    if used.startswith("set "):
        if f"\n{used}\n" not in text:
            raise DataError(f"the deck does not {used}")
        return text.replace(f"\n{used}\n", "\n", 1)
    match = OPTIONS.search(text)
    if not match:
        raise DataError("the deck has no .options line")
    words = match.group(0).split()
    if used not in words:
        raise DataError(f"the deck's .options line has no {used}")
    words = [word for word in words if word != used] + ([default] if default else [])
    return text[: match.start()] + " ".join(words) + text[match.end():]


def with_window(text, settle, window, dc_input):
    """The deck's window and input, which signoff writes as parameters after the deck's own."""
    for name, value in [("settle", settle), ("window", window), ("dc_input", dc_input)]:
        text, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        if not count:
            raise DataError(f"the deck has no parameter {name}")
    return text


def with_swings(text):
    """The deck's control block, also writing both integrators' differential outputs a cycle.

    linearize makes a new plot, so the swings are taken from the transient before the deck's own
    linearize, and the transient is made the current plot again afterwards.
    """
    extra = ("let i1d = v(xdut.i1p) - v(xdut.i1n)\nlet i2d = v(xdut.i2p) - v(xdut.i2n)\n"
             "linearize i1d i2d\nwrdata swings.txt i1d i2d\nsetplot tran1\n")
    if "\nrusage time\n" not in text:
        raise DataError("the deck's control block has no 'rusage time' after its run")
    return text.replace("\nrusage time\n", "\nrusage time\n" + extra, 1)


def figures(folder, vdd, dc_input, settle, window, cycles):
    values = {}
    for line in modulator.dc_figures(folder, vdd, dc_input, settle, window):
        name, value = (word.strip() for word in line.split("="))
        values[name] = float(value)
    swings = read_wrdata(Path(folder) / "swings.txt", ["i1d", "i2d"])
    inside = slice(settle, settle + window)
    values["i1_swing_mv"] = float(np.max(np.abs(swings["i1d"][inside]))) * 1e3
    values["i2_swing_mv"] = float(np.max(np.abs(swings["i2d"][inside]))) * 1e3
    log = (Path(folder) / "run.log").read_text(errors="replace")
    values["cpu_s_per_cycle"] = speed.analysis_seconds(log) / cycles
    return values


def run(folder, environment):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode:
        raise DataError(f"ngspice failed in {folder}")


def table(results, reference):
    lines = ["| Setting changed | " + " | ".join(label for _, label, _ in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for name, values in results:
        cells = []
        for key, _, limit in FIGURES:
            cell = f"{values[key]:.4g}"
            if name != "none" and key != "cpu_s_per_cycle":
                move = values[key] - reference[key]
                cell += f" ({move:+.3g})"
                if limit is not None and abs(move) > 0.1 * (limit - reference[key]):
                    cell += " over a tenth of the margin"
            cells.append(cell)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("base", type=Path, help="folder of the signoff run of the dc bench (run.sp, cells.spice)")
    parser.add_argument("--spiceinit", type=Path, required=True, help="folder of signoff's .spiceinit")
    parser.add_argument("--settle", type=int, required=True)
    parser.add_argument("--window", type=int, required=True)
    parser.add_argument("--dc-input", type=float, default=0.5)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--settings", nargs="+", choices=[name for name, _, _ in SETTINGS],
                        help="change only these settings (all when not given)")
    args = parser.parse_args(argv)
    try:
        deck = args.base / "run.sp"
        if not deck.is_file():
            raise DataError(f"{deck}: no such file")
        text = with_swings(with_window(deck.read_text(), args.settle, args.window, args.dc_input))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(args.spiceinit.resolve()))
        folders = {}
        for name in ["none"] + (args.settings or [name for name, _, _ in SETTINGS]):
            folder = args.out / name
            folder.mkdir(parents=True, exist_ok=True)
            folder.joinpath("run.sp").write_text(text if name == "none" else variant_deck(text, name))
            shutil.copy(args.base / "cells.spice", folder / "cells.spice")
            folders[name] = folder
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda folder: run(folder, environment), folders.values()))
        cycles = args.settle + args.window + 3
        results = [(name, figures(folder, args.vdd, args.dc_input, args.settle, args.window, cycles))
                   for name, folder in folders.items()]
        print(table(results, results[0][1]))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
