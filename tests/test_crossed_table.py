import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from crossed_table import read_values, table, worst  # noqa: E402
from spicedata import DataError  # noqa: E402

CONFIG = {
    "corner": [{"name": "slow"}, {"name": "fast"}],
    "spec": [{"name": "pm", "figure": "pm.margin", "min": 55, "unit": "deg"},
             {"name": "noise", "figure": "noise.vn", "max": 50, "unit": "uV", "corners": ["fast"]}],
}


def write(folder, rows):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows))
    return path


def test_worst_is_the_value_nearest_the_limit_in_either_order():
    assert worst({"min": 55}, [80, 60]) == 60 and worst({"min": 55}, [60, 80]) == 60
    assert worst({"max": 50}, [41, 30]) == 41 and worst({"max": 50}, [30, 41]) == 41


def test_table_marks_misses_and_missing_runs(case):
    path = write(case, [("pm", "slow temp=0", 80), ("pm", "slow temp=70", 50), ("pm", "fast", 70), ("noise", "fast", 41)])
    lines, misses = table(CONFIG, read_values([path]))
    assert "**50 (miss)**" in lines[2] and "| 70 |" in lines[2]
    assert lines[3].endswith("|  | 41 |")
    assert misses == ["pm at slow: 50 deg, limit at least 55"]
    lines, misses = table(CONFIG, read_values([write(case, [("pm", "slow", 60)])]))
    assert misses == ["pm at fast: no value", "noise at fast: no value"]


def test_a_corner_without_a_run_is_not_run(case):
    (case / "spec" / "pm" / "slow_temp_0").mkdir(parents=True)
    path = write(case / "spec", [("pm", "slow", 60)])
    lines, misses = table(CONFIG, read_values([case]), [case])
    assert lines[2].endswith("| 60 | not run |")
    assert misses == []


def test_missing_and_garbled_input_fails(case):
    with pytest.raises(DataError, match="no such file"):
        read_values([case / "values.csv"])
    (case / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(DataError, match="not a values.csv"):
        read_values([case / "values.csv"])
    write(case, [("pm", "slow", "lots")])
    with pytest.raises(DataError, match="not a number"):
        read_values([case / "values.csv"])
