# Design notes

Each design failure met while building Corvel, with its cause and its fix, and the figures that
the work rests on. Figures name the run that made them and whether they come from the
schematic or the model.

## DAC element gating

The first DAC netlist came out of xschem with the pfet source and drain labels swapped, because
the pfet symbol of the kit puts its source at the top, unlike the nfet. The circuit still worked,
since the devices are symmetric, but the junction areas were assigned to the wrong terminals. The
labels now follow each symbol's own pins.

With vector instances the index of an instance follows the order of the net list, so the nets are
listed from element 7 down to element 0, and instance k of every vector serves element k.

## Logic in d_cosim

ngspice hung in the transient when the logic's wrapper had one 42-bit output vector. The Icarus
shim of d_cosim moves at most 32 bits a port, and its output loop never ends on the bits above.
The wrapper now has two output vectors, `drive` (17 bits to the modulator) and `record` (25 bits
that the benches measure). The shim keeps the order of declaration, and takes each vector most
significant bit first, which is the order in which spice/logic.spice lists the bridges.

An Icarus variable whose first value is 0 gives no falling edge at time 0, so an asynchronous
reset held low from the start never takes effect in a testbench that starts it at 0. The logic's
testbench drives rst_n from X to 0. In d_cosim the shim writes every input at the start, and the
reset takes effect there.

Each build of the logic is its own compiled image (one exchange with N = 64, and one with no
calibration), because the d_cosim model names its file. A second d_cosim instance in one run has
not been tried, because the shim keeps one static context, so each deck holds one.

## Time reversal in the Icarus shim

Without a maximum timestep, ngspice rejects a timestep now and then after the logic has already
advanced, and the d_cosim shim prints 'Error: time reversal' for every rejection that goes back
by more than one tick of the Verilog precision. The logic was written with a 1 ps precision, so
rejections of 0.3 to 1 ns were reported as errors (9 to 45 in a nine-cycle run at tt) and voided
the run. The precision is now 10 ns, which is far below the 7.8 us clock period and still leaves
the combinational element mapping well inside the 20 ns gap between phi1 and phi2, and the same
run reports none. It is also faster (38.5 against 52.3 CPU s for nine cycles), because the logic's
output events no longer fall between timesteps that ngspice has already taken.

## Input scale of the DC benches

The first dc and startup_cal decks set each input side 0.2 V from VCM at full scale, which is
half of the specified 0.4 V. The whole-modulator trial at tt showed it from the loop equations:
integ1 stepped by -5.25 eu for a code of 7 and by +8.75 eu for a code of 0, which fits a1 = 1
and an input of 1.75 eu, not the 3.5 eu of +0.5 FS. The decks now set 0.4 V a side at full scale.

## Integrators

The kit's nfet_01v8 model covers lengths up to 20 um only, so the 40 um folding sinks of the
OTAs and their bias replicas are two stacked 20 um devices.

Bias replicas with 2.2 um fingers carried 16% more current than the 5 um sink fingers that they
copy, a narrow-width effect. Every replica now uses 5 um fingers, stacked four high for its lower
current.

pfet_01v8 needs about 1.2 V of source-gate voltage at 1 uA, which left the PMOS cascodes too
little headroom. The cascodes and the VBPC diode are pfet_01v8_lvt.

An nfet of W = 0.42 um and L = 20 um fails the model's parameter check at ss (negative Pclm), so
the VBNC diode is W = 1 um in two stacked halves.

At ff the noise bench first settled into a state with VBN1 at 2.14 V. The ideal common-mode path
of the bench drove the CMFB node above VDD, and the off pfet's drain junction fed VBN1, which
closed a positive loop. The bench's operating-point paths are now clamped to the rails.

In transient benches, 1e12 H operating-point inductors gave a jump at t = 0, and 1e9 H stalled
the timestep at the phase edges. The settling bench uses 1 kOhm paths that open 1 ns into the
run, and the AC benches keep 1e12 H.

The OTA's folded thermal noise was 37.5 uV at tt and the total reached 48.5 uV at ff, against
50 uV. The plan's 15 uV budget for this term is too low, because it goes as kT/(beta C_L) and
the sinks and sources make the noise about 2.4 times that of the input pair alone. A 0.6 pF
capacitor across the OTA 1 outputs brought the total to 36.8 uV at tt and 40.1 uV at ff, at the
cost of settling (0.48 to 1.06 us at ss and 70 C).

OTA 2's output common mode sat 15 to 60 mV low because its PMOS replica ratio was off, and the
replica was resized (0.899 to 0.900 V after).

## Quantizer

A latch with a fast tail (W 4, L 0.5) decided at random even with 9 mV at its input, because
the difference built up in its first nanosecond was below what the solver resolves. The tail is
now slow (W 0.5, L 2), and the latch alone decides the same way at reltol 1e-3 and 1e-4.

A NAND set-reset latch wired straight to the StrongARM outputs loaded them differently in its
two states, which gave about 2.5 mV of hysteresis. Inverters now isolate a NOR latch.

With bare ladder taps every latch tripped at Y = 0, because kickback from the threshold gates
pulled the high-impedance taps together. Each tap now has 1.35 pF. With 0.35 pF, latches sharing
a tap pulled it towards the centre and shrank every trip point by about half.

The first quantizer met its trip points at tt (largest error 0.09 eu) but not at the other corners
or with mismatch. When the latch tails turn on, the input gates draw channel charge from the
floating summing node that seven latches share, so the node collapses to 0.43 of its value at
tt, 0.19 at ss and 0.66 at ff, while the taps hold, and the latch reset lifts the node's common
mode about 140 mV above the taps. With both pairs on one tail near weak inversion, that common-mode
difference steers current steeply. Trip points spread by about 3 at ss and collapse towards
zero at ff, and mismatch gives offsets of 1 to 3.8 eu. Gating the latch clock with phi1, matched
tap capacitors, a private summing network per latch, separate tails and a stronger tail did not
fix every corner. In the whole-modulator trial at tt the loop then toggled between codes 0 and 7.

## Bias start-up

With the supply ramped from 0 to 1.8 V in 10 us, the bias network first did not start. 14 us
after the start of the ramp VBP1 was still at 1.767 V and VBN1 at 0.24 V, against 0.608 V and
0.810 V at the operating point, so both OTAs stayed off and the loop sat at code 7. The pull-down
of VBPC mirrored the VBN1 replica, while the currents into the VBN1 and VBN2 replicas and into
VCMI pass through PMOS cascodes biased by VBPC. With VBN1 at VSS, VBPC stayed within 0.3 V of
VDD, the cascodes passed only subthreshold current, and VBN1 charged its tens of pF of sink gates
at about 5 mV/us. VBPC is now pulled down by a mirror of the VBNC diode, which takes its current
from IBIAS without a cascode. VBN1 and VBN2 each also have a start-up branch: a sense node pulled
up by 0.23 uA from the reference is held near VSS by a device on VBN1 (VBN2), and while that node
is high it charges VBN1 (VBN2) through a source follower and pulls VBP1 (VBP2) down through a
20 um long device. At the operating point the sense nodes sit below 35 mV and the start-up
devices pass less than 0.3 pA at every corner, so the bias outputs are unchanged within 3 mV. The
bias draws 5.09 uA at tt, against 4.63 uA before. In the dc deck cut to 36 cycles and run with
ngspice at each corner (schematic), both integrators' output common modes stay within 20 mV of
VCM from cycle 12 at tt and 13 at ss and ff.

ngspice stops at ss with 'Pclm is not positive' for pfet_01v8 of W = 1 um and L = 10 um and for
nfet_01v8 of W = 0.42 um and L = 20 um, so the bias avoids those sizes.

## Held phases in loop_ota

The first loop_ota held the wrong phase in each copy. Each phase line went through two inverters
and the first was fed the level of the complement, so the copy labelled phi1-held had phi1 low
and phi2 high, and the other copy the reverse. Every earlier phi1 figure was therefore a phi2
figure, and the phi1-held case of review R4, with integ2 and the ffsum as load, had not been
simulated. Each line is now driven straight from one of the clock generator's output cells, fed
the phase's own level. With the fix OTA 1 has the higher unity-gain frequency with phi1 held
(2.29 against 1.48 MHz at tt and 0 C), as its higher feedback factor predicts.

The benches now load the integrators with the real quantizer and take their switching phases
from the clock generator, which costs about 0.03 to 0.04 us of settling at tt.

The noise bench's leakage term reads 6.83e-11 S at every corner, which suggests that it reads
the solver's conductance floor rather than the off switches. It is printed on its own line and
added to nothing, so the noise row does not rest on it, but the figure itself is not a
measurement of the switch yet.

## Quantizer with a preamplifier per comparator

Each comparator now has its own continuous-time preamplifier in front of a small StrongARM, so
the latches no longer kick the floating summing node or the ladder taps. Each summing-node side
is paired with a tap (SUMP with T(j), T(6-j) with SUMN), so that both pairs are near balance at
the trip point and the common-mode difference between taps and summing node cancels. Pairing
SUMP with SUMN would drive both pairs 150 mV out of balance at the outer thresholds and multiply
the tail mismatch about fifteen times. The loads are res_high_po of about 1 MOhm for a gain of
about 3.8, biased from one res_high_po and diode shared by the seven cells, so that the gain
tracks the load resistors over corners. The ladder is scaled for the new summing gain of 0.80.

A decided StrongARM flipped during long timesteps. It held its decision for all of phi2 while
the timestep grew to about 8 ns, and the solver then landed on the metastable point. The latch now
resets itself about 2 ns after deciding (its clock is LATCH and PHI1 and not done), and only the
set-reset latch holds the result through phi2. The first self-timed version ended the evaluation
on set or reset alone, which at ff was shorter than the two NOR delays that the set-reset latch
needs. The done signal now waits until the latch holds the decided side.

With the default trapezoidal integration, LATCH overshot by 0.16 V at ff and the NOR latches
settled wrong within one 0.37 ns step of the quantizer bench, so that bench integrates with gear.
A fast StrongARM tail (1/0.5) with preamplifier outputs at 1.3 to 1.5 V collapsed its internal
nodes in under 1 ns and decided wrongly with 11 mV at its input, so the tail is long (0.5/2).

The 41-step sweep (schematic, `signoff sim signoff/corvel.toml quantizer_sweep`)
gives trip errors of 0.04 eu at tt, 0.09 eu at ss and 0.19 eu at ff, and 0.23 eu in one
mismatch sample at tt (plain ngspice with the tt_mm models, seed 1, 21 steps). The error at ff is
almost all gain, because the preamplifiers' gate capacitance does not track the MIM capacitors
(summing gain 0.775 at ff against 0.814 at ss). The quantizer draws 10.4 uW at tt.

## Cost of a simulated cycle

The budget is 1 CPU second per simulated clock cycle of the whole modulator. It is missed by a
factor of about five. The dc deck at tt (schematic, with the logic in d_cosim), run by
`signoff sim signoff/corvel.toml dc --corner tt --at dc_input=0.5 --at settle=8 --at window=32`
over 43 cycles from the supply ramp, took 231 CPU s, which is 5.4 CPU s a cycle. `make speed`
runs the same deck over 23 cycles and prints the figure. Before the quantizer had its
preamplifiers the same run gave 4.3 CPU s a cycle.

The circuit holds about 950 MOSFETs. The DAC's element gating and switches are 366 of them, the
clock generator's standard cells 159, the seven comparators with their preamplifiers about 190
and the logic's output buffers 102. With the kit's default tolerances and a 20 ns maximum step
a nine-cycle run took 225 CPU s (about 850 timepoints and 4.3 Newton iterations a timepoint);
KLU brought that to 141 s, dropping the maximum step to 113 s, and reltol = 3e-3 with
vntol = 1e-5 to 52 s, at a cost of a few millivolts on the integrators' common modes. Most of
the remaining time is spent at the clock and latch edges of each cycle.

What would bring it down: the DAC's per-element gating could be shared between elements that
switch together, the clock generator could use fewer and smaller cells once its loads are known,
and the logic's buffers could drive the element gating directly. The quantizer bench needs gear
integration against trapezoidal ringing at its latch edges, which would cost about 1.5 times
more in the whole-modulator runs; those runs stay on the trapezoidal rule, and their codes are
checked as thermometer codes with no undecided bit on every cycle that is measured.

## The exchange on transistors

The startup_cal bench makes element 0 about 10% larger on both sides with a kit capacitor (3 um
square beside the two 6.92 um half units, 0.0993 eu at tt by the kit's capacitor model). At tt
the exchange with N = 64 estimated 0.0977 eu, within 0.0016 eu, with cal_fail low, while the
input stepped to -0.5 FS during the first accumulation and to +0.5 FS during the second. The
mean output over the last 128 cycles at +0.5 FS was 0.70 %FS low before the correction and
0.69 %FS high after it (schematic, `signoff sim signoff/corvel.toml startup_cal --corner tt`).
The two are nearly equal and opposite because the larger element also samples the input, so it
raises the input gain by 0.0993/7 (1.42%, or 0.71 %FS at +0.5 FS). The correction removes the
DAC's error term, as it should, and leaves that gain error, which is no loss of linearity.

## CI time

A whole CI run simulates about 3,650 clock cycles of the whole modulator: the dc deck at three
inputs and three corners (the inputs -0.5 and 0 serve only the agreement row of the model, which
is not built yet), the sine deck at three corners and the start-up deck once. At 5.4 CPU s a
cycle that is about 5.5 CPU hours. With eight runs at once a cycle costs about 7.9 CPU s (the
dc runs of the clean-clone CI run took 2,260 to 2,390 CPU s for 291 cycles), and the start-up
run, the longest, is scheduled last, so a whole run is expected to take about 90 minutes on 8
cores (that run had not finished when this was written), against
the aim of 30 minutes and close to the 120 minutes that CI allows.
On 2 cores it would take about three hours, more than CI allows, so the cost per cycle has to
come down before the project runs on a smaller machine.

## Trip points by bisection

The quantizer bench finds each trip point by bisection, so that a mismatch sample costs about an
eighth of the 41-step sweep. Y starts at the ideal threshold and moves against each decision of
the latch under test by 0.5, 0.25, 0.125 and 0.0625 eu. Five decisions a threshold bracket the
trip point within 0.0625 eu, and the figure, the middle of the bracket, lies within 0.031 eu of
it. The search reaches 0.94 eu either side of the threshold. A trip point beyond that reach is
placed between the decisions of the neighbouring thresholds, and its wide bracket shows in
`trip_bracket_eu`. A run takes 2 warm-up cycles, 35 decisions and three quarters of a cycle,
36.75 cycles against the sweep's 290.

Each search keeps its state on a 1 F bench capacitor, which a behavioral current source charges
within a window of phi2. The counters that select the threshold and the step are node voltages,
and the first version read them with floor() directly. A count of 9 solved as 8.9999 then gave
the previous threshold one more decision, so every count is now read with half a count of margin.

The trip points of the two benches (schematic, nominal, `signoff sim signoff/corvel.toml
quantizer` and `quantizer_sweep`), as distances from the ideal thresholds in eu:

| Trip point | tt, 7 tests | tt | ss | ff | ff, sweep |
|---|---|---|---|---|---|
| 0 | -0.035 | -0.031 | +0.093 | -0.218 | -0.188 |
| 1 | -0.035 | -0.030 | +0.092 | -0.155 | -0.138 |
| 2 | -0.020 | -0.030 | +0.031 | -0.092 | -0.063 |
| 3 | -0.004 | +0.030 | +0.030 | -0.030 | +0.013 |
| 4 | +0.020 | +0.031 | -0.031 | +0.092 | +0.063 |
| 5 | +0.035 | +0.030 | -0.031 | +0.155 | +0.138 |
| 6 | +0.035 | +0.030 | -0.094 | +0.217 | +0.188 |
| summing gain | 0.796 | 0.796 | 0.814 | 0.776 | 0.775 |

The column of 7 tests comes from a first version with seven decisions a threshold, which
brackets each trip point within 0.016 eu, and every 5-test bracket holds its trip point. The
sweep at tt ran past its 60-minute limit under signoff on the loaded machine, so the sweep was
run at ff only, as plain ngspice with signoff's start-up file (3,523 CPU s, against 421 CPU s for the bisection at ff). Its steps are
0.025 eu apart, so its figures lie within 0.0125 eu of the trip points. Every bracket of the two
benches overlaps, but at ff each bisection bracket lies at the outer edge of the sweep's, so the
largest error reads 0.218 eu against 0.188 eu. Earlier sweeps gave largest errors of 0.04 eu at
tt and 0.09 eu at ss, against 0.031 and 0.094 eu here.

A cycle of this bench costs 5 to 10 CPU s, depending on the load of the machine. Over eight
cycles at tt (plain ngspice runs of the deck), ngspice took 13,330 Newton iterations at 2,781
timepoints, 24% of them rejected, nearly all at the clock and latch edges, where the seven
comparators and their self-timed reset logic switch. A nominal run took 357 CPU s at tt,
522 CPU s at ss and 421 CPU s at ff on a loaded machine, so the bench misses the aim of one
CPU minute a sample by a factor of five or more. Over the same eight cycles a maximum step of
per/10 in place of per/40 saved 3% of the iterations, the clock generator replaced by its own
output cells 3.5%, `bypass` nothing, and with KLU the run had reached only 0.76 us after two minutes. Only
reltol = 3e-3 saved much (41% of the iterations). It was not taken, because a trip point must be
resolved to about 0.7 mV at the summing node (0.03 eu at 22.9 mV/eu), which is below the
voltage tolerance that it gives.

## Cost of the settling bench

The settling bench spent its time on its 2 ns maximum step. Its record held 11,989 timepoints
over three cycles, nearly all at that step, and each cost about 30 ms, because the bench holds
both integrators, the DAC gating, the quantizer and the clock generator. The bench now runs with
a 5 ns maximum step, which leaves 4,934 to 5,011 timepoints. The figures before and after
(schematic, `signoff sim signoff/corvel.toml settling`, and the same deck with only the step
changed, on a machine loaded by other runs):

| Corner | t_settle_us at 2 ns | CPU s | t_settle_us at 5 ns | CPU s |
|---|---|---|---|---|
| tt, 0 C | 0.8769 | 406 | 0.8625 | 313 |
| tt, 70 C | 0.9742 | 406 | 0.9575 | 306 |
| ss, 70 C | 1.0755 | 626 | 1.0592 | 325 |

The 5 ns figures read 1.5 to 1.7% lower. That is within the scatter of the figure over the step
itself: in runs of the ss, 70 C deck without signoff's start-up file, steps of 1, 2 and 3 ns
gave 1.0716, 1.0900 and 1.0818 us, so the 1 ns figure lies closer to the 5 ns one than to the
2 ns one. Without that file too, a step of 10 ns at tt and 70 C read 0.3% below one of 5 ns.

Starting the record at the operating point and measuring the first two cycles (codes 2 and 6)
would save a third of the run. It was tried at ss and 70 C with the 2 ns step and moved the
figures to 1.0956 us (up) and 1.0650 us (down), against 1.0858 and 1.0900 us from the third
cycle in the same setting, because the slow part of the tail depends on the previous cycle, so
the bench keeps its three cycles.

## Mismatch records

`make mc` runs the records that are too long for CI and writes doc/mismatch.md, misses included,
by scripts/mismatch_record.py. Sample n of a record is mismatch seed n, so the first 20 samples
of the psrr and quantizer records are the ones that CI runs. The dc record takes its rows with
samples from mc/corvel_mc.toml, which CI does not read, because `--samples` acts only on rows
that have samples. signoff takes no fewer than two samples.

The counts are set by cost. A psrr run takes about 45 CPU s, a quantizer sample 6 to 9 CPU min
and a dc run of 291 cycles about 40 CPU min on a loaded machine. The defaults (30 psrr seeds and
24 quantizer seeds at each corner, 10 dc seeds at tt) therefore cost about 70, 500 and 440 CPU
min, far more than the hour at two runs at once that was aimed at. The quantizer bench sets the
length of the whole record.

The dc path was tried at tt with two seeds over a 16-cycle window (`make mc-dc MC_DC_SAMPLES=2
MC_DC_AT="--at settle=4 --at window=16"`). The samples gave mean code errors of 0 and 1.34 %FS
over that short window, start-up in 12 and 15 cycles, and one bubbled decision each, where the
nominal run of the same window gave none. With the bubble of the sine run at ss, this points at
a comparator that decides against its neighbours under mismatch. The cause is not found yet.

The committed doc/mismatch.md holds a psrr record of 21 seeds at each corner, whose worst
samples are the same as in CI's 20 (66.9 dB at 1 kHz, ff sample 18, and 42.4 dB at 1 MHz, ss
sample 9), and a quantizer record of two seeds at tt only. A row with samples and no corners list
takes its samples at tt alone, which that run showed, so quantizer_trip and trip0_sigma to
trip6_sigma now list all three corners, and the quantizer record was not run again at ss and
ff. In the two samples the trip points moved from their nominal places by 0.137 eu rms and by up
to 0.25 eu (trip point 4 of sample 1, 0.28 eu from its ideal threshold), so offsets near 0.3 eu
are to be expected at ff, where the gain error alone gives 0.22 eu. The dc record has not been
run.
