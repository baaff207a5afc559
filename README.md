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

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.
The real-number model, the logic's own bench and flow, the DAC layout and the datasheet are not
built yet, so the model rows (sndr, cal_gain, model_agreement) and the logic rows have no figure.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, ota, cmfb, dac, ffsum, ladder, strongarm, clkgen |
| spice/ | hand-written levels above them: integrator, quantizer, the top corvel, and the logic's d_cosim wrapper |
| rtl/ | SystemVerilog of the switch matrix, start-up calibration and correction |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement code that the benches' post scripts run, with its tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
