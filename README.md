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

The DAC core is drawn, and every bench that holds the first integrator simulates its extracted
array (extracted DAC in the table). Every other block is a transistor-level schematic. Unless the
table says otherwise, each figure comes from one clean-clone run of `.ci/run` on this machine
(commit e72eef2, whose circuits and decks are those committed, and which gave every figure of
the run of commit 2f321f2 again), and doc/corners.md holds every figure of that run at every
corner. doc/pex.md is the record of the earlier run of commit
bb15b82, on the first drawn array. The worst corner is given. The corners
are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high resistors and capacitors) and ff (1.9 V, 70 C, low
resistors and capacitors).

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| mean_code | 0.068 %FS | at most 1.5 | tt | extracted DAC | dc at +0.5 FS, tt ss ff |
| startup | 13 cycles | at most 32 | ff | extracted DAC | dc at +0.5 FS, tt ss ff |
| power | 52.3 uW | at most 120 | tt | extracted DAC | dc at +0.5 FS, tt |
| function | 0.157 %FS | at most 1.0 | ss | extracted DAC | sine, tt ss ff |
| function_tt | unmet, no figure: the calibration failed (cal_fail) | at most 1.5 | tt | extracted DAC | startup_cal, tt; see signoff/pending |
| cal_estimate (project) | unmet, no figure | at most 0.01 | tt | extracted DAC | startup_cal, tt; see signoff/pending |
| cal_fail (project) | unmet: raised | 0 | tt | extracted DAC | startup_cal, tt; see signoff/pending |
| settling | 1.092 us | at most 1.5 | ss, 70 C | extracted DAC | settling at a step of up to 20 ns, tt ss ff at 0 C and 70 C |
| pm_dm | 79.8 deg | at least 55 | ff, 0 C | extracted DAC | loop_ota, eight loops, tt ss ff at 0 C and 70 C |
| pm_cm | 78.6 deg | at least 55 | ff, 0 C | extracted DAC | loop_ota, eight loops, tt ss ff at 0 C and 70 C |
| noise | 41.0 uV | at most 50 | ff, 70 C | extracted DAC | noise, .noise estimate with the kT/C of the whole top plate, tt ss ff at 70 C |
| psrr_1k | 67.0 dB | at least 55 | ss, sample 16 | extracted DAC | psrr, 20 mismatch samples at each of tt ss ff |
| psrr_1m | 43.3 dB | at least 35 (stretch 45, missed) | ss, sample 10 | extracted DAC | psrr, 20 mismatch samples at each of tt ss ff |
| quantizer_trip (project) | 0.217 eu | at most 0.3 | ff | schematic | quantizer by bisection, tt ss ff without mismatch |
| quantizer_trip_mismatch (mc) | 0.344 eu, missed in 2 of 20 samples | at most 0.3 | tt, samples 13 and 17 | schematic | quantizer_mismatch with phi1 held, 20 mismatch samples at tt; ss and ff not run yet, see signoff/pending |
| trip0_sigma to trip6_sigma (mc) | sigma 0.093 to 0.162 eu, six of seven missed | sigma at most 0.1 | tt | schematic | quantizer_mismatch with phi1 held, 20 mismatch samples at tt; ss and ff not run yet |
| clock_gap, clock_gap_back (project) | 23.2 and 20.3 ns | at least 20 | ff | schematic | quantizer, tt ss ff |
| clock_early, clock_early_back (project) | 21.1 and 19.5 ns | at least 5 | ff | schematic | quantizer, tt ss ff |
| thermometer_sine (project) | unmet: 1 sample | 0 | ss | extracted DAC | sine, tt ss ff; see signoff/pending |
| thermometer_dc (project) | unmet: 1 sample | 0 | ff, 0 FS | extracted DAC | dc at -0.5, 0 and +0.5 FS, tt ss ff |
| element_error (dac) | 0.0045 % | at most 0.1 | ff | extracted layout | dac_elements, tt ss ff, `signoff run signoff/dac.toml`, SIGNOFF PASS |

Every dc and sine run also prints drive_errors, the samples whose element drive from the logic
differs from the code, and it is 0 in each. The start-up run at tt raised cal_fail: with the
input shorted for an accumulation, the logic's code read 0 for one cycle, which the logic takes
as position 1 off, so the calibration never finished and function_tt, cal_estimate and cal_fail
have no figure. The code jumped from 6 to 0 and back to 3, which a loop at rest cannot do. It is
either the solver's latch flip that also leaves the bubbled sample of the sine run at ss, or an
output of the logic lost in d_cosim, which other runs of this work showed (design notes, bubbled
codes and charge-held comparator outputs).

Comparators that hold their decision as charge, a quantizer whose trip points track the summing
gain better, and a bias network whose replicas hold the integrators' common modes at every
crossed corner were built and run. With the first, and with the other two together, d_cosim lost
element outputs in some whole runs, so all three are held back until the co-simulation is fixed
(design notes, charge-held comparator outputs).

The model rows (sndr, cal_gain, model_agreement) and the logic rows (logic_bench, logic_reset,
flow_setup, flow_hold, flow_violations) have no figure yet, because the model, the logic's own
bench and its flow are not built. Rows not yet met, and parts not yet built, are listed with
their reasons in `signoff/pending`.

### What the drawn DAC moved

The drawn array gives each element 209.4 fF against 199.9 fF in the schematic at tt, because the
extraction adds 9.4 fF from every bottom plate to its top plate, the same for every element
(`signoff run signoff/dac.toml`). That raises the input and DAC weights together, so the step of
the first integrator's output grew from 0.457 V to 0.478 V, and settling at tt moved from
0.877 to 0.898 us at 0 C and from 0.985 to 0.998 us at 70 C (settling bench, schematic DAC with
its estimated wire loads against the extracted array without them).

The first drawn array also lowered the supply rejection from VSS, and the clean-clone run of
commit bb15b82 missed psrr_1k with 54.3 dB at ff. Its p-side top plate carried 3.46 fF more to
VSS than the n side's, because both rows beside the dummies held the p side. The rows now
alternate between the sides, and the dummy ring is tied to VSS symmetrically, which leaves
0.13 fF, and psrr_1k reads 67.0 dB in the worst of 60 samples. The design notes give the figures
of both rails at each corner on both arrays.

![DAC core layout](doc/dac_layout.png)

### Cost of a simulated cycle

`make speed` runs the dc deck at tt over 23 cycles beside the deck of the first circuit. The
decks as committed take 4.95 CPU s a cycle against 12.15 for the first deck beside them, 2.45
times faster, against a target of 2.7 times and 2.0 CPU s, so the target is missed (the first
deck took 5.4 CPU s a cycle on the machine where it was first measured). The gain comes from
hold capacitors on the comparators' latches, which let trtol go back to its default of 7, and
from a delay of 10 ns on the logic's outputs in d_cosim. A fifth attempt, device bypass, ran
30% faster but let the integrators' common modes wander by up to 20 mV at ff, so it was dropped.
doc/design_notes.md records the profile of a cycle, the five attempts, the solver study and what
bounds the cost.

## Setting up

The project needs the machine's EDA tools on the PATH (xschem, ngspice with XSPICE, Icarus
Verilog, Yosys with read_slang, Magic and netgen) and the SKY130 kit under PDK_ROOT. Its sign-off is the
`signoff` command, a tool that the project needs and does not contain. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

On a fresh machine, two commands convert at the typical corner and run the tests:

    make typ
    make test

`make typ` netlists the schematics, synthesizes the logic with Yosys into its gate netlists for
ngspice, and runs the dc, sine and startup_cal benches at tt, printing their figures. `make test`
runs the measurement code's tests, the logic's testbench, and each gate netlist in ngspice beside
the RTL in Icarus. CI (`.ci/run`) runs `make test` and then `signoff run` on every
configuration in `signoff/`.

`make speed` runs the dc deck at tt over 23 cycles beside the deck of the first circuit and
prints the CPU seconds a cycle of both. `make solver-study` puts each solver setting of the
whole-modulator decks back to the kit's default in turn, or adds a looser one (xmu, bypass). `make corners` runs every bench at every
corner as CI does and writes doc/corners.md, and `make pex` runs the drawn DAC core's own
configuration and the benches that load it and writes doc/pex.md. `make layout` draws the DAC
core and `make picture` its picture. `make crossed` runs the shortest benches at the crossed
corners of doc/crossed_corners.md, outside CI.

`make mc` runs the mismatch records that are too long for CI (psrr with more seeds at every
corner, the quantizer's trip points with 20 samples at every corner on the held bench
quantizer_mismatch, and the dc bench at +0.5 FS at tt) and writes them, misses included, to
doc/mismatch.md. Its parts run `MC_JOBS` simulations at once, the machine's cores by default, and
each can be run alone (`make mc-psrr`, `make mc-quantizer`, `make mc-dc`, then `make mc-record`).
`make quantizer-sweep` runs the 41-step trip-point sweep that the quantizer bench was checked
against.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, ota, cmfb, dacdrv, dac, ffsum, ladder, strongarm, clkgen |
| layout/ | Magic Tcl of the DAC core (`make layout`) and the script of its picture (`make picture`) |
| spice/ | hand-written levels above them: integrator, quantizer, the top corvel, and the logic's bridges and drivers around its gate netlists |
| rtl/ | SystemVerilog of the switch matrix, start-up calibration and correction, synthesized by `make rtl` into build/ for the transistor runs |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement code that the benches' post scripts run, with its tests in tests/ |
| signoff/ | the configurations (corvel, dac), the locked limits and the pending list |
| mc/ | the configuration of the mismatch records that `make mc` runs and CI does not |
| doc/ | design review table and design notes |
