import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_study  # noqa: E402
from spicedata import DataError  # noqa: E402

DECK = """title
.param settle=32
.param window=256
.param dc_input=0.5
.options klu reltol=3e-3 vntol=1e-5 abstol=1e-10
.tran 1u 10u
.control
run
rusage time
linearize comp0
quit
.endc
.param settle=4.0
.param window=16.0
.param dc_input=0.5
"""


def options(text):
    return next(line for line in text.splitlines() if line.startswith(".options")).split()[1:]


def test_each_setting_goes_back_to_its_default():
    assert "abstol=1e-12" in options(solver_study.variant_deck(DECK, "abstol"))
    assert "reltol=1e-3" in options(solver_study.variant_deck(DECK, "reltol"))
    assert "reltol=3e-3" not in options(solver_study.variant_deck(DECK, "reltol"))
    assert options(solver_study.variant_deck(DECK, "klu"))[0] == "reltol=3e-3"
    assert "sparse" in options(solver_study.variant_deck(DECK, "klu"))
    assert options(solver_study.variant_deck(DECK, "vntol"))[-1] == "vntol=1e-6"


def test_a_looser_setting_is_added_once():
    assert options(solver_study.variant_deck(DECK, "xmu"))[-1] == "xmu=0.45"
    assert "bypass=1" in options(solver_study.variant_deck(DECK, "bypass"))
    with pytest.raises(DataError, match="already"):
        solver_study.variant_deck(DECK.replace("klu ", "klu bypass=0 "), "bypass")


def test_a_setting_the_deck_lacks_fails():
    with pytest.raises(DataError):
        solver_study.variant_deck(DECK.replace(" vntol=1e-5", ""), "vntol")


def test_window_overrides_every_copy_of_the_parameters():
    text = solver_study.with_window(DECK, 16, 64, -0.5)
    assert text.count(".param settle=16") == 2 and "settle=4.0" not in text
    assert text.count(".param dc_input=-0.5") == 2
    with pytest.raises(DataError):
        solver_study.with_window(DECK.replace(".param window", ".param span"), 16, 64, 0.5)


def test_swings_are_written_before_quit():
    text = solver_study.with_swings(DECK)
    assert text.index("rusage time") < text.index("wrdata swings.txt") < text.index("linearize comp0")
    assert text.index("setplot tran1") < text.index("linearize comp0")
    with pytest.raises(DataError):
        solver_study.with_swings(DECK.replace("rusage time\n", ""))


def test_a_move_over_a_tenth_of_the_margin_is_marked():
    base = {"mean_error_pct": 0.5, "startup_cycles": 12, "i1_swing_mv": 100, "i2_swing_mv": 50,
            "bubbles": 0, "drive_errors": 0, "cpu_s_per_cycle": 2}
    near = dict(base, mean_error_pct=0.55)
    far = dict(base, mean_error_pct=0.65)
    late = dict(base, startup_cycles=9)
    text = solver_study.table([("none", base), ("near", near), ("far", far), ("late", late)], base)
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert "over a tenth" not in rows["near"]
    assert "over a tenth" in rows["far"]
    assert "over a tenth" in rows["late"]
    assert "over a tenth" not in rows["none"]
