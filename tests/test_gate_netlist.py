import random
import re
import shutil
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
GENERATOR = ROOT / "scripts" / "gate_netlist.py"
BENCH = ROOT / "tests" / "tb_gate_netlist.sv"
FAULTS = ROOT / "tests" / "faults"

SEED = "gate netlist codes"

# the testbench's cycle in ns
PERIOD = 200
RISE, FALL, CHANGE = 20, 120, 140
SAMPLES = {"high": 80, "low": 190}

OUTPUTS = {"elem_p": 8, "elem_n": 8, "cal_short": 1, "cal_done": 1, "cal_fail": 1, "code": 3, "dout": 20}
INPUTS = {"clk": 1, "rst_n": 1, "cal_start": 1, "comp": 7}

# segments of (cycles, rst_n, cal_start, codes of 0 allowed). The exchange build's first calibration
# meets no code of 0 after its first wait, so that cal_done rises, and the cal_start pulse restarts
# it among zeros.
BUILDS = {
    "exchange": {
        "parameters": {"ACC_LENGTH": 64, "CAL_ELEMENTS": 1},
        "segments": [(4, 0, 0, True), (40, 1, 0, True), (256, 1, 0, False), (40, 1, 0, True),
                     (2, 1, 1, True), (118, 1, 0, True)],
    },
    "normal": {
        "parameters": {"CAL_ELEMENTS": 0},
        "segments": [(4, 0, 0, True), (76, 1, 0, True), (2, 1, 1, True), (78, 1, 0, True)],
    },
}


def pins(ports):
    return [port if width == 1 else f"{port}{index}" for port, width in ports.items() for index in range(width)]


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def built(build):
    """The netlist and its Yosys JSON as make left them, newer than their sources."""
    netlist, synthesized = BUILD / f"logic_{build}.spice", BUILD / f"logic_{build}.json"
    for file, sources in ((synthesized, RTL), (netlist, [synthesized, GENERATOR])):
        if not file.exists():
            pytest.fail(f"{file.relative_to(ROOT)} is missing; run make rtl")
        if any(source.stat().st_mtime > file.stat().st_mtime for source in sources):
            pytest.fail(f"{file.relative_to(ROOT)} is older than its sources; run make rtl")
    return netlist, synthesized


def comparator_code(draw, zeros):
    level = draw.randint(0 if zeros else 1, 7)
    code = (1 << level) - 1
    kind = draw.random()
    if kind < 0.15 and 1 <= level <= 6:
        code ^= 0b11 << (level - 1)
    elif kind < 0.25:
        code = draw.randint(0 if zeros else 1, 127)
    return code


def codes(build):
    """rst_n, cal_start and comp[6:0] of every cycle."""
    draw = random.Random(f"{SEED} {build}")
    lines = []
    for cycles, reset, start, zeros in BUILDS[build]["segments"]:
        lines += [(reset, start, comparator_code(draw, zeros)) for _ in range(cycles)]
    return lines


def write_codes(folder, lines):
    path = folder / "codes.txt"
    path.write_text("".join(f"{reset}{start}{code:07b}\n" for reset, start, code in lines))
    return path


def write_stimulus(folder, lines):
    """The same inputs as a d_source file, one line per change of any input, in seconds."""
    state = {pin: 0 for pin in pins(INPUTS)}
    rows = [(0, dict(state))]
    for cycle, (reset, start, code) in enumerate(lines):
        start_ns = cycle * PERIOD
        state["clk"] = 1
        rows.append((start_ns + RISE, dict(state)))
        state["clk"] = 0
        rows.append((start_ns + FALL, dict(state)))
        state.update({"rst_n": reset, "cal_start": start}, **{f"comp{bit}": code >> bit & 1 for bit in range(7)})
        rows.append((start_ns + CHANGE, dict(state)))
    path = folder / "stimulus.txt"
    path.write_text("".join(f"{time * 1e-9:.6e} " + " ".join(f"{row[pin]}s" for pin in pins(INPUTS)) + "\n"
                            for time, row in rows))
    return path


def simulate_rtl(build, folder, lines):
    """Every output pin at each sample of each cycle, from the RTL in Icarus, and the problems met."""
    require("iverilog", "vvp")
    image = folder / "rtl.vvp"
    parameters = [f"-Ptb_gate_netlist.{name}={value}" for name, value in BUILDS[build]["parameters"].items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_gate_netlist", *parameters,
                               str(BENCH), *map(str, RTL)], capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return {}, [f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"]
    result = subprocess.run(["vvp", "-n", str(image), f"+codes={write_codes(folder, lines)}"],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        return {}, [f"vvp exited {result.returncode}:\n{result.stdout}{result.stderr}"]

    return read_rtl(result.stdout, len(lines))


def read_rtl(output, cycles):
    samples, problems = {}, []
    pattern = re.compile(r"(\d+) (high|low) " + " ".join(f"([01xz]{{{width}}})" for width in OUTPUTS.values()))
    for line in output.splitlines():
        if found := pattern.fullmatch(line):
            bits = "".join(word[::-1] for word in found.groups()[2:])
            samples[int(found[1]), found[2]] = dict(zip(pins(OUTPUTS), bits))
    if len(samples) != 2 * cycles or f"cycles = {cycles}" not in output:
        problems.append(f"Icarus gave {len(samples)} of {2 * cycles} samples:\n{output[-2000:]}")
    return samples, problems


def read_vcd(path):
    """The changes of every node in a VCD file as sorted (time in ns, value) lists."""
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ValueError(f"{path.name} has no timescale")
    factor = int(scale[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[scale[2]]
    header, _, body = text.partition("$enddefinitions")
    names = {code: name for code, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", header)}
    changes, time = {name: [] for name in names.values()}, 0.0
    for word in body.split():
        if word.startswith("#"):
            time = int(word[1:]) * factor
        elif word[0] in "01xzXZ" and word[1:] in names:
            changes[names[word[1:]]].append((time, word[0].lower()))
        elif word not in ("$end", "$dumpvars"):
            raise ValueError(f"{path.name}: unread word {word!r}")
    return changes


def simulate_gates(netlist, folder, lines):
    """Every output pin at each sample of each cycle, from the gate netlist in ngspice, and the problems met."""
    require("ngspice")
    subcircuit = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", netlist.read_text())
    if not subcircuit:
        return {}, [f"{netlist.name} defines no subcircuit"]
    ports = subcircuit[2].split()
    if sorted(ports) != sorted(pins(INPUTS) + pins(OUTPUTS)):
        return {}, [f"{netlist.name} has the ports {' '.join(ports)}"]

    stop = len(lines) * PERIOD
    write_stimulus(folder, lines)
    (folder / "gates.sp").write_text(f"""gate netlist {subcircuit[1]} alone
.include {netlist}
asource [{' '.join(pins(INPUTS))}] stimulus
.model stimulus d_source(input_file="stimulus.txt")
xlogic {' '.join(ports)} {subcircuit[1]}
.control
tran 100n {stop}n
eprvcd clk {' '.join(pins(OUTPUTS))} > outputs.vcd
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "gates.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    vcd = folder / "outputs.vcd"
    if result.returncode != 0 or re.search(r"(?i)\berror\b", output) or not vcd.exists():
        return {}, [f"ngspice exited {result.returncode}:\n{output[-3000:]}"]
    try:
        changes = read_vcd(vcd)
    except ValueError as error:
        return {}, [str(error)]

    return sample_changes(changes, len(lines))


def sample_changes(changes, cycles):
    problems = [f"ngspice wrote no {name}" for name in ["clk", *pins(OUTPUTS)] if not changes.get(name)]
    last_edge = (cycles - 1) * PERIOD + FALL
    if changes.get("clk") and changes["clk"][-1][0] < last_edge:
        problems.append(f"ngspice stopped at {changes['clk'][-1][0]} ns, before the last clock edge at {last_edge} ns")
    if problems:
        return {}, problems

    samples = {}
    for cycle in range(cycles):
        for phase, offset in SAMPLES.items():
            time = cycle * PERIOD + offset
            samples[cycle, phase] = {}
            for pin in pins(OUTPUTS):
                index = bisect_right([when for when, _ in changes[pin]], time) - 1
                samples[cycle, phase][pin] = changes[pin][index][1] if index >= 0 else "x"
    return samples, []


def differences(build, netlist, folder):
    """Every way in which the gate netlist and the RTL disagree on the same codes after reset."""
    lines = codes(build)
    expected, problems = simulate_rtl(build, folder, lines)
    found, gate_problems = simulate_gates(netlist, folder, lines)
    problems += gate_problems
    if problems:
        return problems

    first = next(cycle for cycle, (reset, _, _) in enumerate(lines) if reset) + 1
    for cycle in range(first, len(lines)):
        for phase in SAMPLES:
            for pin in pins(OUTPUTS):
                want, got = expected[cycle, phase][pin], found[cycle, phase][pin]
                if want not in "01" or got != want:
                    problems.append(f"cycle {cycle} {phase}: {pin} is {got} in the gates and {want} in the RTL")
    return problems


@pytest.mark.parametrize("build", BUILDS)
def test_wrapper_connects_each_pin_by_name(build):
    netlist, _ = built(build)
    ports = re.search(r"(?m)^\.subckt\s+\S+\s+(.*)$", netlist.read_text())[1].split()
    wrapper = (ROOT / "spice" / "logic.spice").read_text().replace("\n+", " ")
    instance = re.search(rf"(?m)^x\S+\s+(.*)\s+logic_{build}_gates\s*$", wrapper)
    assert instance, f"spice/logic.spice instantiates no logic_{build}_gates"
    assert instance[1].split() == [f"{port}_d" for port in ports]


def test_codes_hold_zeros_bubbles_and_a_start_pulse():
    for build in BUILDS:
        lines = codes(build)
        comparator = [code for _, _, code in lines]
        assert 0 in comparator
        assert any(code & (code + 1) for code in comparator), "no bubbled thermometer code"
        assert any(start for _, start, _ in lines)


@pytest.mark.parametrize("build", BUILDS)
def test_gates_match_rtl(case, build):
    netlist, _ = built(build)
    problems = differences(build, netlist, case)
    assert not problems, f"{len(problems)} differences, the first:\n" + "\n".join(problems[:20])


def test_exchange_build_finishes_calibration(case):
    expected, problems = simulate_rtl("exchange", case, codes("exchange"))
    assert not problems, "\n".join(problems)
    assert any(sample["cal_done"] == "1" for sample in expected.values()), "cal_done never rose"


def test_vcd_reader_refuses_unread_words(tmp_path):
    vcd = tmp_path / "vector.vcd"
    vcd.write_text("$timescale 1 ps $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#0\n0!\nb101 #\n")
    with pytest.raises(ValueError):
        read_vcd(vcd)


def test_short_or_missing_output_fails():
    whole = {pin: [(0.0, "0")] for pin in pins(OUTPUTS)} | {"clk": [(0.0, "0"), (9 * PERIOD + FALL, "0")]}
    assert sample_changes(whole, 10)[1] == []
    assert sample_changes(whole, 11)[1], "a run that stopped a cycle early passed"
    assert sample_changes({pin: whole[pin] for pin in whole if pin != "dout7"}, 10)[1]

    listing = "".join(f"{cycle} {phase} " + " ".join("0" * width for width in OUTPUTS.values()) + "\n"
                      for cycle in range(10) for phase in SAMPLES)
    assert read_rtl(listing + "cycles = 10\n", 10)[1] == []
    assert read_rtl(listing + "cycles = 10\n", 11)[1]
    assert read_rtl(listing, 10)[1]


def test_missing_simulator_fails(case, monkeypatch):
    netlist, _ = built("normal")
    monkeypatch.setenv("PATH", str(case))
    with pytest.raises(pytest.fail.Exception):
        differences("normal", netlist, case)


@pytest.mark.parametrize("fault", ["gate_netlist_swapped_set_reset", "gate_netlist_inverted_reset",
                                   "gate_netlist_dropped_flop"])
def test_planted_fault_fails(case, tmp_path, fault):
    require("patch")
    _, json_netlist = built("exchange")
    copy = tmp_path / "scripts" / GENERATOR.name
    copy.parent.mkdir()
    shutil.copy(GENERATOR, copy)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / f"{fault}.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    written = subprocess.run([sys.executable, str(copy), str(json_netlist), "logic_exchange_gates"],
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    netlist = tmp_path / "logic_exchange.spice"
    netlist.write_text(written.stdout)
    problems = differences("exchange", netlist, case)
    assert any(problem.startswith("cycle ") for problem in problems), \
        f"{fault} left the gates matching the RTL" + "".join(f"\n{problem}" for problem in problems[:5])


def test_generator_names_an_unknown_cell(tmp_path):
    netlist = tmp_path / "latch.json"
    netlist.write_text('{"modules": {"top": {"ports": {}, "cells": {"held": {"type": "$_DLATCH_P_", '
                       '"connections": {"E": [2], "D": [3], "Q": [4]}}}}}}')
    result = subprocess.run([sys.executable, str(GENERATOR), str(netlist), "top"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "held" in result.stderr and "$_DLATCH_P_" in result.stderr
