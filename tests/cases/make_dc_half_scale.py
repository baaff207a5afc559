"""Writes dc_half_scale/cycles.txt: 300 cycles of a modulator at +0.5 FS.

Codes 5, 5, 6, 5 repeat, so V averages exactly 3.5 element units, and the two integrator
common modes settle to 0.9 V after 12 and 5 cycles. The element drive follows each code.
"""

from pathlib import Path

VDD = 1.8
PERIOD = 7.8125e-6

rows = []
for cycle in range(300):
    code = (5, 5, 6, 5)[cycle % 4]
    levels = [VDD if bit < code else 0.0 for bit in range(7)]
    levels += [0.95 if cycle < 12 else 0.9, 0.7 if cycle < 5 else 0.9]
    levels += [VDD if element < code else 0.0 for element in range(8)]
    levels += [VDD if code <= element < 7 else 0.0 for element in range(8)]
    rows.append(" ".join(f"{cycle * PERIOD:.6e} {level:.6e}" for level in levels))
(Path(__file__).parent / "dc_half_scale" / "cycles.txt").write_text("\n".join(rows) + "\n")
