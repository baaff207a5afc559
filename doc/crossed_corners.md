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

The quantizer bench also reads every comparator's held node (q) over one whole period and after
the supply ramp, so the rows hold_droop and hold_start check the charge hold at the hot corners,
where the pull-ups and pull-downs leak most. The dc deck runs at +0.5 FS with 32 cycles to settle
and a 32-cycle weighted mean (`settle = 32` and `window = 32` in the rows), in place of the 256
cycles of the locked row. cm_offset, which parks every element and reads both integrators'
output common modes, runs at all eight corners and has no row.

## Results

All figures are from the schematic netlists of the circuits with charge-held comparator outputs,
bias replicas and the logic as XSPICE gates, since this configuration holds no layout. Each cell
holds the worst value of the row at that corner (the least for a lower limit, the greatest for an
upper one). A blank cell is a corner that the row does not cover.

| Row | Limit | Unit | ss_1v9_0c | ff_1v7_70c | ss_rc_low | ff_rc_high | sf_1v7_0c | sf_1v9_70c | fs_1v7_0c | fs_1v9_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| pm_dm | at least 55 | deg | 82.32 | 79.79 | 85.29 | 80.34 | 81.05 | 80.01 | 82.32 | 81.43 |
| pm_cm | at least 55 | deg | 80.99 | 81.34 | 81.78 | 81.03 | 81.57 | 81.22 | 81.16 | 81.18 |
| settling | at most 1.5 | us | 0.9117 | 0.8405 | 0.7316 | 1.056 |  |  |  |  |
| noise | at most 50 | uV | 30.85 | 41.31 | 36.25 | 35.25 |  |  |  |  |
| psrr_1k | at least 55 | dB | 107.6 | 120.6 | 114.9 | 114 |  |  |  |  |
| psrr_1m | at least 35 | dB | 56.42 | 69.3 | 62.93 | 63.41 |  |  |  |  |
| quantizer_trip | at most 0.3 | eu | 0.09297 | 0.1547 | 0.1563 | 0.1553 | 0.03049 | 0.03125 | 0.0309 | 0.03121 |
| clock_gap | at least 20 | ns | 41.03 | 26.81 | 45.07 | 26.8 | 48.93 | 31.17 | 35.62 | 27.87 |
| clock_gap_back | at least 20 | ns | 40.88 | 27.19 | 45.34 | 26.79 | 46.05 | 29.57 | 35.75 | 25.65 |
| hold_droop | at most 20 | mV | 0.576 | 5.965 | 0.6605 | 3.49 | 0.7138 | 6.912 | 0.5746 | 2.168 |
| hold_start | at most 0 | comparators | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mean_code | at most 1.5 | %FS | 0 | 0.2232 | 0 | 0 | 0 | 0 | 0 | 0.1116 |
| startup | at most 32 | cycles | 18 | 26 | 25 | 20 | 21 | 23 | 23 | 22 |
| thermometer_dc | at most 0 | samples | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

No row is missed, and the dc runs had no drive error at any corner.

## Findings

The two misses of the earlier circuits are gone. At fs_1v7_0c the dc window has no bubbled code,
where the set-reset latches had left one, and at fs_1v9_70c the whole modulator starts in 22
cycles with a mean code error of 0.11 %FS, where the first integrator's output common mode had
settled 23 to 24 mV below VCM. The bias network now sets VBN1 and VBN2 from replicas of one OTA
side, so the CMFB's control node sits where the OTA needs it (design notes, crossed corners).
cm_offset puts the first integrator's common mode between -1.2 mV (fs_1v7_0c) and 11.2 mV
(sf_1v9_70c) from VCM and the second's between -3.7 and 6.7 mV. Only sf_1v9_70c still drifts,
by -0.45 mV a cycle, against less than 0.06 mV elsewhere.

The comparators hold their decisions within 7 mV over a period at every crossed corner, and within
8.0 mV at the locked ff corner. The largest moves are not leakage toward the other state. When a
driver turns off, its gate coupling leaves q up to 0.1 V past the rail it was driven to, and the
junction then pulls it back. Measured past the rail toward the other state, the move is 0.67 mV
or less at every hot corner. After the supply ramp q reads 0.12 to 0.18 V, its capacitive share of
the ramp, and no comparator reads high before its first decision.

The trip points stay within 0.156 eu of their thresholds, the largest where the MIM capacitors
are low (ff_1v7_70c, ss_rc_low, ff_rc_high), because the preamplifiers' gate capacitance on the
summing node does not follow the capacitor corner. The narrowest phase gap is 25.65 ns at
fs_1v9_70c. The worst margins of both OTAs' loops are 79.8 degrees (differential, ff_1v7_70c)
and 81.0 degrees (common mode, ss_1v9_0c). Settling is slowest at ff_rc_high (1.056 us), where
the high capacitors load an OTA that the hot end has slowed. PSRR here is the nominal sample
only, so it reads far above the mismatch rows and says nothing about them.

## Runs

Each bench ran once at each corner where it applies, one corner a run, with `signoff sim
signoff/crossed/corvel.toml BENCH --corner CORNER` for loop_ota, settling, noise, psrr, quantizer
and cm_offset, and the dc deck at all eight corners with `signoff sim signoff/crossed/corvel.toml
dc --corner ss_1v9_0c,ff_1v7_70c,ss_rc_low,ff_rc_high,sf_1v7_0c,sf_1v9_70c,fs_1v7_0c,fs_1v9_70c
-j 6`. The table was printed by `scripts/crossed_table.py` from the values.csv files of those
runs. `make crossed` makes the same runs in one `signoff run`, and was not run whole.
