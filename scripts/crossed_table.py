"""Worst figure of each row at each corner of a configuration, from the output folders of signoff runs."""

import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError  # noqa: E402


def read_values(paths):
    """{(row, corner): [values]} from the values.csv of one or more runs."""
    values = {}
    for path in map(Path, paths):
        if path.is_dir():
            path = path / "spec" / "values.csv"
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DataError(f"{path}: not a values.csv of signoff (columns {reader.fieldnames})")
            for line in reader:
                try:
                    number = float(line["value"])
                except ValueError:
                    raise DataError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}, not a number") from None
                corner = line["where"].split()[0]
                values.setdefault((line["row"], corner), []).append(number)
    return values


def worst(row, numbers):
    """The value nearest to failing the row's limit: the least for a lower bound, else the greatest."""
    return min(numbers) if "min" in row else max(numbers)


def met(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def limit_text(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def ran(folders, bench, corner):
    """Whether any of the output folders holds a run of the bench at the corner."""
    return any(entry.name == corner or entry.name.startswith(corner + "_")
               for folder in folders for entry in (Path(folder) / "spec" / bench).glob("*") if entry.is_dir())


def table(config, values, folders=None):
    corners = [corner["name"] for corner in config["corner"]]
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    misses = []
    for row in config["spec"]:
        cells = []
        for corner in corners:
            if row.get("corners") and corner not in row["corners"]:
                cells.append("")
                continue
            numbers = values.get((row["name"], corner))
            if not numbers and folders is not None and not ran(folders, row["figure"].split(".")[0], corner):
                cells.append("not run")
                continue
            if not numbers:
                cells.append("no value")
                misses.append(f"{row['name']} at {corner}: no value")
                continue
            value = worst(row, numbers)
            if met(row, value):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"**{value:.4g} (miss)**")
                misses.append(f"{row['name']} at {corner}: {value:.4g} {row.get('unit', '')}, limit {limit_text(row)}")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines, misses


def main(argv):
    if len(argv) < 2:
        raise DataError("usage: crossed_table.py CONFIG FOLDER [FOLDER ...]")
    config = tomllib.loads(Path(argv[0]).read_text())
    lines, misses = table(config, read_values(argv[1:]), argv[1:])
    print("\n".join(lines))
    print()
    print("\n".join(f"- {miss}" for miss in misses) if misses else "No row is missed.")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DataError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossed_table: {error}")
