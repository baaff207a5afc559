import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import corner_record  # noqa: E402
from spicedata import DataError  # noqa: E402

VALUES = """row,where,value,unit,netlist
psrr_1k,ss sample 2,61.5,dB,schematic
psrr_1k,ss sample 1,58.25,dB,schematic
element_error,tt,0.0039139,%,layout
psrr_1k,ss sample 3,70,dB,schematic
element_error,ff,0.0044814,%,layout
"""


def write(folder, values=VALUES, table="| Row | Limit |\n|---|---|\n"):
    folder.mkdir()
    (folder / "values.csv").write_text(values)
    (folder / "table.md").write_text(table)
    return folder


def test_samples_fold_into_their_range(tmp_path, capsys):
    spec = write(tmp_path / "spec")
    assert corner_record.main([str(spec), "--title", "Corners", "--command", "make corners"]) == 0
    text = capsys.readouterr().out
    assert "| psrr_1k | ss | 58.25 to 70 over 3 samples | dB | schematic |" in text
    assert "| element_error | ff | 0.004481 | % | layout |" in text
    assert text.index("element_error | ff") < text.index("element_error | tt") < text.index("psrr_1k")
    assert "`make corners`" in text


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    spec = write(tmp_path / "bad", values=VALUES.replace("61.5", "n/a"))
    assert corner_record.main([str(spec), "--title", "t", "--command", "c"]) == 1
    assert "not a number" in capsys.readouterr().err
    empty = write(tmp_path / "empty", values="row,where,value,unit,netlist\n")
    assert corner_record.main([str(empty), "--title", "t", "--command", "c"]) == 1
    assert corner_record.main([str(tmp_path / "absent"), "--title", "t", "--command", "c"]) == 1
    with pytest.raises(DataError):
        corner_record.read_values(write(tmp_path / "columns", values="a,b\n1,2\n") / "values.csv")
