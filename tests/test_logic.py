import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "tb_corvel_logic.sv"

OTHER_ERRORS = {1: 0.011, 2: -0.008, 3: 0.004, 4: -0.013, 5: 0.006, 6: 0.009}


def tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def compile_bench(tmp_path, length, mask):
    tools_present()
    image = tmp_path / f"bench_{length}_{mask}.vvp"
    command = [
        "iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "tb_corvel_logic",
        "-P", f"tb_corvel_logic.ACC_LENGTH={length}",
        "-P", f"tb_corvel_logic.CAL_ELEMENTS={mask}",
        str(BENCH), *map(str, RTL),
    ]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stderr
    return image


def run_bench(image, scenario, errors=None, options=None):
    arguments = [f"+{scenario}"]
    for element, error in (errors or {}).items():
        arguments.append(f"+error{element}={error}")
    for name, value in (options or {}).items():
        arguments.append(f"+{name}={value}")
    result = subprocess.run(["vvp", "-n", str(image), *arguments],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    found = re.search(r"^failures = (\d+)$", output, re.MULTILINE)
    assert found, f"testbench ended without a result:\n{output}"
    assert int(found.group(1)) == 0, output
    return output


def figure(output, name):
    found = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert found, f"{name} missing from:\n{output}"
    return float(found.group(1))


# an error in element units against the reference, with the other six mismatched too
@pytest.mark.parametrize("length, element, error, reference", [
    (16, 0, 0.25, -0.05),
    (64, 0, 0.02, -0.005),
    (64, 3, -0.02, 0.01),
    (64, 6, 0.015, 0.0),
    (2048, 2, 0.0123, -0.0031),
])
def test_estimate_in_loop(tmp_path, length, element, error, reference):
    errors = dict(OTHER_ERRORS)
    errors[element] = error
    errors[7] = reference
    image = compile_bench(tmp_path, length, 1 << element)
    output = run_bench(image, "estimate", errors)

    # each of the two accumulations leaves at most 16 / N^2 at its ends, then the rounding
    bound = 32.0 / length ** 2 + 2.0 ** -15
    assert figure(output, "expected") == pytest.approx(error - reference, abs=1e-6)
    assert abs(figure(output, "estimate") - (error - reference)) <= bound


# a code of 0 at sample 30 of accumulation A or B: the pair runs again after its wait, and the
# estimate holds the same bound as a run without the upset
@pytest.mark.parametrize("phase", [0, 1])
def test_code_of_zero_restarts_the_pair(tmp_path, phase):
    errors = dict(OTHER_ERRORS)
    errors[0] = 0.0993
    errors[7] = 0.0
    image = compile_bench(tmp_path, 64, 1)
    clean = figure(run_bench(image, "estimate", errors), "estimate")
    upset = run_bench(image, "estimate", errors, {"upsets": 1, "upset_at": 30, "upset_phase": phase})

    bound = 32.0 / 64 ** 2 + 2.0 ** -15
    assert abs(figure(upset, "estimate") - 0.0993) <= bound
    assert abs(figure(upset, "estimate") - clean) <= 2 * bound


def test_three_restarts_still_finish(tmp_path):
    errors = {0: 0.02, 7: -0.005}
    image = compile_bench(tmp_path, 64, 1)
    output = run_bench(image, "estimate", errors, {"upsets": 3, "upset_at": 5, "upset_phase": 1})
    assert abs(figure(output, "estimate") - 0.025) <= 32.0 / 64 ** 2 + 2.0 ** -15


# the fourth code of 0 on one element raises cal_fail and leaves the table at zero
@pytest.mark.parametrize("phase", [0, 1])
def test_fourth_code_of_zero_fails(tmp_path, phase):
    image = compile_bench(tmp_path, 64, 1)
    output = run_bench(image, "failure", {0: 0.01, 7: -0.01}, {"upset_at": 12, "upset_phase": phase})
    assert figure(output, "cal_fail") == 1


# N = 16 scales the sums up, N = 512 rounds them down
@pytest.mark.parametrize("length", [16, 512])
def test_table_and_correction(tmp_path, length):
    image = compile_bench(tmp_path, length, 127)
    output = run_bench(image, "table")
    entries = [figure(output, f"table_{k}") for k in range(8)]
    assert any(entry != 0.0 for entry in entries)


def test_build_without_calibration(tmp_path):
    image = compile_bench(tmp_path, 2048, 0)
    output = run_bench(image, "normal")
    assert figure(output, "cal_done") == 1


def test_synthesis():
    tools_present()
    script = "read_slang rtl/*.sv --top corvel_logic; synth -top corvel_logic; check -assert"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
