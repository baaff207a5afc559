# Test cases

Inputs that the project writes for its own tests. Each generated file is committed with the
script that writes it.

| case | written by | what it holds |
|---|---|---|
| dc_half_scale/cycles.txt | make_dc_half_scale.py | per-cycle samples of the dc bench at +0.5 FS, mean V exactly 3.5 eu, common modes settled after 12 cycles, element drive as each code asks |
| mismatch_runs/ | make_mismatch_runs.py | two parts of a make mc run as signoff sim leaves them: psrr with one sample below its limit and a verdict on a row without samples, and the quantizer with one run that gave no figure |
