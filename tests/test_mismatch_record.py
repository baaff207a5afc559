import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_record  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "mismatch_runs"


def record(runs, tmp_path, capsys):
    output = tmp_path / "mismatch.md"
    status = mismatch_record.main([str(runs), str(output), "--root", str(ROOT)])
    return status, output.read_text() if output.is_file() else "", capsys.readouterr().err


def table_line(text, row, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |") and f"| {corner} |" in line)


def test_worst_mean_and_sigma(tmp_path, capsys):
    status, text, _ = record(RUNS, tmp_path, capsys)
    cells = [cell.strip() for cell in table_line(text, "psrr_1k", "ss").split("|")[1:-1]]
    assert cells[3:8] == ["3", "57", "59", "2", "0"]
    assert cells[8] == "met on the schematic"
    assert "| quantizer_trip | at most 0.3 eu | ss | 3 | 0.25 |" in text
    assert "| trip0_sigma | sigma at most 0.1 eu | ss | 3 | 0.2 |" in text
    assert "| trip0_sigma | sigma at most 0.1 eu | tt | 3 | 0.05 |" in text


def test_misses_are_listed(tmp_path, capsys):
    text = record(RUNS, tmp_path, capsys)[1]
    assert "| psrr_1m | ss | 2 | 33.5 |" in text
    assert table_line(text, "psrr_1m", "ss").split("|")[8].strip() == "1"
    assert table_line(text, "trip0_sigma", "ss").split("|")[8].strip() == "1"
    assert table_line(text, "trip0_sigma", "tt").split("|")[8].strip() == "0"


def test_worst_in_either_order(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    values = runs / "psrr" / "sim" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    swapped = [line.replace("sample 1,", "sample 9,").replace("sample 3,", "sample 1,").replace("sample 9,", "sample 3,")
               for line in lines]
    values.write_text("\n".join(swapped) + "\n")
    text = record(runs, tmp_path, capsys)[1]
    assert "| psrr_1k | at least 55 dB | ss | 3 | 57 |" in text
    assert "| psrr_1k | at least 55 dB | tt | 3 | 66 |" in text


def test_missing_run_fails_and_is_named(tmp_path, capsys):
    status, text, error = record(RUNS, tmp_path, capsys)
    assert status == 1
    assert "Runs that gave no figure: ff sample 3." in text
    assert "figures missing" in error


def test_part_not_run_is_said(tmp_path, capsys):
    text = record(RUNS, tmp_path, capsys)[1]
    dc = text[text.index("## dc"):]
    assert "has not been run yet" in dc


def test_garbled_values_fail(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    values = runs / "psrr" / "sim" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("66.0", "sixty-six"))
    status, _, error = record(runs, tmp_path, capsys)
    assert status == 1
    assert "not a row of figures" in error


def test_part_without_command_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "quantizer" / "command").unlink()
    status, _, error = record(runs, tmp_path, capsys)
    assert status == 1
    assert "no such file" in error


@pytest.mark.parametrize("command", ["signoff sim signoff/corvel.toml psrr", "signoff sim x psrr --samples many"])
def test_command_without_count_fails(tmp_path, capsys, command):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "psrr" / "command").write_text(command + "\n")
    status, _, error = record(runs, tmp_path, capsys)
    assert status == 1
    assert "--samples" in error


def test_rows_without_samples_keep_their_verdict(tmp_path, capsys):
    text = record(RUNS, tmp_path, capsys)[1]
    assert "signoff's verdicts on the other rows of the same run: noise not measured." in text
