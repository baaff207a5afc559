"""Writes mismatch_runs/: two parts of a make mc run, as signoff sim leaves them.

The psrr part holds three samples at tt and ss, with psrr_1m of ss sample 2 below its limit, and
signoff's verdict on a row without samples.
The quantizer part holds three samples at tt, ss and ff, and ff sample 3 gave no figure, and
signoff's own sigma of a row on the standard deviation.
"""

from pathlib import Path

FOLDER = Path(__file__).parent / "mismatch_runs"

PSRR = {
    ("tt", 1): (70.0, 50.0), ("tt", 2): (66.0, 46.0), ("tt", 3): (68.0, 48.0),
    ("ss", 1): (61.0, 40.0), ("ss", 2): (59.0, 33.5), ("ss", 3): (57.0, 36.5),
}
QUANTIZER = {
    ("tt", 1): (0.10,), ("tt", 2): (0.14,), ("tt", 3): (0.12,),
    ("ss", 1): (0.20,), ("ss", 2): (0.25,), ("ss", 3): (0.16,),
    ("ff", 1): (0.22,), ("ff", 2): (0.18,),
}


def write_part(name, command, rows, verdicts, statistics=()):
    part = FOLDER / name
    (part / "sim" / "spec").mkdir(parents=True, exist_ok=True)
    (part / "command").write_text(command + "\n")
    (part / "exit").write_text("0\n")
    (part / "sim.log").write_text("".join(f"row {row}, {verdict}: 1 at tt\n" for row, verdict in verdicts.items()))
    lines = ["row,where,value,unit,netlist"]
    for row, unit, column, table in rows:
        for (corner, sample), values in table.items():
            lines.append(f"{row},{corner} sample {sample},{values[column]},{unit},schematic")
    for row, where, value in statistics:
        lines.append(f'{row},"{where}",{value},eu,schematic')
    (part / "sim" / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


write_part("psrr", "signoff sim signoff/corvel.toml psrr --samples 3 -j 2 --out build/mc/psrr/sim",
           [("psrr_1k", "dB", 0, PSRR), ("psrr_1m", "dB", 1, PSRR)],
           {"psrr_1k": "met on the schematic", "psrr_1m": "missed on the schematic",
            "noise": "not measured"})
write_part("quantizer", "signoff sim signoff/corvel.toml quantizer --samples 3 -j 2 --out build/mc/quantizer/sim",
           [("quantizer_trip", "eu", 0, QUANTIZER)],
           {"quantizer_trip": "met on the schematic", "trip0_sigma": "missed on the schematic"},
           [("trip0_sigma", "tt, sigma of 3 samples", 0.05), ("trip0_sigma", "ss, sigma of 3 samples", 0.2),
            ("trip0_sigma", "ff, sigma of 2 samples", 0.01414)])
