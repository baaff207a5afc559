# Crossed corners

The locked corners pair slow transistors with the low supply, the cold end and high resistors
and capacitors (ss), and fast transistors with the high supply, the hot end and low ones (ff).
The specification allows any supply from 1.7 to 1.9 V and any temperature from 0 to 70 C, so
the crossed corners take the other pairings. They are run outside CI from
`signoff/crossed/corvel.toml`, which repeats the limits of the locked rows but does not include
the locked limits file, so no row there gates a release. `make crossed` runs the whole set on
two cores and prints the table below with `scripts/crossed_table.py`.

## Corners

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v9_0c | ss | 1.9 V | 0 C | high |
| ff_1v7_70c | ff | 1.7 V | 70 C | low |
| ss_rc_low | ss | 1.7 V | 0 C | low |
| ff_rc_high | ff | 1.9 V | 70 C | high |
| sf_1v7_0c | sf | 1.7 V | 0 C | nominal |
| sf_1v9_70c | sf | 1.9 V | 70 C | nominal |
| fs_1v7_0c | fs | 1.7 V | 0 C | nominal |
| fs_1v9_70c | fs | 1.9 V | 70 C | nominal |

## Benches

Each block's shortest bench runs once at each corner where it applies. loop_ota measures both
OTAs in their integrators, differential and common mode, with each phase held, at all eight
corners, because the CMFB's transmission gates and the OTA's two device types move apart at the
skewed ones. The quantizer bench and the whole-modulator dc deck hold the comparators, so they
belong at the skewed corners too. The first integrator's settling, noise and PSRR follow the
speed of one device type and the capacitors, so they run at the four corners of equal skew,
PSRR with the nominal sample only.

The quantizer deck fixes its transient length in its control block, so it takes no shorter
step count and runs its full 41 steps a threshold. The dc deck runs at +0.5 FS with 32 cycles
to settle and a 32-cycle weighted mean (`settle = 32` and `window = 32` in the rows), in place
of the 256 cycles of the locked row.

## Results

All figures are from the schematic netlists, since no layout is extracted. Each cell holds the
worst value of the row at that corner (the least for a lower limit, the greatest for an upper
one). A blank cell is a corner that the row does not cover, and "not run" a run that was left
out of this set.

| Row | Limit | Unit | ss_1v9_0c | ff_1v7_70c | ss_rc_low | ff_rc_high | sf_1v7_0c | sf_1v9_70c | fs_1v7_0c | fs_1v9_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| pm_dm | at least 55 | deg | 83.45 | 80.6 | 86.11 | 81.2 | 82.53 | 80.94 | 83.36 | 82.01 |
| pm_cm | at least 55 | deg | 79.59 | 79.18 | 80.85 | 79.51 | 79.76 | 79.43 | 79.8 | 79.56 |
| settling | at most 1.5 | us | 0.9806 | 0.8792 | 0.8006 | 1.097 |  |  |  |  |
| noise | at most 50 | uV | 30.83 | 40.97 | 36.03 | 35.12 |  |  |  |  |
| psrr_1k | at least 55 | dB | 107.4 | 120.2 | 114.2 | 113.7 |  |  |  |  |
| psrr_1m | at least 35 | dB | 51.75 | 64.84 | 57.96 | 59.07 |  |  |  |  |
| quantizer_trip | at most 0.3 | eu | 0.0922 | 0.1547 | 0.1553 | 0.0922 | 0.0305 | 0.0312 | 0.0305 | 0.0311 |
| clock_gap | at least 20 | ns | 43.98 | 27.42 | 45.29 | 27.2 | 46.5 | 30.42 | 35.15 | 26.71 |
| clock_gap_back | at least 20 | ns | 42.84 | 27.24 | 47.04 | 26.78 | 47.27 | 29.57 | 35.45 | 25.72 |
| mean_code | at most 1.5 | %FS | 0 | 0.1116 | not run | not run | 0 | not run | 0 | not run |
| startup | at most 32 | cycles | 12 | 13 | not run | not run | 13 | not run | 12 | not run |
| thermometer_dc | at most 0 | samples | 0 | 0 | not run | not run | 0 | not run | **1 (miss)** | not run |

- thermometer_dc at fs_1v7_0c: 1 samples, limit at most 0

## Findings

One row is missed. At fs_1v7_0c one sample of the 32-cycle window gave the thermometer code
1111010 (comparators 0 to 6), with comparator 5 high above a low comparator 4, while the
logic's count of ones kept the mean code exact. The quantizer bench at fs_1v7_0c later put every
trip point within 0.031 eu of its threshold with no bubbled decision, so comparator 5 does not
trip out of order there, and the bubble is taken to be the solver's latch flip of the locked
corners' runs (design notes, bubbled codes).

Every other row is met where it was run. The worst common-mode margin is 79.2 degrees and the
worst differential margin 80.6 degrees, both at ff_1v7_70c, against 78.6 and 79.9 degrees at
the locked corners. Settling is slowest at ff_rc_high (1.10 us), where the high
capacitors load an OTA that the hot end has slowed, and stays within the 1.5 us limit. The
noise is highest at ff_1v7_70c (41.0 uV), as at the locked ff corner, because it follows the
capacitors and the temperature and hardly the supply. PSRR here is the nominal sample only,
so it reads far above the mismatch rows (107 dB at 1 kHz and 51.8 dB at 1 MHz at worst) and says
nothing about them. The whole modulator starts within 13 cycles and converts +0.5 FS with no
bubbled code at three of the four corners that were run, with a mean code error of at most
0.11 %FS.

The dc deck was later run at the four corners that were left and again at fs_1v7_0c, on the
schematic netlists of commit f4b60f9 (`signoff sim signoff/crossed/corvel.toml dc --corner
ss_rc_low,ff_rc_high,sf_1v9_70c,fs_1v9_70c,fs_1v7_0c -j 5`). signoff wrote no values.csv for that
run, because one post script refused its run, so the figures below are read from its log and are
not in the generated table above.

| Row | ss_rc_low | ff_rc_high | sf_1v9_70c | fs_1v9_70c | fs_1v7_0c |
|---|---|---|---|---|---|
| mean_code (%FS) | 0.223 | 0.112 | 0 | no value | 0.223 |
| startup (cycles) | 13 | 12 | 13 | no value | 12 |
| thermometer_dc (samples) | 0 | 0 | 0 | no value | **1 (miss)** |

At fs_1v9_70c the first integrator's output common mode settles 23 to 24 mV below VCM and stays
there, so it never comes within the 20 mV that start-up is judged by, and the post script refuses
the run. In steady state the switched-capacitor CMFB holds the output common mode's distance
from VCM equal to the distance of its control node from VBN1, so the OTA needs its control 23 mV
below the bias network's VBN1 at fast PMOS, slow NMOS, 1.9 V and 70 C (design notes, crossed
corners). The same deck gives 10 to 15 mV
below VCM at the locked ff corner. A VBN1 that tracks the control voltage, or a common-mode loop
with gain, is the fix. It has not been made, and the miss stands in
signoff/pending. The bubble at fs_1v7_0c came back on the new decks.

The quantizer bench then ran at all eight corners on the netlists of commit afcffd6 (`signoff sim
signoff/crossed/corvel.toml quantizer -j 2`, schematic, 378 to 518 CPU s a corner), and its three
rows are met at every one. The trip points stay within 0.155 eu of their thresholds, and the
largest errors fall where the MIM capacitors are low (ff_1v7_70c and ss_rc_low, summing gain
0.779 and 0.776), because the preamplifiers' gate capacitance on the summing node does not
follow the capacitor corner, as at the locked ff corner. The narrowest phase gap is 25.7 ns at
fs_1v9_70c, against 20.3 ns at the locked ff corner, where the low capacitors of the clock
generator's delay chain shorten it. No decision was bubbled.

## Runs

The figures come from these runs on the same schematic netlists, each on one core, with the
table printed by the last command:

    signoff sim signoff/crossed/corvel.toml loop_ota settling psrr -j 1 --out build/crossed_a
    signoff sim signoff/crossed/corvel.toml noise -j 1 --out build/crossed_c
    signoff sim signoff/crossed/corvel.toml quantizer -j 2 --out build/crossed_q
    signoff sim signoff/crossed/corvel.toml dc --corner ss_1v9_0c,ff_1v7_70c,sf_1v7_0c,fs_1v7_0c -j 1 --out build/crossed_dc
    python3 scripts/crossed_table.py signoff/crossed/corvel.toml build/crossed_a build/crossed_c build/crossed_q build/crossed_dc

`make crossed` makes the same runs at every corner in one `signoff run`, and was not run whole.
