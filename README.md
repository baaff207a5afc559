# Corvel

Corvel is a second-order switched-capacitor delta-sigma modulator on SKY130 for a wearable
biopotential front end. It samples at 128 kHz with an oversampling ratio of 32, so its signal
band is 2 kHz, and it runs from a 1.7 to 1.9 V supply between 0 and 70 C. The loop is a CIFF
structure with input feedforward to a 3-bit flash quantizer and one 8-element cap_mim_m3_1 DAC at
the first integrator. The DAC's element errors are measured once at start-up by exchanging each
element against a reference element, and a digital correction removes them, so no dynamic element
matching runs in normal operation. Full scale is 1.6 V peak to peak differential.

```
             +---------------------------------------------(feedforward U)-----------+
             |                                                                       v
 VINP/VINN --+--> [dac + integ1] --I1--> [integ2] --I2--> [ffsum 1:2:1] --Y--> [7 x strongarm] --COMP[6:0]--> logic --> dout
                      ^                                        ^               ^ ladder
                      +---------- ELEM_P/ELEM_N[7:0] <---------|---------------|------ logic (switch matrix,
                                                                                         calibration, correction)
 CLK --> [clkgen] --> phi1, phi2, phi1e, phi2e, latch          IBIAS --> [bias] --> both OTAs, VCMI
```

## Results

All figures below are from transistor-level schematic netlists (no layout is extracted yet),
simulated by `signoff sim signoff/corvel.toml BENCH` at each corner on the tree as committed on
2026-12-19. Rows marked CI run come from the clean-clone run of `.ci/run` started at the end of
the session; the others from `signoff sim` runs of the same benches on the same netlists. The worst corner is given. The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high
resistors and capacitors) and ff (1.9 V, 70 C, low resistors and capacitors).

| Row | Figure | Limit | Worst corner | Bench and run |
|---|---|---|---|---|
| mean_code | 0.014 %FS | at most 1.5 | ff | dc at +0.5 FS, tt ss ff |
| startup | 13 cycles | at most 32 | ff | dc at +0.5 FS, tt ss ff |
| power | 52.1 uW | at most 120 | tt | dc at +0.5 FS, tt |
| function | 0.081 %FS | at most 1.0 | ff | sine, tt ss ff |
| function_tt | 0.69 %FS | at most 1.5 | tt | startup_cal, tt |
| cal_estimate (project) | 0.0016 eu (estimate 0.0977 eu of 0.0993 eu built in) | at most 0.01 | tt | startup_cal, tt |
| cal_fail (project) | 0 | 0 | tt | startup_cal, tt |
| settling | 1.059 us | at most 1.5 | ss, 70 C | settling at a 5 ns step, ss at 70 C and tt at 0 C and 70 C (1.076 us at ss, 70 C in the CI run of the 2 ns bench) |
| pm_dm | 79.9 deg | at least 55 | ff, 0 C | loop_ota, eight loops, tt ss ff at 0 C and 70 C (CI run) |
| pm_cm | 78.6 deg | at least 55 | ff, 0 C | loop_ota, eight loops, tt ss ff at 0 C and 70 C (CI run) |
| noise | 40.1 uV | at most 50 | ff, 70 C | noise, .noise estimate with kT/C, tt ss ff at 70 C (CI run) |
| quantizer_trip (project) | 0.22 eu without mismatch, 0.28 eu in sample 1 at tt | at most 0.3 in each of 20 mismatch samples | ff | quantizer by bisection, tt ss ff without mismatch, two mismatch samples at tt (doc/mismatch.md); expected to miss, see signoff/pending |
| trip0_sigma to trip6_sigma (project) | 0.09 to 0.26 eu from two samples | sigma at most 0.1 eu | tt | quantizer by bisection, two mismatch samples at tt (doc/mismatch.md); the 20 samples at each corner are not run yet, see signoff/pending |
| thermometer_sine (project) | 1 sample | 0 | ss | sine, tt ss ff: unmet, see signoff/pending |
| psrr_1k | 66.9 dB | at least 55 | ff, sample 18 | psrr, 20 mismatch samples at each of tt ss ff (CI run) |
| psrr_1m | 42.4 dB | at least 35 (stretch 45, missed) | ss, sample 9 | psrr, 20 mismatch samples at each of tt ss ff (CI run) |

The model rows (sndr, cal_gain, model_agreement) and the logic rows (logic_bench, logic_reset,
flow_setup, flow_hold, flow_violations) have no figure yet, because the model, the logic's own
bench and its flow are not built.

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.

## Setting up

The project needs the machine's EDA tools on the PATH (xschem, ngspice with XSPICE and d_cosim,
Icarus Verilog, Yosys with read_slang) and the SKY130 kit under PDK_ROOT. Its sign-off is the
`signoff` command, a tool that the project needs and does not contain. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

On a fresh machine, two commands convert at the typical corner and run the tests:

    make typ
    make test

`make typ` netlists the schematics, builds the logic for ngspice's d_cosim, and runs the dc, sine
and startup_cal benches at tt, printing their figures. `make test` runs the measurement code's
tests and the logic's test. CI (`.ci/run`) runs `make test` and then `signoff run` on every
configuration in `signoff/`.

`make mc` runs the mismatch records that are too long for CI (psrr and the quantizer at every
corner, and the dc bench at +0.5 FS at tt) and writes them, misses included, to doc/mismatch.md.
Its parts run `MC_JOBS` simulations at once, the machine's cores by default, and each can be run
alone (`make mc-psrr`, `make mc-quantizer`, `make mc-dc`, then `make mc-record`).
`make quantizer-sweep` runs the 41-step trip-point sweep that the quantizer bench was checked
against.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, ota, cmfb, dac, ffsum, ladder, strongarm, clkgen |
| spice/ | hand-written levels above them: integrator, quantizer, the top corvel, and the logic's d_cosim wrapper |
| rtl/ | SystemVerilog of the switch matrix, start-up calibration and correction |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement code that the benches' post scripts run, with its tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| mc/ | the configuration of the mismatch records that `make mc` runs and CI does not |
| doc/ | design review table and design notes |
