#!/usr/bin/env python3
"""Writes doc/mismatch.md from the runs that `make mc` leaves in build/mc."""

import argparse
import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError  # noqa: E402

PARTS = {
    "psrr": "First-integrator supply rejection with the integrating phase held (psrr bench).",
    "quantizer": "Trip points of the quantizer referred to Y, found by bisection with phi1 held (quantizer_mismatch bench).",
    "dc": "Whole modulator at a DC input of +0.5 of full scale (dc bench).",
}
CORNERS = ["tt", "ss", "ff"]
WHERE = re.compile(r"^(.*?)\s*\bsample (\d+)\b\s*(.*)$")
STATISTIC = re.compile(r"^(.*?), (\S+) of (\d+) samples$")
VERDICT = re.compile(r"^row (\S+), (.+?): ")


def read_rows(config, root):
    """Rows of a signoff configuration and the files it includes, by name."""
    rows = {}
    pending = [config]
    while pending:
        path = root / pending.pop()
        if not path.is_file():
            raise DataError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def read_part(folder):
    """Command, exit status, signoff's verdicts and {row: {corner: {sample: value}}} of one part."""
    command_file, exit_file, log_file = folder / "command", folder / "exit", folder / "sim.log"
    values_file = folder / "sim" / "spec" / "values.csv"
    for path in (command_file, exit_file, log_file):
        if not path.is_file():
            raise DataError(f"{path}: no such file; the part did not run through make")
    command = command_file.read_text().strip()
    try:
        status = int(exit_file.read_text().strip())
    except ValueError:
        raise DataError(f"{exit_file}: not an exit status") from None
    verdicts = {}
    for line in log_file.read_text(errors="replace").splitlines():
        found = VERDICT.match(line)
        if found:
            verdicts[found[1]] = found[2]
    values, statistics = {}, {}
    if values_file.is_file():
        with values_file.open(newline="") as handle:
            for number, entry in enumerate(csv.DictReader(handle), 2):
                try:
                    where = WHERE.match(entry["where"])
                    statistic = STATISTIC.match(entry["where"])
                    value = float(entry["value"])
                except (KeyError, TypeError, ValueError):
                    raise DataError(f"{values_file}:{number}: not a row of figures") from None
                if statistic:
                    statistics.setdefault(entry["row"], {})[statistic[1]] = (value, int(statistic[3]))
                    continue
                if where is None:
                    continue
                corner = " ".join(part for part in (where[1], where[3]) if part)
                values.setdefault(entry["row"], {}).setdefault(corner, {})[int(where[2])] = value
    return command, status, verdicts, values, statistics


def sample_count(command):
    words = shlex.split(command)
    if "--samples" not in words:
        raise DataError(f"the command {command!r} sets no --samples")
    try:
        return int(words[words.index("--samples") + 1])
    except (IndexError, ValueError):
        raise DataError(f"the command {command!r} has no count after --samples") from None


def part_section(name, folder, rows):
    """Lines of one part's section and the number of its runs that gave no figure."""
    lines = [f"## {name}", "", PARTS[name], ""]
    if not folder.is_dir():
        return lines + ["This part has not been run yet, so it has no record.", ""], 0
    command, status, verdicts, values, statistics = read_part(folder)
    count = sample_count(command)
    found = {corner for by_corner in (*values.values(), *statistics.values()) for corner in by_corner}
    corners = [corner for corner in CORNERS if corner in found] + sorted(found - set(CORNERS))
    lines += [f"Command: `{command}`", ""]
    lines += [f"Samples 1 to {count} (sample n is mismatch seed n) at {', '.join(corners) or 'no corner'}. "
              f"signoff exited with status {status}.", ""]
    failed = []
    table = ["| Row | Limit | Corner | Samples | Worst | Mean | Sigma | Misses | signoff |",
             "|---|---|---|---|---|---|---|---|---|"]
    missed = []
    for row_name, by_corner in sorted(values.items()):
        if row_name not in rows:
            raise DataError(f"the row {row_name} of the results is not in the configuration")
        row = rows[row_name]
        for corner in corners:
            by_sample = by_corner.get(corner, {})
            absent = sorted(set(range(1, count + 1)) - set(by_sample))
            failed += [(row_name, corner, sample) for sample in absent]
            if not by_sample:
                continue
            figures = np.array([by_sample[sample] for sample in sorted(by_sample)])
            sigma = float(np.std(figures, ddof=1)) if len(figures) > 1 else float("nan")
            if row.get("statistic") == "sigma":
                worst, outside = sigma, int(misses(row, sigma))
            else:
                worst = figures.min() if "min" in row and "max" not in row else figures.max()
                bad = [sample for sample in sorted(by_sample) if misses(row, by_sample[sample])]
                outside = len(bad)
                if not row.get("stretch"):
                    missed += [(row_name, corner, sample, by_sample[sample]) for sample in bad]
            table.append(f"| {row_name} | {limit_text(row)} | {corner} | {len(figures)} | {worst:.4g} | "
                         f"{figures.mean():.4g} | {sigma:.3g} | {outside} | {verdicts.get(row_name, 'no verdict')} |")
    for row_name, by_corner in sorted(statistics.items()):
        if row_name not in rows:
            raise DataError(f"the row {row_name} of the results is not in the configuration")
        row = rows[row_name]
        for corner in corners:
            if corner not in by_corner:
                continue
            value, samples = by_corner[corner]
            table.append(f"| {row_name} | {limit_text(row)} | {corner} | {samples} | {value:.4g} | | {value:.3g} | "
                         f"{int(misses(row, value))} | {verdicts.get(row_name, 'no verdict')} |")
    lines += table + [""]
    lines.append("Worst is the sample furthest towards the limit, or the sigma for a row on the standard "
                 "deviation (taken over the samples with n - 1).")
    lines.append("")
    if missed:
        lines += ["Samples that miss their row:", "", "| Row | Corner | Sample | Figure |", "|---|---|---|---|"]
        lines += [f"| {row} | {corner} | {sample} | {value:.4g} |" for row, corner, sample, value in missed]
    else:
        lines.append("No sample misses a row that gates.")
    lines.append("")
    others = sorted(row for row in verdicts if row not in values and row not in statistics)
    if others:
        lines.append("signoff's verdicts on the other rows of the same run: "
                     + ", ".join(f"{row} {verdicts[row]}" for row in others) + ".")
        lines.append("")
    if failed:
        runs = sorted({(corner, sample) for _, corner, sample in failed})
        lines.append("Runs that gave no figure: " + ", ".join(f"{corner} sample {sample}" for corner, sample in runs) + ".")
        lines.append("")
    return lines, len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="folder with one subfolder a part (psrr, quantizer, dc)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--config", default="signoff/corvel.toml")
    parser.add_argument("--mismatch-config", default="mc/corvel_mc.toml")
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.mismatch_config, args.root)
        rows.update(read_rows(args.config, args.root))
        lines = ["# Mismatch records", "",
                 "This file is generated by `scripts/mismatch_record.py` from the runs of `make mc`; edit "
                 "the generator, not the file.", "",
                 "Each record runs one bench with the kit's mismatch models switched on, one fixed seed a "
                 "sample. The command of each part gives its count. All figures come from the schematic "
                 "netlists. A part that has not been run says so.", ""]
        failures = 0
        for name in PARTS:
            section, failed = part_section(name, args.runs / name, rows)
            lines += section
            failures += failed
        args.output.write_text("\n".join(lines).rstrip() + "\n")
    except DataError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"mismatch_record: {failures} figures missing, see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
