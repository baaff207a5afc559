# Corvel

Corvel is a second-order switched-capacitor delta-sigma modulator on SKY130 for a wearable
biopotential front end. It samples at 128 kHz with an oversampling ratio of 32, so its signal band
is 2 kHz, and it runs from a 1.7 to 1.9 V supply between 0 and 70 C. IBIAS takes a bias current of
1 uA drawn out of the pin, at which every figure below was measured. The loop is a CIFF structure
with input feedforward to a 3-bit flash quantizer and one 8-element cap_mim_m3_1 DAC at the first
integrator. The DAC's element errors are measured once at start-up by exchanging each element
against a reference element, and a digital correction removes them, so no dynamic element matching
runs in normal operation. Full scale is 1.6 V peak to peak differential.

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
array (extracted DAC in the table). Every other block is a transistor-level schematic, and the
logic runs in the transistor decks as its own Yosys gate netlist in XSPICE digital models. Unless
the table says otherwise, each figure comes from one clean-clone run of `.ci/run` on this machine
(commit d95dee7), and doc/corners.md holds every figure of that run at every corner. The worst
corner is given. The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high resistors and capacitors)
and ff (1.9 V, 70 C, low resistors and capacitors).

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| mean_code | 0.251 %FS | at most 1.5 | ss | extracted DAC | dc at +0.5 FS, tt ss ff |
| startup | 24 cycles | at most 32 | ff | extracted DAC | dc at +0.5 FS, tt ss ff |
| power | 53.0 uW | at most 120 | tt | extracted DAC | dc at +0.5 FS, tt |
| function | 0.221 %FS | at most 1.0 | ss | extracted DAC | sine, tt ss ff |
| function_tt | 0.586 %FS | at most 1.5 | tt | extracted DAC | startup_cal, tt |
| cal_estimate (project) | 0.0016 eu (0.0977 against 0.0993 eu built in) | at most 0.01 | tt | extracted DAC | startup_cal, tt |
| cal_fail (project) | 0 | 0 | tt | extracted DAC | startup_cal, tt |
| settling | 1.079 us | at most 1.5 | ss, 70 C | extracted DAC | settling of four-element-unit steps (0.478 V at the output), time step of up to 20 ns, tt ss ff at 0 C and 70 C |
| pm_dm | 78.4 deg | at least 55 | ff, 0 C | extracted DAC | loop_ota, eight loops, tt ss ff at 0 C and 70 C |
| pm_cm | 81.0 deg | at least 55 | ff, 0 C | extracted DAC | loop_ota, eight loops, tt ss ff at 0 C and 70 C |
| noise | 41.3 uV | at most 50 | ff, 70 C | extracted DAC | noise, .noise estimate with the kT/C of the whole top plate, tt ss ff at 70 C |
| psrr_1k | 67.5 dB | at least 55 | ff, sample 17 | extracted DAC | psrr, 20 mismatch samples at each of tt ss ff |
| psrr_1m | 40.9 dB | at least 35 (stretch 45, missed) | ss, sample 7 | extracted DAC | psrr, 20 mismatch samples at each of tt ss ff |
| quantizer_trip (project) | 0.155 eu | at most 0.3 | ss and ff | schematic | quantizer by bisection, tt ss ff without mismatch |
| clock_gap, clock_gap_back (project) | 22.2 and 20.3 ns | at least 20 | ff | schematic | quantizer, tt ss ff |
| clock_early, clock_early_back (project) | 21.3 and 19.5 ns | at least 5 | ff | schematic | quantizer, tt ss ff |
| thermometer_sine (project) | 0 samples | 0 | every corner | extracted DAC | sine, tt ss ff |
| thermometer_dc (project) | 0 samples | 0 | every corner and input | extracted DAC | dc at -0.5, 0 and +0.5 FS, tt ss ff |
| drive_errors_dc, drive_errors_sine, drive_errors_cal (project) | 0 samples | 0 | every run | extracted DAC | dc, sine, startup_cal |
| element_error (dac) | 0.0045 % | at most 0.1 | ff | extracted layout | dac_elements, tt ss ff, `signoff run signoff/dac.toml`, SIGNOFF PASS |
| quantizer_trip_mismatch and trip0_sigma to trip6_sigma (mc) | not run on the present quantizer | at most 0.3, sigma at most 0.1 | | schematic | `make mc-quantizer`; see signoff/pending |

Each comparator holds its decision as charge on a node that is driven only while its StrongARM is
decided, so no long timestep can carry it into the other state, and no run of the record has a
bubbled code. The logic runs as its gate netlist, whose state ngspice backs up on every rejected
timestep, and no run has a sample whose element drive breaks the logic's mapping. In the start-up
run the calibration finished without a restart and estimated element 0 within 0.0016 eu. A code of
0 during an accumulation would restart that element's pair of accumulations, and the run leaves
room for one restart. The bias network sets VBN1 and VBN2 from replicas of one OTA side, which
holds both integrators' common modes at every crossed corner (doc/crossed_corners.md) at the cost of
a longer start-up, 20 to 24 cycles against 12 to 13 before.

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
0.13 fF, and psrr_1k reads 67.5 dB in the worst of 60 samples (clean-clone run of commit
d95dee7). The design notes give the rejection at 1 kHz on both arrays.

![DAC core layout](doc/dac_layout.png)

### Cost of a simulated cycle and of CI

The clean-clone run of `.ci/run` (commit d95dee7, empty HOME, 8 cores, nothing else running) took
2,159 s (36 minutes): 41 s to install, build and test (134 tests), 2,109 s for `signoff run
signoff/corvel.toml`, which ended SIGNOFF OPEN with every failure on the pending list and the
planted CMFB fault caught, and 9 s for `signoff run signoff/dac.toml`, SIGNOFF PASS with its
planted layout fault caught. Its processes used 13,322 CPU s as the kernel counts them, of which
ngspice's own count gives 11,281 s to the 22 transient runs that report it (9 dc runs 5,883 s,
3 sine 2,504 s, startup_cal 1,947 s, 3 quantizer 573 s, 6 settling 375 s). A 2-core machine would
need about 13,300 / 2 s, 111 minutes, at the cost that each run has here under eight-way load,
and somewhat less because two runs at once cost each other less. That is inside CI's 120 minutes
with little to spare.

The dc runs at -0.5 and 0 FS use a 64-cycle window after their settling, because only mean_code
is judged over 256 cycles, and the start-up run's corrected window is 64 cycles, because it
leaves room for one restart of the calibration. `make speed` runs the dc deck at tt over 23
cycles beside the deck of the first circuit. It gives 5.32 CPU s a cycle against 8.50 (1.6 times
faster), against a target of 2.7 times and 2.0 CPU s, so the target is missed. That window is
mostly the start-up, and whole runs cost 3.5 to 3.6 CPU s a cycle with two or three of them on
the machine (`signoff sim signoff/corvel.toml` of startup_cal at tt, 1,616 s for 456 cycles, dc at
ff and +0.5 FS, 1,042 s for 291, and sine at ff, 801 s for 225, extracted DAC, the circuits of commit
d95dee7). doc/design_notes.md records the six attempts, the solver study and what bounds the
cost.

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
