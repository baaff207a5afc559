import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import speed  # noqa: E402


def test_seconds_per_cycle(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nTotal analysis time (seconds) = 48.0\n")
    assert speed.main([str(log), "--cycles", "24"]) == 0
    assert capsys.readouterr().out.strip() == "cpu_s_per_cycle = 2"


def test_last_report_counts():
    text = "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 9.5\n"
    assert speed.analysis_seconds(text) == pytest.approx(9.5)


def test_missing_time_and_missing_log_fail(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("no timing here\n")
    assert speed.main([str(log), "--cycles", "24"]) == 1
    assert "Total analysis time" in capsys.readouterr().err
    assert speed.main([str(tmp_path / "absent.log"), "--cycles", "24"]) == 1


def test_speedup_against_a_reference(tmp_path, capsys):
    new, old = tmp_path / "new.log", tmp_path / "old.log"
    new.write_text("Total analysis time (seconds) = 46\n")
    old.write_text("Total analysis time (seconds) = 138\n")
    assert speed.main([str(new), "--cycles", "23", "--reference", str(old)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "cpu_s_per_cycle = 2", "reference_cpu_s_per_cycle = 6", "speedup = 3"]
    assert speed.main([str(old), "--cycles", "23", "--reference", str(new)]) == 0
    assert capsys.readouterr().out.split("\n")[2] == "speedup = 0.333333"


def test_missing_reference_fails(tmp_path, capsys):
    new = tmp_path / "new.log"
    new.write_text("Total analysis time (seconds) = 46\n")
    assert speed.main([str(new), "--cycles", "23", "--reference", str(tmp_path / "absent.log")]) == 1
    assert "no such file" in capsys.readouterr().err
